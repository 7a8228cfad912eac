# Comparator model from the characterisation tables

namespace eval ilmat::model {
    variable boltzmann 1.380649e-23
    # Loads and timing of the benches that the model predicts
    variable output_load_ff 10.0
    variable period_ns 10.0
    variable overdrive_mv 1.0
    # Imbalance of the latch nodes at which the latch phase hands over to the
    # losing node's fall, fitted once to three schematic runs (sizing report)
    variable decided_v 0.13
    # Share of the tail current that discharges the losing latch node below
    # half the supply, fitted once to five schematic runs (sizing report)
    variable losing_share 0.27
    variable cache {}
    variable memo {}
}

# Tables of one corner, loaded once
proc ilmat::model::table {context name corner} {
    variable cache
    set dir [dict get $context tables]
    set key [list $dir $name $corner [dict get $context kit]]
    if {![dict exists $cache $key]} {
        set path [ilmat::tables::path $dir $name $corner]
        if {![file exists $path]} {
            ilmat::fail $path "no $name table for corner $corner; run ilmat characterise"
        }
        dict set cache $key [ilmat::tables::load $path [dict get $context kit]]
    }
    return [dict get $cache $key]
}

# Model context: where the tables are, the kit and the corners by name
proc ilmat::model::context {tables kit corners} {
    set byname {}
    foreach corner $corners {
        dict set byname [dict get $corner name] $corner
    }
    return [dict create tables $tables kit $kit corners $byname]
}

proc ilmat::model::corner {context name key} {
    return [dict get $context corners $name $key]
}

proc ilmat::model::polarity {type} {
    return [expr {[string match *pfet* $type] ? "pfet" : "nfet"}]
}

# One device's column from its device table, per um of width, at a bias
# given as magnitudes; the finger width is held inside the table's widths
proc ilmat::model::device_value {context corner size column vgs vds {vsb 0}} {
    variable memo
    set key [list [dict get $context tables] $corner [dict get $size type] [dict get $size w] \
        [dict get $size nf] [dict get $size l] $column $vgs $vds $vsb]
    if {[dict exists $memo $key]} {
        return [dict get $memo $key]
    }
    set value [device_lookup $context $corner $size $column $vgs $vds $vsb]
    dict set memo $key $value
    return $value
}

proc ilmat::model::device_lookup {context corner size column vgs vds vsb} {
    set kind [polarity [dict get $size type]]
    set table [table $context device_$kind $corner]
    set finger [expr {double([dict get $size w]) / [dict get $size nf]}]
    set widths [ilmat::tables::axis $table w_um]
    set finger [expr {min(max($finger, [lindex $widths 0]), [lindex $widths end])}]
    set vdd [corner $context $corner vdd]
    set vgs [expr {min(max($vgs, 0.0), $vdd)}]
    set vds [expr {min(max($vds, 0.05), $vdd)}]
    set point [dict create l_um [dict get $size l] w_um $finger vds_v $vds vsb_v $vsb vgs_v $vgs]
    return [ilmat::tables::lookup $table $column $point]
}

# Drain current in A
proc ilmat::model::current {context corner size vgs vds {vsb 0}} {
    set per_um [device_value $context $corner $size id_ua_per_um $vgs $vds $vsb]
    return [expr {$per_um * 1e-6 * [dict get $size w]}]
}

# Effective drive of a switching device, the mean of the currents at the
# two ends of the half swing, in A
proc ilmat::model::drive {context corner size} {
    set vdd [corner $context $corner vdd]
    set high [current $context $corner $size $vdd [expr {$vdd / 2}]]
    set low [current $context $corner $size [expr {$vdd / 2}] $vdd]
    return [expr {($high + $low) / 2}]
}

# Drive of a device whose gate switches far faster than its drain, in A
proc ilmat::model::drive_fast {context corner size} {
    set vdd [corner $context $corner vdd]
    set full [current $context $corner $size $vdd $vdd]
    set half [current $context $corner $size $vdd [expr {$vdd / 2}]]
    return [expr {($full + $half) / 2}]
}

