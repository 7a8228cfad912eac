# Schematic simulation with a wiring allowance

namespace eval ilmat::simulate {
    # Memory bench: at each code its trip point to within 0.3 mV, then two
    # 20 mV decisions of one sign and the trip point again within 5 mV of
    # it, to 20 uV; the first trip point comes from the first decisions of
    # the run and lay up to 1.7 mV from the later ones
    variable memory {
        MEMORY_LEVEL 20e-3
        MEMORY_RANGE 5e-3
        MEMORY_STEPS 9
        SEARCH_STEPS 10
    }
    variable benches {decision energy memory}
}

# Filled bench text without its title line
proc ilmat::simulate::body {bench {bits 0} {codes {}}} {
    variable memory
    switch -- $bench {
        decision {
            set values [ilmat::benches::code_values decision $bits $codes]
            set template decision.sp
        }
        energy {
            return [lrange [split [ilmat::parts::deck %HEADER% %NETLIST% $bits] \n] 1 end]
        }
        memory {
            set values [dict merge [ilmat::benches::timing decision] $memory]
            dict with values {}
            set change [expr {$CLOCK_DELAY + 1.75 * $PERIOD}]
            dict set values CHANGE $change
            dict set values CHANGED [expr {$change + $EDGE}]
            dict set values READ_FIRST [expr {$CLOCK_DELAY + $EVALUATION}]
            dict set values READ_SECOND [expr {$CLOCK_DELAY + $PERIOD + $EVALUATION}]
            dict set values READ_TEST [expr {$CLOCK_DELAY + 2 * $PERIOD + $EVALUATION}]
            dict set values STOP [expr {$CLOCK_DELAY + 2.8 * $PERIOD}]
            set values [ilmat::benches::code_values memory $bits [expr {[llength $codes] ? $codes : {mid}}] $values]
            set template memory.sp
        }
        default {
            error "no bench '$bench'; the benches are [join $::ilmat::simulate::benches {, }]"
        }
    }
    set path [ilmat::project_path templates benches $template]
    if {[catch {ilmat::benches::fill [ilmat::read_file $path] $values} text]} {
        ilmat::fail $path $text
    }
    return [lrange [split $text \n] 1 end]
}

# One deck: title, kit header at the corner, the netlist and the bench
proc ilmat::simulate::deck {kit corner vcm bench netlist {bits 0} {codes {}}} {
    set lines [body $bench $bits $codes]
    set text "* comparator $bench at [dict get $corner name], vcm $vcm V\n"
    if {$bench eq "energy"} {
        # The energy split names its own header and netlist
        set header [string trimright [ilmat::kit::header $kit $corner] \n]
        set body [string map [list ".include %HEADER%" $header %NETLIST% $netlist] [join $lines \n]]
        append text ".param vdd=[dict get $corner vdd] vcm=$vcm\n"
    } else {
        append text [ilmat::kit::header $kit $corner]
        append text ".param vdd=[dict get $corner vdd] vcm=$vcm\n"
        append text ".include $netlist\n"
        set body [join $lines \n]
    }
    # Mark the end of the control block for the runner's log check
    set end [string last ".endc" $body]
    if {$end < 0} {
        error "bench $bench has no control block"
    }
    append text [string replace $body $end $end+4 "echo run finished\n.endc"]
    return $text
}

# Figures that a bench prints as "name = number"
proc ilmat::simulate::figures {log} {
    set figures {}
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        if {[string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# A corner by name from CORNERS. A name may add a supply after "^" and a
# temperature after "@", in that order (ss_cold^1.26@125), to run the
# corner's process at that supply or temperature.
proc ilmat::simulate::corner_at {corners name limits} {
    if {![regexp {^([^@^]+)(\^[^@]*)?(@.*)?$} $name -> base supply temperature]} {
        error "corner '$name' is not written as name, name^supply or name@temperature"
    }
    if {![dict exists $corners $base]} {
        error "no corner '$base' in $limits"
    }
    set corner [dict get $corners $base]
    if {$supply ne ""} {
        set vdd [string range $supply 1 end]
        if {![string is double -strict $vdd] || $vdd <= 0 || $vdd > 2.0} {
            error "corner '$name': supply '$vdd' is not a voltage from 0 to 2 V"
        }
        dict set corner vdd $vdd
    }
    if {$temperature ne ""} {
        set temperature [string range $temperature 1 end]
        if {![string is double -strict $temperature] || $temperature < -273.15} {
            error "corner '$name': temperature '$temperature' is not in degrees Celsius"
        }
        dict set corner temp $temperature
    }
    return $corner
}

# Runs for REQUESTS, each {bench corner-name vcm}, on one sizing with the
# allowance, in folders under WORK
proc ilmat::simulate::plan {design sizing allowance requests work limits} {
    variable benches
    set kit [dict get $sizing kit]
    set corners {}
    foreach corner [ilmat::kit::corners $limits] {
        dict set corners [dict get $corner name] $corner
    }

    # Netlist with the allowance, and the same with split supplies for the energy split
    file mkdir $work
    set text [ilmat::netlist::text $design $sizing $allowance]
    set netlist [file normalize [file join $work $design.spice]]
    ilmat::write_file $netlist $text
    set split [file normalize [file join $work ${design}_parts.spice]]
    ilmat::write_file $split [ilmat::parts::split_supply $text]

    set runs {}
    foreach request $requests {
        lassign $request bench name vcm codes
        if {$bench ni $benches} {
            error "no bench '$bench'; the benches are [join $benches {, }]"
        }
        set corner [corner_at $corners $name $limits]
        set id [join [concat ${bench}_${name}_$vcm $codes] _]
        set trim [dict get $sizing trim]
        set bits [ilmat::sizing::span $trim]
        set deck [deck $kit $corner $vcm $bench [expr {$bench eq "energy" ? $split : $netlist}] $bits $codes]
        lappend runs [dict create id [file tail $work]/$id dir [file join $work $id] deck $deck \
            request $request]
    }
    return $runs
}

# Figures of each run that finished, by request. A run that failed or
# printed nothing has none, and its first complaint as "problem".
proc ilmat::simulate::collect {runs logs} {
    set results {}
    foreach run $runs {
        set id [dict get $run id]
        set found {}
        if {[dict exists $logs $id]} {
            set log [dict get $logs $id log]
            set found [figures $log]
            set complaint [lindex [regexp -inline -line {^(.* failed in \d+ checks|a decision .*|the trip point .*|cycle \d+ decided .*)$} $log] 0]
            if {$complaint ne ""} {
                dict set found problem $complaint
            } elseif {[dict size $found] == 0} {
                dict set found problem "no figure printed"
            }
        } else {
            set path [file join [dict get $run dir] run.log]
            set log [expr {[file exists $path] ? [ilmat::read_file $path] : ""}]
            set complaint [ilmat::characterise::problem $log]
            dict set found problem [expr {$complaint eq "" ? "the run failed" : $complaint}]
        }
        dict set results [dict get $run request] $found
    }
    return $results
}
