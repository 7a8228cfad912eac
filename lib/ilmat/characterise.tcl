# Characterisation step: ngspice sweeps at every corner, written as tables

# Each sweep is a namespace under ilmat::sweeps with two commands:
#   runs KIT CORNER          -> {id deck ...}, none where the sweep skips the corner
#   tables KIT CORNER RUNS   -> {name description keys columns rows ...}
# RUNS holds the finished runs of that corner by id, for raw.
namespace eval ilmat::characterise {
    variable sweeps {device junction noise regeneration integration captail pelgrom varactor}
}

foreach sweep_file [lsort [glob -directory [file join [file dirname [info script]] sweeps] *.tcl]] {
    source $sweep_file
}
unset sweep_file

proc ilmat::characterise::usage {} {
    return "usage: ilmat characterise \[-jobs N\] \[-out DIR\] \[-limits FILE\] \[-kit KIT\] \[-only SWEEPS\]"
}

proc ilmat::characterise::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc ilmat::characterise::options {argv} {
    variable sweeps
    set defaults [dict create -jobs [cores] -out [ilmat::project_path tables] \
        -limits [ilmat::project_path signoff comparator.limits.toml] -kit sky130A \
        -only $sweeps -work [ilmat::project_path build characterise]]
    set options [ilmat::options $defaults $argv [usage]]
    foreach sweep [dict get $options -only] {
        if {$sweep ni $sweeps} {
            error "ilmat: no sweep '$sweep'; the sweeps are [join $sweeps {, }]"
        }
    }
    return $options
}

