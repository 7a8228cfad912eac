# Capacitive-tail integration sweep

namespace eval ilmat::sweeps::captail {
    variable length 0.35
    variable finger 2.0
    variable input_widths {2 4 8}
    variable tail_widths {2 4 8}
    variable loads {5 10}

    # A tail capacitor of 0 is the grounded tail, the reference for the charge
    variable tail_caps {0 50 100 150 200 300 500 1000}
    variable common_modes {0.65 0.75}
    variable input 1e-3

    # Times after the midpoint of the clock edge, the last the end of evaluation
    variable times {0.5 1 2 3 5}
    variable fire_drop 0.3

    # Only the two ends of the corners are run, because the verdict on the
    # tail capacitor reads nothing else
    variable corners {ss_cold ff_hot}

    # The maximum step is the evaluation over this count. The clock of the
    # integration sweep forces 5 ps steps through its edge.
    variable points 250
}

# Circuits in table order, each {win wtail cload ctail}
proc ilmat::sweeps::captail::configs {} {
    variable input_widths
    variable tail_widths
    variable loads
    variable tail_caps
    return [ilmat::characterise::product [list $input_widths $tail_widths $loads $tail_caps]]
}

proc ilmat::sweeps::captail::middle {} {
    return [expr {$ilmat::sweeps::integration::clock_delay + $ilmat::sweeps::integration::clock_edge / 2.0}]
}

proc ilmat::sweeps::captail::stop {} {
    variable times
    return [expr {[middle] + [lindex $times end] * 1e-9}]
}

proc ilmat::sweeps::captail::runs {kit corner} {
    variable corners
    if {[dict get $corner name] ni $corners} {
        return {}
    }
    return [list captail [deck $kit $corner]]
}

