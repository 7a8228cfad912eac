# Regeneration sweep

namespace eval ilmat::sweeps::regeneration {
    variable length 0.35
    variable nmos_widths {0.42 1 2 4}
    variable pmos_widths {0.42 1 2}
    variable loads {1 3 10 20}
    variable sources {0 0.25 0.5}

    # The maximum step of a run is its stop time over this count. Each
    # growth from 4 to 40 mV must then hold at least resolution time points,
    # so a stop time set too long for a corner fails instead of giving a
    # coarse figure.
    variable points 1200
    variable resolution 20
    variable growth {0.004 0.04}

    # The common mode of a released latch falls fastest in its first few
    # hundred ps. At the maximum step there, tau came out up to 16 % off at
    # ss_cold with the sources at 0.25 V. A source with a vertex every
    # grid_step up to grid_end forces time points over that span.
    variable grid_step 10e-12
    variable grid_end 500e-12

    # Stop times in ns by corner, 1.3 to 2 times the latest crossing seen
    # there, on 20 fF. At ss_cold with the sources at 0.5 V no latch decides within
    # 200 ns, because the nMOS pair stays below threshold.
    variable stops {
        tt {metastable 6 strongarm {0 5 0.25 12 0.5 80}}
        ss_cold {metastable 24 strongarm {0 12 0.25 64 0.5 400}}
        ff_hot {metastable 4 strongarm {0 4 0.25 6 0.5 16}}
    }

    # Kick of about 1 mV: a current pulse of 10 ps area on xp at 20 ps,
    # sized on the load plus 2 fF of device capacitance
    variable kick_delay 20e-12
    variable kick_end 31e-12
    variable kick_volts 1e-3
    variable kick_extra_ff 2
    variable metastable_limit 5e-6

    # Imbalance of the released latches
    variable imbalance 1e-3
}

# Latch configurations in table order, each {wn wp cload}
proc ilmat::sweeps::regeneration::configs {} {
    variable nmos_widths
    variable pmos_widths
    variable loads
    return [ilmat::characterise::product [list $nmos_widths $pmos_widths $loads]]
}

# Stop time in s of one run
proc ilmat::sweeps::regeneration::stop {corner kind {source ""}} {
    variable stops
    set name [dict get $corner name]
    if {![dict exists $stops $name]} {
        error "no regeneration stop times for corner $name"
    }
    set stop [dict get $stops $name $kind]
    if {$kind eq "strongarm"} {
        if {![dict exists $stop $source]} {
            error "no StrongARM stop time for sources at $source V at corner $name"
        }
        set stop [dict get $stop $source]
    }
    return [expr {$stop * 1e-9}]
}

proc ilmat::sweeps::regeneration::runs {kit corner} {
    return [list regeneration_metastable [deck $kit $corner metastable] \
        regeneration_strongarm [deck $kit $corner strongarm]]
}

# Vertices of the grid source, as time value pairs
proc ilmat::sweeps::regeneration::grid {} {
    variable grid_step
    variable grid_end
    set vertices {}
    set count [expr {int(round($grid_end / $grid_step))}]
    for {set step 0} {$step <= $count} {incr step} {
        lappend vertices [format %.6g [expr {$step * $grid_step}]] 0
    }
    return [join $vertices]
}

# Two cross-coupled inverters on nodes xpN and xnN, nMOS sources on node source
proc ilmat::sweeps::regeneration::latch {index wn wp load source} {
    variable length
    set nfet [ilmat::kit::device nfet]
    set pfet [ilmat::kit::device pfet]
    set p xp$index
    set n xn$index
    set text [ilmat::characterise::fingers np$index [list $p $n $source 0] $nfet $wn $length]
    append text [ilmat::characterise::fingers nn$index [list $n $p $source 0] $nfet $wn $length]
    append text [ilmat::characterise::fingers pp$index [list $p $n vdd vdd] $pfet $wp $length]
    append text [ilmat::characterise::fingers pn$index [list $n $p vdd vdd] $pfet $wp $length]
    append text "Cp$index $p 0 ${load}f\nCn$index $n 0 ${load}f\n"
    return $text
}