# Plan every run, run them, then write the tables
proc ilmat::characterise::run {argv} {
    set options [options $argv]
    dict with options {}
    set identity [ilmat::kit::identity ${-kit}]
    set corners [ilmat::kit::corners ${-limits}]

    # Plan the runs of every sweep at every corner
    set runs {}
    set plans {}
    foreach sweep ${-only} {
        foreach corner $corners {
            set planned [ilmat::sweeps::${sweep}::runs ${-kit} $corner]
            if {[llength $planned] == 0} {
                continue
            }
            dict lappend plans $sweep $corner
            foreach {id deck} $planned {
                set dir [file join ${-work} [dict get $corner name] $id]
                lappend runs [dict create id [dict get $corner name]/$id dir $dir deck $deck]
            }
        }
    }
    puts "characterise: [llength $runs] runs on ${-jobs} jobs, $identity"
    set logs [execute $runs ${-jobs}]

    # Make every table before writing any
    set written {}
    set pending {}
    dict for {sweep planned} $plans {
        foreach corner $planned {
            set name [dict get $corner name]
            set own [dict create]
            dict for {id log} $logs {
                if {[string match $name/* $id]} {
                    dict set own [string range $id [string length $name/] end] $log
                }
            }
            if {[catch {ilmat::sweeps::${sweep}::tables ${-kit} $corner $own} tables options]} {
                return -options $options "$sweep sweep at $name: $tables"
            }
            foreach {table description keys columns rows} $tables {
                lappend pending [list [ilmat::tables::path ${-out} $table $name] \
                    "$description, [ilmat::kit::describe $corner]" $keys $columns $rows]
            }
        }
    }
    foreach item $pending {
        lassign $item path description keys columns rows
        ilmat::tables::write $path $identity $description $keys $columns $rows
        lappend written $path
    }
    puts "characterise: wrote [llength $written] tables in ${-out}"
    return $written
}

# Run ngspice decks, or commands that a run names, each in its own folder,
# several at once; returns logs by id
proc ilmat::characterise::execute {runs jobs {label characterise} {strict 1}} {
    variable state
    set state [dict create waiting $runs running 0 done 0 total [llength $runs] logs {} failed {} \
        label $label]
    foreach run $runs {
        file delete -force [dict get $run dir]
        if {[dict exists $run deck]} {
            ilmat::write_file [file join [dict get $run dir] run.sp] [dict get $run deck]
        } else {
            file mkdir [dict get $run dir]
        }
    }
    for {set slot 0} {$slot < $jobs} {incr slot} {
        start_next
    }
    while {[dict get $state running] > 0} {
        vwait ilmat::characterise::state
    }
    set failed [dict get $state failed]
    if {[llength $failed] && $strict} {
        set first [lindex $failed 0]
        error "[llength $failed] of [dict get $state total] runs failed; first: $first"
    }
    return [dict get $state logs]
}

proc ilmat::characterise::start_next {} {
    variable state
    set waiting [dict get $state waiting]
    if {[llength $waiting] == 0} {
        return
    }
    set run [lindex $waiting 0]
    dict set state waiting [lrange $waiting 1 end]
    # A run is an ngspice deck unless it names its own command
    set command {ngspice -b run.sp}
    if {[dict exists $run command]} {
        set command [dict get $run command]
    }
    set script {cd "$1" && shift && exec "$@" > run.log 2>&1}
    set pipe [open |[list sh -c $script sh [dict get $run dir] {*}$command] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list ilmat::characterise::finished $pipe $run [clock milliseconds]]
    dict incr state running
}

proc ilmat::characterise::finished {pipe run start} {
    variable state
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set id [dict get $run id]
    set log_path [file join [dict get $run dir] run.log]
    set log [expr {[file exists $log_path] ? [ilmat::read_file $log_path] : ""}]
    set problem [problem $log]
    if {$status && $problem eq ""} {
        set problem "ngspice exited with an error"
    }
    dict incr state done
    if {$problem ne ""} {
        dict lappend state failed "$id: $problem (see $log_path)"
        set verdict failed
    } else {
        dict set state logs $id [dict create log $log dir [dict get $run dir]]
        set verdict done
    }
    puts [format "%s: %3d/%d %-34s %s in %.1f s" [dict get $state label] [dict get $state done] \
        [dict get $state total] $id $verdict $seconds]
    flush stdout
    dict incr state running -1
    start_next
}

# First line of a log that shows a failed simulation, or ""
proc ilmat::characterise::problem {log} {
    set patterns {
        {^\s*Error\M} {error:} {[Tt]imestep too small} {singular matrix}
        {simulation\(s\) aborted} {could not find a valid modelname} {no such vector}
        {vector \S+ is not available}
        {^\s*[Ff]atal}
    }
    foreach line [split $log \n] {
        foreach pattern $patterns {
            if {[regexp -- $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    if {![regexp -line {^(sweep|run) finished$} $log]} {
        return "the run did not finish"
    }
    return ""
}

# Instance lines of one device drawn as equal fingers no wider than widest,
# each finger its own instance with the junctions that the netlist writer
# draws for one finger, so the kit picks the model bin of the finger
proc ilmat::characterise::fingers {name nodes device w l {widest 2.0}} {
    set count [expr {int(ceil($w / $widest - 1e-9))}]
    set finger [expr {double($w) / $count}]
    if {abs($finger * 100.0 - round($finger * 100.0)) > 1e-6} {
        error "$w um does not split into equal fingers on the 10 nm grid"
    }
    lassign [ilmat::netlist::junctions $finger 1] ad as pd ps
    set lines ""
    for {set index 1} {$index <= $count} {incr index} {
        append lines [format "X%s_%d %s %s W=%s L=%s nf=1 ad=%.4g as=%.4g pd=%.4g ps=%.4g\n" \
            $name $index [join $nodes] $device [ilmat::um $finger] [ilmat::um $l] $ad $as $pd $ps]
    }
    return $lines
}

# Linear interpolation of a waveform at one time inside its span
proc ilmat::characterise::at {times values time} {
    set index [lsearch -bisect -real $times $time]
    if {$index < 0 || ($index == [llength $times] - 1 && [lindex $times $index] != $time)} {
        error "no value at [format %.4g $time] s"
    }
    set before [lindex $times $index]
    if {$before == $time} {
        return [lindex $values $index]
    }
    set after [lindex $times $index+1]
    set value [lindex $values $index]
    return [expr {$value + ([lindex $values $index+1] - $value) * ($time - $before) / ($after - $before)}]
}

# Gate voltages from 0 to vdd in equal steps of at most largest volts
proc ilmat::characterise::gate_steps {vdd {largest 0.02}} {
    set count [expr {int(ceil($vdd / $largest - 1e-9))}]
    set steps {}
    for {set step 0} {$step <= $count} {incr step} {
        lappend steps [expr {$vdd * $step / $count}]
    }
    return $steps
}

# Every combination of one value from each list, the first list outermost
proc ilmat::characterise::product {lists} {
    set combinations {{}}
    foreach values $lists {
        set longer {}
        foreach combination $combinations {
            foreach value $values {
                lappend longer [list {*}$combination $value]
            }
        }
        set combinations $longer
    }
    return $combinations
}

# Plots of an ASCII raw file, each a dict of vector name to its list of
# values; a complex value is a list of its real and imaginary parts
proc ilmat::characterise::raw {logs id name} {
    if {![dict exists $logs $id]} {
        error "no run $id"
    }
    set path [file join [dict get $logs $id dir] $name]
    set lines [split [ilmat::read_file $path] \n]
    set plots {}
    set count [llength $lines]
    set index 0
    while {$index < $count} {
        set line [lindex $lines $index]
        if {![string match "Title:*" $line]} {
            if {[string trim $line] ne ""} {
                error "$path: line [expr {$index + 1}] is not the start of a plot"
            }
            incr index
            continue
        }
        set complex 0
        set variables -1
        set points -1
        while {[incr index] < $count} {
            set line [lindex $lines $index]
            regexp {^Flags: (.*)$} $line -> flags
            if {[regexp {^Flags: .*complex} $line]} {
                set complex 1
            }
            regexp {^No\. Variables: (\d+)} $line -> variables
            regexp {^No\. Points: (\d+)} $line -> points
            if {$line eq "Variables:"} {
                break
            }
        }
        if {$variables < 1 || $points < 0} {
            error "$path: a plot has no size"
        }
        set names {}
        for {set variable 0} {$variable < $variables} {incr variable} {
            set words [regexp -all -inline {\S+} [lindex $lines [incr index]]]
            set name [lindex $words 1]
            regexp {^[iv]\((@.*)\)$} $name -> name
            lappend names $name
        }
        if {[lindex $lines [incr index]] ne "Values:"} {
            error "$path: no values after the variables"
        }
        set plot [dict create]
        foreach variable $names {
            dict set plot $variable {}
        }
        for {set point 0} {$point < $points} {incr point} {
            foreach variable $names {
                while {[string trim [lindex $lines [incr index]]] eq "" && $index < $count} {}
                set words [regexp -all -inline {\S+} [lindex $lines $index]]
                set value [lindex $words end]
                if {$complex} {
                    set value [split $value ,]
                    if {[llength $value] != 2} {
                        error "$path: '$value' is not a complex value"
                    }
                }
                foreach part $value {
                    if {![string is double -strict $part]} {
                        error "$path: '$part' is not a number"
                    }
                }
                dict lappend plot $variable $value
            }
        }
        lappend plots $plot
        incr index
    }
    return $plots
}