# Gate capacitance of a switching gate in fF: the charge taken from off to
# on over the swing, the off value below threshold and the on value above
proc ilmat::model::gate_cap {context corner size} {
    set vdd [corner $context $corner vdd]
    set off [device_value $context $corner $size cgg_ff_per_um 0 [expr {$vdd / 2}]]
    set on [device_value $context $corner $size cgg_ff_per_um $vdd [expr {$vdd / 2}]]
    set share [expr {min(max([threshold $context $corner $size] / $vdd, 0.0), 1.0)}]
    return [expr {($off * $share + $on * (1 - $share)) * [dict get $size w]}]
}

# Drain or source capacitance in fF with the drawn junction at half the supply
proc ilmat::model::terminal_cap {context corner size side} {
    variable memo
    set key [list terminal [dict get $context tables] $corner $size $side]
    if {![dict exists $memo $key]} {
        dict set memo $key [terminal_lookup $context $corner $size $side]
    }
    return [dict get $memo $key]
}

proc ilmat::model::terminal_lookup {context corner size side} {
    set vdd [corner $context $corner vdd]
    set kind [polarity [dict get $size type]]
    set w [dict get $size w]
    set nf [dict get $size nf]
    lassign [ilmat::netlist::junctions $w $nf] ad as pd ps
    set area [expr {$side eq "drain" ? $ad : $as}]
    set perimeter [expr {$side eq "drain" ? $pd : $ps}]
    set junction [table $context junction_$kind $corner]
    set point [dict create vr_v [expr {$vdd / 2}]]
    set cj [ilmat::tables::lookup $junction cj_area_ff_per_um2 $point]
    set cjsw [ilmat::tables::lookup $junction cj_perimeter_ff_per_um $point]
    set intrinsic [device_value $context $corner $size cdd_ff_per_um 0 [expr {$vdd / 2}]]
    return [expr {$intrinsic * $w + $cj * $area + $cjsw * max(0.0, $perimeter - $w)}]
}

# Off current in A at the full supply across the device
proc ilmat::model::leakage {context corner size} {
    set vdd [corner $context $corner vdd]
    return [current $context $corner $size 0 $vdd]
}

proc ilmat::model::add {name key value} {
    upvar 1 $name values
    if {[dict exists $values $key]} {
        set value [expr {[dict get $values $key] + $value}]
    }
    dict set values $key $value
}

# Capacitance of every net in fF: terminals, switching gates and the allowance.
# A trim varactor counts at the mean of its on and off capacitance over the
# integration nodes' fall, since the two sides together carry the same at
# every code.
proc ilmat::model::net_caps {context corner sizing allowance} {
    set vdd [corner $context $corner vdd]
    set caps {}
    dict for {part rows} [devices $sizing] {
        foreach row $rows {
            lassign $row name drain gate source
            set size [row_size $sizing $row]
            add caps $drain [terminal_cap $context $corner $size drain]
            add caps $source [terminal_cap $context $corner $size source]
            if {[string match tv* $name]} {
                add caps $gate [varactor_mean $context $corner [dict get $size w]]
            } else {
                add caps $gate [gate_cap $context $corner $size]
            }
        }
    }
    set ports [concat {vdd vss clk inp inn pd} [lindex [ilmat::topology::trim_ports [trim $sizing]] 0]]
    dict for {net value} $caps {
        if {$net in $ports} {
            continue
        }
        if {[dict exists $allowance $net]} {
            set extra [dict get $allowance $net]
        } elseif {[dict exists $allowance *]} {
            set extra [dict get $allowance *]
        } else {
            set extra 0.0
        }
        dict set caps $net [expr {$value + $extra}]
    }
    return $caps
}

# Mean of a varactor's on and off capacitance in fF over the fall of its node
proc ilmat::model::varactor_mean {context corner w} {
    variable memo
    set key [list varactor [dict get $context tables] $corner $w]
    if {![dict exists $memo $key]} {
        set vdd [corner $context $corner vdd]
        set bottom [expr {$vdd - 0.6}]
        set on [varactor_cap $context $corner $w on $vdd $bottom]
        set off [varactor_cap $context $corner $w off $vdd $bottom]
        dict set memo $key [expr {($on + $off) / 2}]
    }
    return [dict get $memo $key]
}

# Trim of a sizing, empty where it has none
proc ilmat::model::trim {sizing} {
    if {[dict exists $sizing trim]} {
        return [dict get $sizing trim]
    }
    return {}
}

