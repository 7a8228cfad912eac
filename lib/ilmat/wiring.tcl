# Wiring report of an extracted layout

namespace eval ilmat::wiring {
    # Part instances whose names the extraction puts in front of a net
    variable instances {xbuffer xcore xlatch xtrim}
}

# Net of the schematic that an extracted node name stands for
proc ilmat::wiring::net {node} {
    variable instances
    foreach instance $instances {
        if {[string match ${instance}_* $node]} {
            return [string range $node [string length $instance]+1 end]
        }
    }
    return $node
}

# Wiring capacitance of each net in fF from a flat extracted netlist: every
# capacitor counts in full on each net that it touches
proc ilmat::wiring::read {path} {
    if {![file exists $path]} {
        ilmat::fail $path "no extracted netlist; run signoff extract first"
    }
    set caps {}
    set found 0
    set number 0
    foreach line [split [ilmat::read_file $path] \n] {
        incr number
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set value [lindex $words 3]
        if {[llength $words] != 4 || ![string is double -strict $value] || $value != $value || $value < 0} {
            ilmat::fail $path "line $number: not a capacitor 'Cname net net farads': $line"
        }
        foreach node [lrange $words 1 2] {
            set name [net $node]
            dict set caps $name [expr {([dict exists $caps $name] ? [dict get $caps $name] : 0.0) + $value * 1e15}]
        }
        incr found
    }
    if {!$found} {
        ilmat::fail $path "no capacitor in the extracted netlist, so it holds no wiring"
    }
    return $caps
}

# Each net against its allowance, worst first by the ratio of the two: a
# list of {net extracted allowance over}. Ports and supplies are left out,
# as the sizing's allowance leaves them out.
proc ilmat::wiring::compare {caps allowance ports} {
    set rows {}
    dict for {net value} $caps {
        if {$net in $ports} {
            continue
        }
        if {[dict exists $allowance $net]} {
            set limit [dict get $allowance $net]
        } elseif {[dict exists $allowance *]} {
            set limit [dict get $allowance *]
        } else {
            continue
        }
        lappend rows [list $net $value $limit [expr {$value > $limit}]]
    }
    return [lsort -decreasing -command {apply {{a b} {
        set first [expr {[lindex $a 1] / [lindex $a 2]}]
        set second [expr {[lindex $b 1] / [lindex $b 2]}]
        expr {$first < $second ? -1 : ($first > $second ? 1 : [string compare [lindex $b 0] [lindex $a 0]])}
    }}} $rows]
}

# Printed report: one line a net and the nets over their allowance
proc ilmat::wiring::text {rows} {
    set text "wiring: net, extracted fF, allowance fF\n"
    set over {}
    foreach row $rows {
        lassign $row net value limit beyond
        append text [format "wiring: %-10s %7.2f %6.2f%s\n" $net $value $limit [expr {$beyond ? "  over" : ""}]]
        if {$beyond} {
            lappend over [format "%s (%.2f fF against %.2f)" $net $value $limit]
        }
    }
    if {[llength $over]} {
        append text "wiring: [llength $over] nets over their allowance, worst first: [join $over {, }]\n"
    } else {
        append text "wiring: every net within its allowance\n"
    }
    return $text
}
