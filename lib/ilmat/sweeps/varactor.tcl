# Varactor sweep: gate capacitance of an nMOS with drain and source tied

namespace eval ilmat::sweeps::varactor {
    variable frequency 1e6
    variable widths {0.42 1 2}
    variable length 0.35
    variable span 0.8
    variable step 0.05
    variable columns {w_um l_um line_v vg_v c_ff}
}

# Gate voltages from vdd less the span up to vdd
proc ilmat::sweeps::varactor::gates {corner} {
    variable span
    variable step
    set vdd [dict get $corner vdd]
    set count [expr {int(round($span / $step))}]
    set gates {}
    for {set index $count} {$index >= 0} {incr index -1} {
        lappend gates [expr {round(($vdd - $step * $index) * 1e6) / 1e6}]
    }
    return $gates
}

# Points of one corner, each {w line vg}
proc ilmat::sweeps::varactor::configs {corner} {
    variable widths
    set lines [list 0 [dict get $corner vdd]]
    return [ilmat::characterise::product [list $widths $lines [gates $corner]]]
}

proc ilmat::sweeps::varactor::runs {kit corner} {
    return [list varactor [deck $kit $corner]]
}

# One device a point, each with its own gate source carrying the bias and
# the small signal, so one AC run gives Cgg of every point
proc ilmat::sweeps::varactor::deck {kit corner} {
    variable frequency
    variable length
    set device [ilmat::kit::device nfet]
    set text "* nMOS varactor sweep\n[ilmat::kit::header $kit $corner]"

    # Set up the two lines
    set lines [list 0 [dict get $corner vdd]]
    foreach line_v $lines index {1 2} {
        append text [format "Vline%d line%d 0 dc %.6g\n" $index $index $line_v]
    }

    # Draw one device a point
    set currents {}
    set index 0
    foreach config [configs $corner] {
        lassign $config w line_v vg
        incr index
        set line line[expr {[lsearch -exact $lines $line_v] + 1}]
        append text [format "Vg%d g%d 0 dc %.6g ac 1\n" $index $index $vg]
        append text [ilmat::characterise::fingers v$index [list $line g$index $line 0] $device $w $length $w]
        lappend currents vg$index#branch
    }

    append text ".control\nset num_threads=1\nset filetype=ascii\n"
    append text "save [join $currents]\n"
    append text "ac lin 1 $frequency $frequency\n"
    append text "write ac.raw\n"
    append text "echo sweep finished\n.endc\n.end\n"
    return $text
}

proc ilmat::sweeps::varactor::tables {kit corner logs} {
    variable frequency
    variable length
    variable columns
    set omega [expr {2 * acos(-1) * $frequency}]
    set plots [ilmat::characterise::raw $logs varactor ac.raw]
    if {[llength $plots] != 1} {
        error "[llength $plots] AC runs, expected 1"
    }
    set plot [lindex $plots 0]

    # Read Cgg of every point in fF
    set rows {}
    set index 0
    foreach config [configs $corner] {
        lassign $config w line_v vg
        incr index
        set vector i(vg$index)
        if {![dict exists $plot $vector]} {
            error "the AC run has no $vector"
        }
        set c [expr {-[lindex [dict get $plot $vector] 0 1] / $omega * 1e15}]
        if {$c <= 0} {
            error "w $w, line $line_v V, vg [format %.4g $vg] V: the gate capacitance is not positive"
        }
        lappend rows [list $w $length $line_v $vg $c]
    }

    set device [ilmat::kit::device nfet]
    return [list varactor \
        "varactor table of $device, one instance with drain and source tied to a line at line_v\
        and its junctions drawn, bulk at 0: total gate capacitance by AC at\
        [format %g [expr {$frequency / 1e6}]] MHz at gate voltage vg_v" \
        {w_um l_um line_v vg_v} $columns $rows]
}