# Devices of a sizing's variant and trim, by part
proc ilmat::model::devices {sizing} {
    return [ilmat::topology::comparator_devices [dict get $sizing variant] [trim $sizing]]
}

# Size of one topology row, which may copy another device's size
proc ilmat::model::row_size {sizing row} {
    set sized_as [lindex $row 5]
    return [size $sizing [expr {$sized_as eq "" ? [lindex $row 0] : $sized_as}]]
}

proc ilmat::model::size {sizing name} {
    return [ilmat::sizing::device $sizing $name]
}

# Threshold of a device at a moderate bias, from its device table
proc ilmat::model::threshold {context corner size {vsb 0}} {
    set vdd [corner $context $corner vdd]
    return [device_value $context $corner $size vth_v [expr {$vdd / 2}] [expr {$vdd / 2}] $vsb]
}

# Time in ns to move a net by half the supply with a current in A
proc ilmat::model::slew {cap_ff vdd current} {
    if {$current <= 0} {
        return 1e9
    }
    return [expr {$cap_ff * 1e-15 * $vdd / 2 / $current * 1e9}]
}

# A look-up that must stay inside its table
proc ilmat::model::inside {table column point} {
    variable memo
    set key [list [dict get $table file] $column $point]
    if {![dict exists $memo $key]} {
        dict set memo $key [ilmat::tables::lookup $table $column $point]
    }
    return [dict get $memo $key]
}

# Integration phase of the core: time, gain and the drop of the integration nodes
proc ilmat::model::integration {context corner sizing caps vcm} {
    set vdd [corner $context $corner vdd]
    set pair [size $sizing in_p]
    set tail [size $sizing tail]
    set beyond [expr {[dict get $caps di_p] - [terminal_cap $context $corner $pair drain]}]
    set latch_n [size $sizing xn_p]
    set vth [threshold $context $corner $latch_n 0.2]
    # With their own reset the nodes fall by a threshold before the latch
    # conducts; without it they start there, and only the tail settles first
    if {[dict get $sizing variant integration_reset] eq "reset"} {
        set drop [expr {min($vth, 0.6)}]
    } else {
        set drop 0.1
    }
    set table [table $context integration $corner]
    set point [dict create win_um [dict get $pair w] wtail_um [dict get $tail w] \
        cint_ff $beyond vcm_v $vcm drop_v $drop]
    set source [inside $table v_tail_v $point]

    # The table draws the pair in fingers of at most 2 um; scale its time and
    # current by the current density of the fingers actually drawn
    set w [dict get $pair w]
    set drawn [dict create type [dict get $pair type] w $w l [dict get $pair l] \
        nf [expr {int(ceil($w / 2.0 - 1e-9))}]]
    set bias [expr {$vcm - $source}]
    set density [expr {[device_value $context $corner $pair id_ua_per_um $bias [expr {$vdd / 2}]] \
        / [device_value $context $corner $drawn id_ua_per_um $bias [expr {$vdd / 2}]]}]
    set time [expr {[inside $table t_drop_ps $point] / 1000.0 / $density}]
    set gain [inside $table gain $point]
    set current [expr {[inside $table i_drop_ua $point] * 1e-6 * $density}]
    return [dict create time $time gain $gain drop $drop beyond $beyond vth $vth current $current \
        source $source density $density]
}

# Latch phase. The latch nodes fall together on half the tail current by
# the pMOS threshold; then the imbalance grows from the integration gain
# times the overdrive with the time constant of a latch released with its
# sources low, until it reaches a fixed swing.
proc ilmat::model::regeneration {context corner sizing caps integration} {
    variable overdrive_mv
    variable decided_v
    set vdd [corner $context $corner vdd]
    set latch_n [size $sizing xn_p]
    set latch_p [size $sizing xp_p]
    set own [expr {[terminal_cap $context $corner $latch_n drain] \
        + [terminal_cap $context $corner $latch_p drain] \
        + [gate_cap $context $corner $latch_n] + [gate_cap $context $corner $latch_p]}]
    set load [expr {[dict get $caps x_p] - $own}]
    set point [dict create wn_um [dict get $latch_n w] wp_um [dict get $latch_p w] cload_ff $load]
    set released [table $context regeneration_strongarm $corner]
    set tau [expr {[inside $released tau_ps [dict replace $point vs_v 0]] / 1000.0}]

    set vthp [threshold $context $corner $latch_p]
    set half_current [expr {[dict get $integration current] / 2}]
    set fall [expr {[dict get $caps x_p] * 1e-15 * $vthp / $half_current * 1e9}]
    set start [expr {[dict get $integration gain] * $overdrive_mv * 1e-3}]
    set needed [expr {log(max($decided_v / $start, 1.0))}]
    set grow [expr {$tau * $needed}]
    set level [inside $released vcm_decide_v [dict replace $point vs_v 0]]
    return [dict create time [expr {$fall + $grow}] fall $fall grow $grow tau $tau \
        load $load level $level]
}