# Every circuit shares one clock and one pair of inputs, and each common
# mode is a second run of the same deck through alter. The charge is read
# from the channel current of the first finger of each side, because a
# sense source at the drain would see only the load's share and miss the
# charge of the drain junctions and the device's own drain capacitance.
proc ilmat::sweeps::captail::deck {kit corner} {
    variable length
    variable finger
    variable input
    variable common_modes
    variable points
    set nfet [ilmat::kit::device nfet]
    set vdd [dict get $corner vdd]
    set stop [stop]
    set step [expr {$stop / $points}]

    set text "* capacitive-tail integration\n"
    append text [ilmat::kit::header $kit $corner]
    append text "Vdd vdd 0 dc $vdd\n"
    set common [lindex $common_modes 0]
    append text [format "Vinp inp 0 dc %.6g\nVinn inn 0 dc %.6g\n" \
        [expr {$common + $input / 2.0}] [expr {$common - $input / 2.0}]]
    append text "Vclk clk 0 pwl([ilmat::sweeps::integration::clock $vdd])\n"

    # Draw every circuit, a grounded tail where the capacitor is 0
    set saved {}
    set index 0
    foreach config [configs] {
        lassign $config win wtail load cap
        incr index
        append text [ilmat::characterise::fingers ip$index [list dp$index inp tail$index 0] $nfet $win $length $finger]
        append text [ilmat::characterise::fingers in$index [list dn$index inn tail$index 0] $nfet $win $length $finger]
        if {$cap == 0} {
            set bottom 0
        } else {
            set bottom ct$index
            append text "Ct$index ct$index 0 ${cap}f\n.ic v(ct$index)=0\n"
            lappend saved v(ct$index)
        }
        append text [ilmat::characterise::fingers t$index [list tail$index clk $bottom 0] $nfet $wtail $length $finger]
        append text "Cp$index dp$index 0 ${load}f\nCn$index dn$index 0 ${load}f\n"
        append text [format ".ic v(dp%d)=%.6g v(dn%d)=%.6g\n" $index $vdd $index $vdd]
        lappend saved v(dp$index) v(dn$index) [channel ip$index $nfet] [channel in$index $nfet]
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

# Saved channel current of the first finger of a device
proc ilmat::sweeps::captail::channel {name device} {
    return "@m.x${name}_1.m$device\[id\]"
}

# Waveforms of one circuit: dp, dn, the channel current of one finger on
# each side and the capacitor, which is 0 throughout for a grounded tail
proc ilmat::sweeps::captail::waveforms {plot index cap} {
    set nfet [ilmat::kit::device nfet]
    if {![dict exists $plot time]} {
        error "the run wrote no time vector"
    }
    set times [dict get $plot time]
    set names [list v(dp$index) v(dn$index) [channel ip$index $nfet] [channel in$index $nfet]]
    if {$cap != 0} {
        lappend names v(ct$index)
    }
    set waves {}
    foreach name $names {
        if {![dict exists $plot $name]} {
            error "the run wrote no vector $name"
        }
        set values [dict get $plot $name]
        if {[llength $values] != [llength $times]} {
            error "$name has [llength $values] points, not [llength $times]"
        }
        lappend waves $values
    }
    if {$cap == 0} {
        lappend waves [lrepeat [llength $times] 0.0]
    }
    return [list $times {*}$waves]
}

# Rows of one circuit, one a time
proc ilmat::sweeps::captail::measure {config common plot index vdd} {
    variable times
    variable fire_drop
    variable finger
    lassign $config win wtail load cap
    set middle [middle]
    lassign [waveforms $plot $index $cap] wave_times positive negative current_p current_n capacitor
    set mean [lmap a $positive b $negative {expr {($a + $b) / 2.0}}]
    ilmat::sweeps::integration::settled $wave_times $mean $vdd

    # Take the fire time from the faster node
    set fire -
    foreach node [list $positive $negative] {
        set time [ilmat::sweeps::integration::crossing $wave_times $node [expr {$vdd - $fire_drop}] $middle]
        if {$time ne "-" && ($fire eq "-" || $time < $fire)} {
            set fire $time
        }
    }
    if {$fire ne "-"} {
        set fire [expr {($fire - $middle) * 1e12}]
        if {$fire <= 0} {
            error "fell by $fire_drop V before the midpoint of the clock edge"
        }
        if {$fire > [lindex $times end] * 1e3} {
            set fire -
        }
    }

    # Integrate the channel current of every finger
    set fingers [expr {int(ceil($win / $finger - 1e-9))}]
    set charge_p [lmap value [ilmat::sweeps::integration::integral $wave_times $current_p] {expr {$value * $fingers}}]
    set charge_n [lmap value [ilmat::sweeps::integration::integral $wave_times $current_n] {expr {$value * $fingers}}]
    set rows {}
    foreach time $times {
        set at [expr {$middle + $time * 1e-9}]
        set q_p [expr {[ilmat::characterise::at $wave_times $charge_p $at] * 1e15}]
        set q_n [expr {[ilmat::characterise::at $wave_times $charge_n $at] * 1e15}]
        set fall_p [expr {$vdd - [ilmat::characterise::at $wave_times $positive $at]}]
        set fall_n [expr {$vdd - [ilmat::characterise::at $wave_times $negative $at]}]
        lappend rows [list {*}$config $common $time $q_p $q_n [expr {$q_p + $q_n}] [expr {$q_p - $q_n}] \
            $fall_p $fall_n [ilmat::characterise::at $wave_times $capacitor $at] $fire]
    }
    return $rows
}

proc ilmat::sweeps::captail::tables {kit corner logs} {
    variable common_modes
    variable length
    variable finger
    variable input
    variable fire_drop
    variable times
    set vdd [dict get $corner vdd]

    set plots [ilmat::characterise::raw $logs captail tran.raw]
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
    return [list captail \
        "nMOS input pair whose clocked tail discharges a tail capacitor ctail_ff reset to 0 V (0 for a grounded tail), L $length um on every device, drawn fingers of at most [ilmat::um $finger] um with junctions, cload_ff on each integration node from vdd, [format %.3g [expr {$input * 1e3}]] mV between the inputs, clock edge of [format %.0f [expr {$ilmat::sweeps::integration::clock_edge * 1e12}]] ps, t_ns after its midpoint, charge drawn from each node q_p_fc and q_n_fc (p on the higher input), their sum q_fc and difference dq_fc, the fall of each node, v_ctail_v on the capacitor, and t_fire_ps until the faster node has fallen by $fire_drop V within [lindex $times end] ns, the same on every row of a circuit" \
        {win_um wtail_um cload_ff ctail_ff vcm_v t_ns} \
        {win_um wtail_um cload_ff ctail_ff vcm_v t_ns q_p_fc q_n_fc q_fc dq_fc fall_p_v fall_n_v v_ctail_v t_fire_ps} $rows]
}
