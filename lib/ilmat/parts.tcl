# Energy split by part of the comparator

namespace eval ilmat::parts {
    variable masters {
        comparator_clock_buffer buffer
        comparator_strongarm core
        comparator_output_latch latch
        comparator_trim_buffer trim
    }
    # Figures that the split prints, each a number in fJ
    variable figures {
        buffer_fj core_fj latch_fj trim_fj clock_fj wiring_fj
        buffer_leakage_fj core_leakage_fj latch_leakage_fj trim_leakage_fj leakage_fj total_fj
    }
}

# Part that a net of the comparator belongs to, by its schematic name. The
# inverters on the latch nodes drive s_p and s_n, which a cut tail takes
# into the core as well, so those nets are the output stage's.
proc ilmat::parts::net_part {net} {
    switch -glob -- $net {
        clki - xbuffer_* {return buffer}
        t\[0-9\]*\[nb\] - xtrim_* {return trim}
        x_p - x_n - xcore_* {return core}
        outp - outn - s_p - s_n - xlatch_* {return latch}
    }
    return ""
}

# Join continuation lines; return the lines before, inside and after one subcircuit
proc ilmat::parts::subckt_lines {text cell} {
    regsub -all {\n\+} $text { } text
    set lines [split $text \n]
    set start -1
    set index 0
    foreach line $lines {
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$first eq ".subckt" && [lindex $line 1] eq $cell} {
            set start $index
        }
        if {$start >= 0 && $first eq ".ends"} {
            return [list [lrange $lines 0 $start-1] [lrange $lines $start $index] [lrange $lines $index+1 end]]
        }
        incr index
    }
    error "no complete subcircuit $cell"
}

# Give each part of the comparator its own supply port
proc ilmat::parts::split_supply {text} {
    variable masters
    set cell comparator
    lassign [subckt_lines $text $cell] before lines after
    set out {}
    set moved 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            lappend out "$line vdd_buffer vdd_core vdd_latch vdd_trim"
            continue
        }
        if {![string match x* $first]} {
            lappend out $line
            continue
        }

        # One instance of a part in the schematic
        set master [lsearch -inline -regexp $words {^comparator_}]
        if {$master ne "" && [dict exists $masters $master]} {
            set part [dict get $masters $master]
            lappend out [regsub {(^\S+\s+)vdd(\s)} $line "\\1vdd_$part\\2"]
            incr moved
            continue
        }

        # One transistor of the flat netlist
        lassign $words name drain gate source bulk
        if {$drain ne "vdd" && $source ne "vdd"} {
            lappend out $line
            continue
        }
        set other [expr {$drain eq "vdd" ? $source : $drain}]
        if {$other eq "vdd"} {
            lappend out $line
            continue
        }
        set part [net_part $other]
        if {$part eq ""} {
            error "device $name joins vdd to net $other, which belongs to no part"
        }
        set nodes [list $drain $gate $source $bulk]
        set nodes [lmap node $nodes {expr {$node eq "vdd" ? "vdd_$part" : $node}}]
        lappend out [join [list $name {*}$nodes {*}[lrange $words 5 end]]]
        incr moved
    }
    if {$moved == 0} {
        error "no device of $cell is fed from vdd"
    }
    return "[join [concat $before $out $after] \n]\n"
}

# Energy split deck on a netlist whose parts have their own supplies, at
# the middle trim code or at the lowest or highest
proc ilmat::parts::deck {header netlist bits {code mid}} {
    set template_path [ilmat::project_path templates benches energy_parts.sp]
    set values [ilmat::benches::values energy $bits]
    if {$code ne "mid"} {
        set codes [ilmat::benches::codes $bits]
        if {![dict exists $codes $code]} {
            error "no trim code '$code'; the codes are [join [dict keys $codes] {, }]"
        }
        set number [dict get $codes $code]
        dict set values CODE_NAME $code
        dict set values CODE $number
        dict set values SET_CODE [ilmat::benches::set_code $bits $number]
        set path [ilmat::project_path templates benches trip_search.inc]
        dict set values TRIP_SEARCH [ilmat::benches::fill [ilmat::read_file $path] $values]
    }
    dict set values HEADER $header
    dict set values NETLIST $netlist
    set hold 40e-9
    set delay [dict get $values CLOCK_DELAY]
    set period [dict get $values PERIOD]
    dict set values LEAKAGE_HOLD $hold
    dict set values HIGH_START [expr {$delay + $hold - 2 * $period}]
    dict set values HIGH_END [expr {$delay + $hold - $period}]
    dict set values LOW_START [expr {$delay + 2 * $hold - 2 * $period}]
    dict set values LOW_END [expr {$delay + 2 * $hold - $period}]
    dict set values LEAKAGE_STOP [expr {$delay + 2 * $hold}]
    return [ilmat::benches::fill [ilmat::read_file $template_path] $values]
}

# Run the energy split as a signoff command bench and print its figures
proc ilmat::parts::run {design sizing_path} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            ilmat::fail energy_parts "$name is not set; run this bench from signoff"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set netlist $::env(SIGNOFF_NETLIST)
    if {[catch {split_supply [ilmat::read_file $netlist]} text]} {
        ilmat::fail $netlist $text
    }
    ilmat::write_file [file join $dir parts_netlist.spice] $text

    set sizing [ilmat::sizing::load $sizing_path $design]
    set trim [dict get $sizing trim]
    set bits [ilmat::sizing::span $trim]
    set deck [deck [file normalize $::env(SIGNOFF_HEADER)] parts_netlist.spice $bits]
    ilmat::write_file [file join $dir parts.sp] $deck

    # Run ngspice in the bench folder and pass its figures on
    set here [pwd]
    cd $dir
    catch {exec ngspice -b parts.sp 2>@1} log
    cd $here
    ilmat::write_file [file join $dir parts.log] $log
    if {[regexp -line {^(Error|.*failed!|.*[Tt]imestep too small|.*failed in).*$} $log problem]} {
        ilmat::fail [file join $dir parts.log] "ngspice: $problem"
    }
    set figures [figures $log [file join $dir parts.log]]
    dict for {name value} $figures {
        puts "$name = $value"
    }
    return {}
}

# Figures of the split from an ngspice log, by name; a figure that is
# missing or not a number stops with the log's name
proc ilmat::parts::figures {log source} {
    variable figures
    if {![regexp -line {^total_fj = } $log]} {
        ilmat::fail $source "no energy figures were printed"
    }
    set found {}
    foreach name $figures {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value]} {
            ilmat::fail $source "no $name was printed"
        }
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            ilmat::fail $source "$name '$value' is not a number"
        }
        dict set found $name $value
    }
    return $found
}