# Time in ns for a node to move half the supply while the gate of its
# driver ramps from START at RATE volts per ns (negative for a fall). The
# driver is {size sense}: sense n pulls down and turns on with a rising gate,
# sense p pulls up and turns on with a falling gate. The opposing devices
# are {size sense gate}, with gate "input" for the same ramp or a fixed
# level. Returns the time and the node's rate at the crossing.
proc ilmat::model::ramp_stage {context corner driver opposers cap_ff start rate} {
    set vdd [corner $context $corner vdd]
    set half [expr {$vdd / 2}]
    set step 0.005
    set needed [expr {$cap_ff * 1e-15 * $half}]
    set charge 0.0
    set current 0.0
    for {set index 1} {$index <= 4000} {incr index} {
        set time [expr {$index * $step}]
        set input [expr {min(max($start + $rate * $time, 0.0), $vdd)}]
        set input [expr {round($input * 100) / 100.0}]
        lassign $driver size sense
        set gate [expr {$sense eq "n" ? $input : $vdd - $input}]
        set current [current $context $corner $size $gate $half]
        foreach opposer $opposers {
            lassign $opposer size sense level
            set level [expr {$level eq "input" ? $input : $level}]
            set gate [expr {$sense eq "n" ? $level : $vdd - $level}]
            set current [expr {$current - [current $context $corner $size $gate $half]}]
        }
        if {$current > 0} {
            set charge [expr {$charge + $current * $step * 1e-9}]
        }
        if {$charge >= $needed} {
            return [list $time [expr {$current / ($cap_ff * 1e-15) * 1e-9}]]
        }
    }
    return [list 1e3 0.0]
}

# Output stage: from the falling latch node at half the supply to the later
# output, stage by stage with each stage's input ramping at the rate that
# the stage before left it. Below half the supply the losing latch node
# falls on a fixed share of the tail current, since its integration node
# and the tail have reached ground and the input pair conducts with almost
# no drain voltage.
proc ilmat::model::output_stage {context corner sizing caps current} {
    variable losing_share
    set vdd [corner $context $corner vdd]
    set half [expr {$vdd / 2}]
    set output [dict get $sizing variant output]
    set c_out [dict get $caps outp]
    set sink [expr {$losing_share * $current}]
    if {[dict get $sizing variant helper] eq "feedback"} {
        # The helper conducts as the inverter's output passes half the supply
        set sink [expr {$sink + [current $context $corner [size $sizing hx_p] $half [expr {$vdd / 4}]]}]
    }
    set x_rate [expr {-$sink / ([dict get $caps x_p] * 1e-15) * 1e-9}]
    lassign [ramp_stage $context $corner [list [size $sizing s1p_p] p] \
        [list [list [size $sizing s1n_p] n input]] [dict get $caps s_p] $half $x_rate] t_s s_rate
    switch -- $output {
        nand {
            lassign [ramp_stage $context $corner [list [size $sizing s2n_p] n] \
                [list [list [size $sizing s2p_p] p input]] [dict get $caps sb_p] $half $s_rate] t_sb sb_rate
            lassign [ramp_stage $context $corner [list [size $sizing gip_p] p] \
                {} $c_out $half [expr {-$sb_rate}]] t_up up_rate
            set series [dict create type [dict get [size $sizing gfn_n] type] \
                w [expr {1.0 / (1.0 / [dict get [size $sizing gfn_n] w] + 1.0 / [dict get [size $sizing gin_n] w])}] \
                l [dict get [size $sizing gfn_n] l] nf 1]
            lassign [ramp_stage $context $corner [list $series n] \
                [list [list [size $sizing gfp_n] p input]] $c_out $half $up_rate] t_down
            return [expr {$t_s + $t_sb + $t_up + $t_down}]
        }
        nikolic {
            lassign [ramp_stage $context $corner [list [size $sizing pu_p] p] \
                [list [list [size $sizing kn_p] n $vdd]] $c_out $half $x_rate] t_up
            lassign [ramp_stage $context $corner [list [size $sizing pd_n] n] \
                [list [list [size $sizing kp_n] p 0.0]] $c_out $half $s_rate] t_down
            return [expr {max($t_up, $t_s + $t_down)}]
        }
        pulldown {
            lassign [ramp_stage $context $corner [list [size $sizing pd_n] n] \
                [list [list [size $sizing kp_n] p 0.0]] $c_out $half $s_rate] t_down down_rate
            lassign [ramp_stage $context $corner [list [size $sizing kp_p] p] \
                [list [list [size $sizing kn_p] n input]] $c_out $half [expr {-$down_rate}]] t_up
            return [expr {$t_s + $t_down + $t_up}]
        }
    }
}