# One deck holds every latch of the grid. The metastable deck kicks each
# latch from its own operating point. The StrongARM deck releases each from
# vdd once for each voltage on the nMOS sources, stepped with alter, because
# parsing the subcircuits costs about as much as one run.
proc ilmat::sweeps::regeneration::deck {kit corner kind} {
    variable kick_delay
    variable kick_volts
    variable kick_extra_ff
    variable imbalance
    variable points
    variable sources
    set vdd [dict get $corner vdd]

    if {$kind eq "metastable"} {
        set text "* latch regeneration from the metastable point\n"
    } else {
        set text "* latch regeneration from vdd with the nMOS sources held\n"
    }
    append text [ilmat::kit::header $kit $corner]
    append text "Vdd vdd 0 dc $vdd\n"
    if {$kind ne "metastable"} {
        append text "Vs source 0 dc [lindex $sources 0]\n"
        append text "Vgrid grid 0 pwl([grid])\n"
    }

    # Draw every latch of the grid
    set saved {}
    set index 0
    foreach config [configs] {
        lassign $config wn wp load
        incr index
        if {$kind eq "metastable"} {
            append text [latch $index $wn $wp $load 0]
            set amplitude [expr {$kick_volts * ($load + $kick_extra_ff) * 1e-15 / 10e-12}]
            append text [format "Ik%d 0 xp%d pulse(0 %.6g %.6g 1p 1p 9p)\n" \
                $index $index $amplitude $kick_delay]
        } else {
            append text [latch $index $wn $wp $load source]
            append text [format ".ic v(xp%d)=%.6g v(xn%d)=%.6g\n" \
                $index $vdd $index [expr {$vdd - $imbalance}]]
        }
        lappend saved v(xp$index) v(xn$index)
    }

    # Run each transient and append it to the raw file
    append text ".control\nset num_threads=1\nset filetype=ascii\nset appendwrite\n"
    append text "save [join $saved]\n"
    if {$kind eq "metastable"} {
        set step [expr {[stop $corner metastable] / $points}]
        append text [format "tran %.6g %.6g 0 %.6g\nwrite tran.raw\n" \
            $step [stop $corner metastable] $step]
    } else {
        foreach source $sources {
            set step [expr {[stop $corner strongarm $source] / $points}]
            append text "alter vs dc = $source\n"
            append text [format "tran %.6g %.6g 0 %.6g\nwrite tran.raw\ndestroy all\n" \
                $step [stop $corner strongarm $source] $step]
        }
    }
    append text "echo sweep finished\n.endc\n.end\n"
    return $text
}

