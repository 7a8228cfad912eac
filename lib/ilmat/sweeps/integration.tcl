# Integration sweep

namespace eval ilmat::sweeps::integration {
    variable length 0.35
    variable input_widths {1 2 4 8}
    variable tail_widths {1 2 4 8}
    variable loads {2 5 10 20 40}
    variable common_modes {0.65 0.70 0.75}
    variable drops {0.1 0.2 0.4 0.6}
    variable input 1e-3

    # Clock edge from 0 to vdd
    variable clock_delay 20e-12
    variable clock_edge 50e-12

    # Stop times in ns by corner, about 1.5 times the slowest drop seen
    # there (1 um pair and tail on 40 fF at 0.65 V)
    variable stops {tt 10 ss_cold 30 ff_hot 6}

    # The maximum step is the stop time over this count, too coarse for the
    # widest pairs on 2 fF, which reach their first drop within about 100 ps
    # of the edge. The clock waveform therefore has a vertex every
    # dense_step up to dense_end, and each vertex forces a time point.
    variable points 400
    variable dense_step 5e-12
    variable dense_end 300e-12

    # Largest time step across a crossing, as a fraction of the time to it.
    # The steps reach 0.22 at ss_cold, where the nodes fall as smooth ramps,
    # and runs with 15 times the points gave the same times within 0.5 %.
    variable coarsest 0.3

    # Droop of the integration nodes allowed before the clock rises
    variable droop 1e-3
}

# Circuits in table order, each {win wtail cint}
proc ilmat::sweeps::integration::configs {} {
    variable input_widths
    variable tail_widths
    variable loads
    return [ilmat::characterise::product [list $input_widths $tail_widths $loads]]
}

proc ilmat::sweeps::integration::stop {corner} {
    variable stops
    set name [dict get $corner name]
    if {![dict exists $stops $name]} {
        error "no integration stop time for corner $name"
    }
    return [expr {[dict get $stops $name] * 1e-9}]
}

# Vertices of the clock waveform, as time value pairs
proc ilmat::sweeps::integration::clock {vdd} {
    variable clock_delay
    variable clock_edge
    variable dense_step
    variable dense_end
    set vertices [list 0 0]
    set count [expr {int(round(($dense_end - $clock_delay) / $dense_step))}]
    for {set step 0} {$step <= $count} {incr step} {
        set time [expr {$clock_delay + $step * $dense_step}]
        set fraction [expr {min(1.0, ($time - $clock_delay) / $clock_edge)}]
        lappend vertices [format %.6g $time] [format %.6g [expr {$vdd * $fraction}]]
    }
    return [join $vertices]
}

proc ilmat::sweeps::integration::runs {kit corner} {
    return [list integration [deck $kit $corner]]
}

# One deck a corner holds every circuit of the grid on one clock and one
# pair of inputs, run once at each common mode. The common modes are
# stepped with alter, because parsing the subcircuits costs about as much
# as one run. The tail current is read through the zero-volt source VtN.
proc ilmat::sweeps::integration::deck {kit corner} {
    variable length
    variable input
    variable common_modes
    variable points
    set nfet [ilmat::kit::device nfet]
    set vdd [dict get $corner vdd]
    set stop [stop $corner]
    set step [expr {$stop / $points}]

    set text "* input pair integration\n"
    append text [ilmat::kit::header $kit $corner]
    append text "Vdd vdd 0 dc $vdd\n"
    set common [lindex $common_modes 0]
    append text [format "Vinp inp 0 dc %.6g\nVinn inn 0 dc %.6g\n" \
        [expr {$common + $input / 2.0}] [expr {$common - $input / 2.0}]]
    append text "Vclk clk 0 pwl([clock $vdd])\n"

    # Draw every circuit of the grid
    set saved {}
    set index 0
    foreach config [configs] {
        lassign $config win wtail load
        incr index
        append text [ilmat::characterise::fingers ip$index [list dp$index inp tail$index 0] $nfet $win $length]
        append text [ilmat::characterise::fingers in$index [list dn$index inn tail$index 0] $nfet $win $length]
        append text "Vt$index tail$index sink$index dc 0\n"
        append text [ilmat::characterise::fingers t$index [list sink$index clk 0 0] $nfet $wtail $length]
        append text "Cp$index dp$index 0 ${load}f\nCn$index dn$index 0 ${load}f\n"
        append text [format ".ic v(dp%d)=%.6g v(dn%d)=%.6g\n" $index $vdd $index $vdd]
        lappend saved v(dp$index) v(dn$index) v(tail$index) i(vt$index)
    }

    # Run each common mode and append it to the raw file
    append text ".control\nset num_threads=1\nset filetype=ascii\nset appendwrite\n"
    append text "save [join $saved]\n"
    foreach common $common_modes {
        append text [format "alter vinp dc = %.6g\nalter vinn dc = %.6g\n" \
            [expr {$common + $input / 2.0}] [expr {$common - $input / 2.0}]]
        append text [format "tran %.6g %.6g 0 %.6g\n" $step $stop $step]
        append text "write tran.raw\ndestroy all\n"
    }
    append text "echo sweep finished\n.endc\n.end\n"
    return $text
}