# Decision time in ns at one corner and common mode, by part
proc ilmat::model::decision {context corner sizing allowance vcm} {
    variable output_load_ff
    set vdd [corner $context $corner vdd]
    set caps [net_caps $context $corner $sizing $allowance]
    foreach net {outp outn} {
        dict set caps $net [expr {[dict get $caps $net] + $output_load_ff}]
    }
    set t_clkb [slew [dict get $caps clkb] $vdd [stack_drive $context $corner $sizing]]
    set t_clki [slew [dict get $caps clki] $vdd [drive $context $corner [size $sizing ck2_p]]]
    set buffer [expr {$t_clkb + $t_clki}]
    set integration [integration $context $corner $sizing $caps $vcm]
    set regeneration [regeneration $context $corner $sizing $caps $integration]
    set core [expr {[dict get $integration time] + [dict get $regeneration time]}]
    # The losing node's last fall is taken at the low end of the common
    # mode whatever the common mode; in the schematic runs it took about the
    # same time at both ends
    if {$vcm == 0.65} {
        set low $integration
    } else {
        set low [integration $context $corner $sizing $caps 0.65]
    }
    set latch [output_stage $context $corner $sizing $caps [dict get $low current]]
    return [dict create buffer_ns $buffer core_ns $core latch_ns $latch \
        time_ns [expr {$buffer + $core + $latch}] \
        integration_ns [dict get $integration time] gain [dict get $integration gain] \
        regeneration_ns [dict get $regeneration time] tau_ns [dict get $regeneration tau]]
}

# Pull-down of the buffer's first stage: the clock device in series with
# the power-down gate, taken as two conductances in series
proc ilmat::model::stack_drive {context corner sizing} {
    set clock [drive_fast $context $corner [size $sizing ck1_n]]
    if {![dict exists $sizing devices pg_n]} {
        return $clock
    }
    set gate [drive_fast $context $corner [size $sizing pg_n]]
    return [expr {1.0 / (1.0 / $clock + 1.0 / $gate)}]
}

# Share of the cycle, in ns, that each device stands off with the supply
# across it, when the inputs alternate and the outputs toggle every cycle
proc ilmat::model::off_time {name} {
    variable period_ns
    set half [expr {$period_ns / 2}]
    switch -glob -- $name {
        rd_* {return $half}
        rx_* - xp_* {return [expr {$half / 2}]}
        eq - tail - in_* - xn_* {return 0.0}
        s1p_* {return [expr {$half * 1.5}]}
        s1n_* {return [expr {$half * 0.5}]}
        pd_* - hx_* {return 0.0}
        pi_n {return $period_ns}
        pi_p - pg_n - tv* - tw* - ts* - tk* - tc - gn_* {return 0.0}
        default {return $half}
    }
}