# First time from start on at which values reach level, interpolated
# linearly, or on a log scale for a growing exponential. It is "-" where
# they never do. Values that reach -level first grew against their start,
# which fails.
proc ilmat::sweeps::regeneration::crossing {times values start level {scale linear}} {
    set previous_time ""
    set previous ""
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$value <= -$level} {
            error "the difference reached [format %.3g $value] V, against the imbalance it started from"
        }
        if {$value >= $level} {
            if {$previous eq ""} {
                error "the difference was already [format %.3g $value] V at [format %.3g $time] s"
            }
            if {$scale eq "log" && $previous > 0} {
                set fraction [expr {log($level / $previous) / log($value / $previous)}]
            } else {
                set fraction [expr {($level - $previous) / ($value - $previous)}]
            }
            return [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return -
}

# Time constant in ps of the growth between the two levels, or "-" where
# the run ended first
proc ilmat::sweeps::regeneration::growth_tau {times difference start} {
    variable growth
    variable resolution
    lassign $growth low high
    set early [crossing $times $difference $start $low log]
    if {$early eq "-"} {
        return -
    }
    set late [crossing $times $difference $early $high log]
    if {$late eq "-"} {
        return -
    }
    set count 0
    foreach time $times {
        if {$time > $early && $time < $late} {
            incr count
        }
    }
    if {$count < $resolution} {
        error "only $count time points in the growth from $low to $high V, fewer than $resolution"
    }
    return [expr {($late - $early) / log($high / $low) * 1e12}]
}

# Check that a latch sat at its metastable point until the kick
proc ilmat::sweeps::regeneration::still {times difference} {
    variable kick_delay
    variable metastable_limit
    if {[lindex $times 0] >= $kick_delay || [lindex $times end] < $kick_delay} {
        error "the run does not span the kick"
    }
    foreach time $times value $difference {
        if {$time >= $kick_delay} {
            break
        }
        if {abs($value) > $metastable_limit} {
            error "not metastable: the nodes were [format %.3g $value] V apart at [format %.3g $time] s"
        }
    }
}

# Check that a latch started at vdd with the imbalance between its nodes
proc ilmat::sweeps::regeneration::released {p n vdd} {
    variable imbalance
    set difference [expr {[lindex $p 0] - [lindex $n 0]}]
    set common [expr {([lindex $p 0] + [lindex $n 0]) / 2.0}]
    if {abs($difference - $imbalance) > 0.01 * $imbalance || abs($common - $vdd) > $imbalance} {
        error "did not start at vdd with $imbalance V between the nodes, but at [format %.4g $common] V with [format %.3g $difference] V"
    }
}

# Vectors of one latch from a transient plot, with their difference
proc ilmat::sweeps::regeneration::waveforms {plot index} {
    foreach name [list time v(xp$index) v(xn$index)] {
        if {![dict exists $plot $name]} {
            error "the run wrote no vector $name"
        }
    }
    set times [dict get $plot time]
    set p [dict get $plot v(xp$index)]
    set n [dict get $plot v(xn$index)]
    if {[llength $p] != [llength $times] || [llength $n] != [llength $times]} {
        error "latch $index: vectors of unequal length"
    }
    return [list $times $p $n [lmap a $p b $n {expr {$a - $b}}]]
}

proc ilmat::sweeps::regeneration::plots {logs id count} {
    set plots [ilmat::characterise::raw $logs $id tran.raw]
    if {[llength $plots] != $count} {
        error "$id wrote [llength $plots] plots, not $count"
    }
    return $plots
}

proc ilmat::sweeps::regeneration::tables {kit corner logs} {
    variable sources
    variable length
    variable kick_end
    variable growth
    variable imbalance
    set vdd [dict get $corner vdd]
    set configs [configs]
    set missing 0
    lassign $growth low high

    # Measure the kicked latches
    set plot [lindex [plots $logs regeneration_metastable 1] 0]
    set rows {}
    set index 0
    foreach config $configs {
        incr index
        lassign [waveforms $plot $index] times p n difference
        if {[catch {
            still $times $difference
            set tau [growth_tau $times $difference $kick_end]
        } message]} {
            error "latch [join $config /] from its metastable point: $message"
        }
        if {$tau eq "-"} {
            incr missing
        }
        lappend rows [list {*}$config [lindex $p 0] $tau]
    }
    set tables [list regeneration \
        "cross-coupled inverters kicked from their metastable point, L $length um on every device, drawn fingers with junctions, cload on each latch node, tau from the growth of v(xp)-v(xn) from $low to $high V" \
        {wn_um wp_um cload_ff} {wn_um wp_um cload_ff vm_v tau_ps} $rows]

    # Measure the released latches
    set rows {}
    foreach source $sources plot [plots $logs regeneration_strongarm [llength $sources]] {
        set index 0
        foreach config $configs {
            incr index
            lassign [waveforms $plot $index] times p n difference
            if {[catch {
                released $p $n $vdd
                set tau [growth_tau $times $difference 0]
                set decision [crossing $times $difference 0 [expr {$vdd / 2.0}]]
            } message]} {
                error "latch [join $config /] with its sources at $source V: $message"
            }
            if {$decision eq "-"} {
                set common -
            } else {
                set common [expr {([ilmat::characterise::at $times $p $decision] + [ilmat::characterise::at $times $n $decision]) / 2.0}]
                set decision [expr {$decision * 1e12}]
            }
            foreach value [list $tau $decision] {
                if {$value eq "-"} {
                    incr missing
                }
            }
            lappend rows [list {*}$config $source $tau $decision $common]
        }
    }
    lappend tables regeneration_strongarm \
        "cross-coupled inverters released from vdd with [format %.3g [expr {$imbalance * 1e3}]] mV between the latch nodes and the nMOS sources held at vs, L $length um on every device, drawn fingers with junctions, cload on each latch node, tau from the growth of v(xp)-v(xn) from $low to $high V, t_decide from the release to vdd/2 between the nodes, vcm_decide their mean then" \
        {wn_um wp_um cload_ff vs_v} {wn_um wp_um cload_ff vs_v tau_ps t_decide_ps vcm_decide_v} $rows

    if {$missing} {
        puts "characterise: regeneration at [dict get $corner name]: $missing figures not reached within the stop time, written as -"
    }
    return $tables
}