# Time at which a falling waveform first reaches level, interpolated
# linearly, or "-" where the run ended first. The time step across the
# crossing may be at most coarsest of the time from reference to it.
proc ilmat::sweeps::integration::crossing {times values level reference} {
    variable coarsest
    set previous_time ""
    set previous ""
    foreach time $times value $values {
        if {$value <= $level} {
            if {$previous eq ""} {
                error "the waveform started at [format %.4g $value] V, already below [format %.4g $level] V"
            }
            set crossed [expr {$previous_time + ($time - $previous_time) * ($previous - $level) / ($previous - $value)}]
            if {$time - $previous_time > $coarsest * ($crossed - $reference)} {
                error "a time step of [format %.3g [expr {$time - $previous_time}]] s across the crossing at [format %.3g $crossed] s is too coarse"
            }
            return $crossed
        }
        set previous_time $time
        set previous $value
    }
    return -
}

# Running integral of a waveform by the trapezoid rule
proc ilmat::sweeps::integration::integral {times values} {
    set sums {}
    set sum 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne ""} {
            set sum [expr {$sum + 0.5 * ($value + $previous) * ($time - $previous_time)}]
        }
        lappend sums $sum
        set previous_time $time
        set previous $value
    }
    return $sums
}

# Check that the nodes held vdd until the clock rose
proc ilmat::sweeps::integration::settled {times mean vdd} {
    variable clock_delay
    variable droop
    set level [ilmat::characterise::at $times $mean $clock_delay]
    if {abs($level - $vdd) > $droop} {
        error "the nodes were at [format %.4g $level] V when the clock rose, not at vdd"
    }
}

# Waveforms of one circuit: dp, dn, tail node and tail current
proc ilmat::sweeps::integration::waveforms {plot index} {
    if {![dict exists $plot time]} {
        error "the run wrote no time vector"
    }
    set times [dict get $plot time]
    set waves {}
    foreach name [list v(dp$index) v(dn$index) v(tail$index) i(vt$index)] {
        if {![dict exists $plot $name]} {
            error "the run wrote no vector $name"
        }
        set values [dict get $plot $name]
        if {[llength $values] != [llength $times]} {
            error "$name has [llength $values] points, not [llength $times]"
        }
        lappend waves $values
    }
    return [list $times {*}$waves]
}

# Rows of one circuit, one a drop
proc ilmat::sweeps::integration::measure {config common plot index vdd} {
    variable drops
    variable input
    variable clock_delay
    variable clock_edge
    set middle [expr {$clock_delay + $clock_edge / 2.0}]
    lassign [waveforms $plot $index] times positive negative tail current
    set mean [lmap a $positive b $negative {expr {($a + $b) / 2.0}}]
    settled $times $mean $vdd
    set charge [integral $times $current]
    set rows {}
    foreach drop $drops {
        set time [crossing $times $mean [expr {$vdd - $drop}] $middle]
        if {$time eq "-"} {
            lappend rows [list {*}$config $common $drop - - - - -]
            continue
        }
        set elapsed [expr {$time - $middle}]
        if {$elapsed <= 0} {
            error "fell by $drop V before the midpoint of the clock edge"
        }
        set gain [expr {([ilmat::characterise::at $times $negative $time] - [ilmat::characterise::at $times $positive $time]) / $input}]
        if {$gain <= 0} {
            error "the node on the lower input fell faster (gain [format %.3g $gain] at a drop of $drop V)"
        }
        set mean_current [expr {([ilmat::characterise::at $times $charge $time] - [ilmat::characterise::at $times $charge $middle]) / $elapsed}]
        lappend rows [list {*}$config $common $drop [expr {$elapsed * 1e12}] $gain \
            [expr {$mean_current * 1e6}] [expr {[ilmat::characterise::at $times $current $time] * 1e6}] [ilmat::characterise::at $times $tail $time]]
    }
    return $rows
}

proc ilmat::sweeps::integration::tables {kit corner logs} {
    variable common_modes
    variable length
    variable clock_edge
    variable input
    set vdd [dict get $corner vdd]

    set plots [ilmat::characterise::raw $logs integration tran.raw]
    if {[llength $plots] != [llength $common_modes]} {
        error "the run wrote [llength $plots] plots, not one a common mode"
    }
    set rows {}
    foreach common $common_modes plot $plots {
        set index 0
        foreach config [configs] {
            incr index
            if {[catch {measure $config $common $plot $index $vdd} measured]} {
                error "circuit [join $config /] at $common V: $measured"
            }
            lappend rows {*}$measured
        }
    }
    set missing [llength [lsearch -all -index 5 $rows -]]
    if {$missing} {
        puts "characterise: integration at [dict get $corner name]: $missing drops not reached within the stop time, written as -"
    }
    return [list integration \
        "nMOS input pair on a clocked tail discharging two integration nodes from vdd, L $length um on every device, drawn fingers with junctions, cint on each node beyond the drains, [format %.3g [expr {$input * 1e3}]] mV between the inputs, clock edge of [format %.0f [expr {$clock_edge * 1e12}]] ps, t_drop from its midpoint until the mean of the nodes has fallen by drop_v, gain as the difference of the nodes over the input then, tail current i_mean averaged over t_drop, i_drop and v_tail at its end" \
        {win_um wtail_um cint_ff vcm_v drop_v} \
        {win_um wtail_um cint_ff vcm_v drop_v t_drop_ps gain i_mean_ua i_drop_ua v_tail_v} $rows]
}