# Energy in fJ a decision at one corner and common mode, by part
proc ilmat::model::energy {context corner sizing allowance vcm} {
    variable output_load_ff
    set vdd [corner $context $corner vdd]
    set caps [net_caps $context $corner $sizing $allowance]
    set square [expr {$vdd * $vdd}]
    set variant [dict get $sizing variant]
    set devices [devices $sizing]

    # An ideal clock edge takes back on its fall what it gave on its rise,
    # except the charge that crosses the first inverter's gate-drain
    # capacitance while its output swings the other way
    set miller 0.0
    foreach name {ck1_n ck1_p} {
        set size [size $sizing $name]
        set cgd [device_value $context $corner $size cgd_ff_per_um [expr {$vdd / 2}] [expr {$vdd / 2}]]
        set miller [expr {$miller + $cgd * [dict get $size w]}]
    }
    set clock [expr {2 * $miller * $square}]

    # Buffer: both inner nets, and the crowbar of the second inverter while
    # its input passes the middle of the supply, on both edges; a transition
    # lasts about twice the time to its midpoint
    set buffer [expr {([dict get $caps clkb] + [dict get $caps clki]) * $square}]
    set half [expr {$vdd / 2}]
    set crowbar [expr {min([current $context $corner [size $sizing ck2_n] $half $half], \
        [current $context $corner [size $sizing ck2_p] $half $half])}]
    set clkb_fall [slew [dict get $caps clkb] $vdd [stack_drive $context $corner $sizing]]
    set clkb_rise [slew [dict get $caps clkb] $vdd [drive_fast $context $corner [size $sizing ck1_p]]]
    set buffer [expr {$buffer + $crowbar * 2 * ($clkb_fall + $clkb_rise) * 1e-9 * $vdd * 1e15}]


    # Core: integration nodes, latch nodes and the tail node
    set pair [size $sizing in_p]
    set vth_n [threshold $context $corner [size $sizing xn_p] 0.2]
    set vth_p [threshold $context $corner [size $sizing xp_p]]
    if {[dict get $variant integration_reset] eq "reset"} {
        set swing $vdd
    } else {
        set swing [expr {$vdd - $vth_n}]
    }
    set integration [expr {2 * [dict get $caps di_p] * $swing * $vdd}]
    set latch_nodes [expr {[dict get $caps x_p] * $vdd * $vdd}]
    # The tail node rises to a threshold below the inputs in every reset,
    # and the input pair's channel charge is drawn from the supply each time
    set vth_in [threshold $context $corner $pair]
    set tail_swing [expr {max($vcm - $vth_in, 0.0)}]
    set channel [expr {[device_value $context $corner $pair cgg_ff_per_um $vcm $half] * [dict get $pair w]}]
    set tail [expr {([dict get $caps tail] + 2 * $channel) * $tail_swing * $vdd}]
    # The winning latch node recovers from its dip, which ends a quarter of
    # the supply above the latch nodes' mean at the decision; from the start
    # of its fall to the decision the winning side's pMOS already feeds the
    # half of the tail current that its nMOS still carries
    set caps_loaded $caps
    foreach net {outp outn} {
        dict set caps_loaded $net [expr {[dict get $caps $net] + $output_load_ff}]
    }
    set phase [ilmat::model::integration $context $corner $sizing $caps_loaded $vcm]
    set regeneration [regeneration $context $corner $sizing $caps_loaded $phase]
    set dip [expr {max($vdd - [dict get $regeneration level] - $vdd / 4, 0.0)}]
    set latch_nodes [expr {$latch_nodes + [dict get $caps x_p] * $dip * $vdd}]
    set crowbar [expr {[dict get $phase current] / 2 * [dict get $regeneration time] * 1e-9 * $vdd * 1e15}]
    set core [expr {$integration + $latch_nodes + $tail + $crowbar}]

    # Output stage: the losing side's inner nodes and one output a cycle
    set latch [expr {([dict get $caps s_p] + [dict get $caps outp] + $output_load_ff) * $square}]
    # A ratioed stage fights its keeper until the other output has risen
    switch -- [dict get $variant output] {
        nand {
            set latch [expr {$latch + ([dict get $caps sb_p] + [dict get $caps m_p]) * $square}]
        }
        nikolic - pulldown {
            set c_out [expr {[dict get $caps outp] + $output_load_ff}]
            set keeper_p [current $context $corner [size $sizing kp_n] $vdd $half]
            set t_down [slew $c_out $vdd [expr {[drive $context $corner [size $sizing pd_n]] - $keeper_p}]]
            set t_up [slew $c_out $vdd [drive $context $corner [size $sizing kp_p]]]
            set fight [expr {$keeper_p * ($t_down + $t_up)}]
            if {[dict get $variant output] eq "nikolic"} {
                set keeper_n [current $context $corner [size $sizing kn_p] $vdd $half]
                set fight [expr {$fight + $keeper_n * $t_up}]
            }
            set latch [expr {$latch + $fight * 1e-9 * $vdd * 1e15}]
        }
    }

    # Leakage of each part
    set leakage {}
    dict for {part rows} $devices {
        set sum 0.0
        foreach row $rows {
            set name [lindex $row 0]
            set time [off_time $name]
            if {$time > 0} {
                set off [leakage $context $corner [row_size $sizing $row]]
                set sum [expr {$sum + $off * $vdd * $time * 1e-9 * 1e15}]
            }
        }
        dict set leakage $part $sum
    }
    set buffer [expr {$buffer + [dict get $leakage buffer]}]
    set core [expr {$core + [dict get $leakage core]}]
    set latch [expr {$latch + [dict get $leakage latch]}]
    set trim [dict get $leakage trim]
    set total [expr {$clock + $buffer + $core + $latch + $trim}]
    return [dict create clock_fj $clock buffer_fj $buffer core_fj $core latch_fj $latch trim_fj $trim \
        total_fj $total leakage_fj [expr {[dict get $leakage buffer] + [dict get $leakage core] \
        + [dict get $leakage latch] + $trim}] buffer_leakage_fj [dict get $leakage buffer] \
        core_leakage_fj [dict get $leakage core] latch_leakage_fj [dict get $leakage latch] \
        trim_leakage_fj $trim]
}

# Input-referred noise sigma in mV at one corner and common mode. The input
# pair's current noise is integrated with its signal on the charge that each
# side moves before the latch regenerates; the latch nodes' own kT/C follows,
# divided by the integration gain (dissertation, Section IV.2.2).
proc ilmat::model::noise {context corner sizing allowance vcm} {
    variable boltzmann
    set caps [net_caps $context $corner $sizing $allowance]
    set pair [size $sizing in_p]
    set phase [integration $context $corner $sizing $caps $vcm]
    set table [table $context noise_nfet $corner]
    set point [dict create l_um [dict get $pair l] vds_v 0.6 vgs_v [expr {$vcm - [dict get $phase source]}]]
    set sid [expr {[inside $table sid_per_um $point] * [dict get $pair w]}]
    set gm [expr {[inside $table gm_us_per_um $point] * 1e-6 * [dict get $pair w]}]
    set id [expr {[inside $table id_ua_per_um $point] * 1e-6 * [dict get $pair w]}]
    set vthp [threshold $context $corner [size $sizing xp_p]]
    set charge [expr {([dict get $caps di_p] * [dict get $phase drop] + [dict get $caps x_p] * $vthp) * 1e-15}]
    set pair_variance [expr {$sid * $id / ($gm * $gm * $charge)}]
    set kelvin [expr {[corner $context $corner temp] + 273.15}]
    set latch_variance [expr {2 * $boltzmann * $kelvin / ([dict get $caps x_p] * 1e-15) \
        / pow([dict get $phase gain], 2)}]
    set sigma [expr {sqrt($pair_variance + $latch_variance) * 1e3}]
    set gamma [expr {$sid / (4 * $boltzmann * $kelvin * $gm)}]
    return [dict create sigma_mv $sigma pair_mv [expr {sqrt($pair_variance) * 1e3}] \
        latch_mv [expr {sqrt($latch_variance) * 1e3}] charge_fc [expr {$charge * 1e15}] \
        gamma $gamma gm_id [expr {$gm / $id}]]
}

# Untrimmed offset sigma in mV from the Pelgrom fits of the typical corner,
# the latch pairs divided by the corner's integration gain (equations 18 to 20)
proc ilmat::model::offset {context sizing allowance vcm {corner tt}} {
    set caps [net_caps $context $corner $sizing $allowance]
    set phase [integration $context $corner $sizing $caps $vcm]
    set fit {}
    foreach kind {nfet pfet} {
        set table [table $context pelgrom_fit_$kind tt]
        dict set fit $kind [lindex [dict get $table rows] 0 [lsearch [dict get $table columns] avt_fit_mv_um]]
    }
    set variance 0.0
    foreach {name kind divide} {in_p nfet 0 xn_p nfet 1 xp_p pfet 1} {
        set size [size $sizing $name]
        set pair [expr {pow([dict get $fit $kind], 2) / ([dict get $size w] * [dict get $size l])}]
        if {$divide} {
            set pair [expr {$pair / pow([dict get $phase gain], 2)}]
        }
        set variance [expr {$variance + $pair}]
    }
    return [dict create sigma_mv [expr {sqrt($variance)}] gain [dict get $phase gain]]
}

# Input level at which an inverter's two devices carry equal current with
# its output at half the supply, in V
proc ilmat::model::trip_level {context corner nmos pmos} {
    set vdd [corner $context $corner vdd]
    set half [expr {$vdd / 2}]
    set low 0.0
    set high $vdd
    for {set step 0} {$step < 30} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set down [current $context $corner $nmos $middle $half]
        set up [current $context $corner $pmos [expr {$vdd - $middle}] $half]
        if {$down > $up} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Resistance-capacitance time constant in ns of a switch fully on near zero drain voltage
proc ilmat::model::settling {context corner size cap_ff} {
    set vdd [corner $context $corner vdd]
    set conductance [expr {[current $context $corner $size $vdd 0.05] / 0.05}]
    return [expr {$cap_ff * 1e-15 / $conductance * 1e9}]
}

# Design rules that the phase model cannot see, each as a ratio to its
# bound (above one breaks it):
#  reset_clock  the clock buffer's falling edge, which starts the reset,
#               within a fifth of the reset phase
#  reset_*      that edge plus ten time constants of a reset switch, so that
#               the node settles within 0.1 mV, within four fifths of the
#               reset phase; the trip point then keeps no trace of the last
#               decision
#  threshold    the output stage's inverters must not switch on the winning
#               latch node's dip, which ends near vdd less the pMOS threshold
#  keeper       a ratioed pull-down or pull-up must carry twice its keeper's
#               current, and a latch node's reset switch twice the current of
#               the helper that holds the node low
proc ilmat::model::rules {context sizing allowance} {
    variable period_ns
    set variant [dict get $sizing variant]
    set rules {}
    set phase [expr {$period_ns / 2}]
    set corner ss_cold
    set vdd [corner $context $corner vdd]
    set caps [net_caps $context $corner $sizing $allowance]
    set edge [expr {[slew [dict get $caps clkb] $vdd [drive $context $corner [size $sizing ck1_p]]] \
        + [slew [dict get $caps clki] $vdd [drive $context $corner [size $sizing ck2_n]]]}]
    dict set rules reset_clock [expr {$edge / ($phase / 5)}]
    set switches [list reset_latch rx_p x_p reset_inverter s1n_p s_p]
    if {[dict get $variant integration_reset] eq "reset"} {
        lappend switches reset_integration rd_p di_p
    } else {
        lappend switches reset_integration eq di_p
    }
    foreach {rule device net} $switches {
        set tau [settling $context $corner [size $sizing $device] [dict get $caps $net]]
        dict set rules $rule [expr {($edge + 10 * $tau) / ($phase * 4 / 5)}]
    }

    set worst_threshold 0.0
    set worst_keeper 0.0
    foreach corner {ss_cold ff_hot} {
        set vdd [corner $context $corner vdd]
        set vthp [threshold $context $corner [size $sizing xp_p]]
        set level [trip_level $context $corner [size $sizing s1n_p] [size $sizing s1p_p]]
        set worst_threshold [expr {max($worst_threshold, $level / ($vdd - $vthp))}]
        set output [dict get $variant output]
        set pairs {}
        if {$output in {nikolic pulldown}} {
            lappend pairs pd_n kp_n
            if {$output eq "nikolic"} {
                lappend pairs pu_p kn_p
            }
        }
        if {[dict get $variant helper] eq "feedback"} {
            lappend pairs rx_p hx_p
        }
        if {[llength $pairs]} {
            set half [expr {$vdd / 2}]
            foreach {strong keeper} $pairs {
                set ratio [expr {2.0 * [current $context $corner [size $sizing $keeper] $vdd $half] \
                    / [current $context $corner [size $sizing $strong] $vdd $half]}]
                set worst_keeper [expr {max($worst_keeper, $ratio)}]
            }
        }
    }
    dict set rules threshold $worst_threshold
    dict set rules keeper $worst_keeper
    return $rules
}
