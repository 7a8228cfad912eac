# Comparator model from the characterisation tables

namespace eval ilmat::model {
    variable boltzmann 1.380649e-23
    # Loads and timing of the benches that the model predicts
    variable output_load_ff 10.0
    variable period_ns 10.0
    variable overdrive_mv 1.0
    variable clock_edge_ns 0.05
    # Imbalance of the latch nodes at which the latch phase hands over to the
    # losing node's fall, fitted once to three schematic runs (sizing report)
    variable decided_v 0.13
    # Share of the tail current that discharges the losing latch node below
    # half the supply, fitted once to five schematic runs (sizing report)
    variable losing_share 0.27
    # Trim codes that the benches run, by name
    variable codes {low mid high}
    # Factor by which the integration table is scaled beyond its widest
    # input pair or below its narrowest tail
    variable table_reach 3.0
    variable cache {}
    variable memo {}
    variable recent {}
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
    variable recent
    set key [list [dict get $context tables] $corner $allowance [dict get $sizing variant] [trim $sizing] \
        [dict get $sizing devices]]
    if {[dict exists $recent $key]} {
        return [dict get $recent $key]
    }
    set caps [count_caps $context $corner $sizing $allowance]
    # Keep the last few, since one prediction asks for the same sizing at
    # each corner several times and the search then moves on
    if {[dict size $recent] >= 12} {
        set recent [dict remove $recent [lindex [dict keys $recent] 0]]
    }
    dict set recent $key $caps
    return $caps
}

proc ilmat::model::count_caps {context corner sizing allowance} {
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
    set terminals [expr {[dict size $allowance] ? [ilmat::netlist::terminals $sizing] : {}}]
    dict for {net value} $caps {
        if {$net in $ports} {
            continue
        }
        set extra [ilmat::netlist::allowance_of $allowance $net $terminals]
        dict set caps $net [expr {$value + ($extra eq "" ? 0.0 : $extra)}]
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

# Trim code number of a code name
proc ilmat::model::code_number {sizing name} {
    set trim [trim $sizing]
    set bits [ilmat::sizing::span $trim]
    set codes [ilmat::benches::codes $bits]
    if {[lindex $bits 0] == 0} {
        set codes [list low 0 mid 0 high 0]
    }
    if {![dict exists $codes $name]} {
        error "trim code '$name' is not one of low, mid, high, worst"
    }
    return [dict get $codes $name]
}

# Code names of a code argument: one name, or all three for worst
proc ilmat::model::code_names {sizing code} {
    variable codes
    if {$code eq "worst"} {
        return $codes
    }
    code_number $sizing $code
    return [list $code]
}

# Figures of the code whose KEY is greatest; of equal ones the first
proc ilmat::model::worst {by_code key} {
    set best ""
    dict for {name figures} $by_code {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            error "figures of trim code $name have no number $key"
        }
        if {$best eq "" || [dict get $figures $key] > [dict get $best $key]} {
            set best [dict replace $figures code $name]
        }
    }
    if {$best eq ""} {
        error "no trim code to take the worst of"
    }
    return $best
}

# Members of a width trim, each {ws side line tw ts tk}: the source node
# of the width device, its side, the bit line that switches it on and the
# three device names
proc ilmat::model::trim_members {sizing} {
    variable memo
    set trim [trim $sizing]
    set key [list members $trim]
    if {[dict exists $memo $key]} {
        return [dict get $memo $key]
    }
    set members {}
    set found {}
    if {[dict size $trim] && [dict get $trim kind] eq "width"} {
        foreach {name drain gate source} [ilmat::topology::trim_devices $trim] {
            regexp {_([pn])$} $name -> side
            switch -glob -- $name {
                tw* {
                    set ws $source
                    dict set found $ws tw $name
                }
                ts* {
                    set ws $drain
                    dict set found $ws ts $name
                    dict set found $ws line $gate
                }
                tk* {
                    set ws $source
                    dict set found $ws tk $name
                }
            }
            dict set found $ws side $side
        }
        dict for {ws item} $found {
            lappend members [list $ws [dict get $item side] [dict get $item line] \
                [dict get $item tw] [dict get $item ts] [dict get $item tk]]
        }
    }
    dict set memo $key $members
    return $members
}

# Whether a bit line is high at a code: t<k>n carries the inverted bit
proc ilmat::model::line_high {line number} {
    regexp {^t(\d+)([nb])$} $line -> bit sense
    set set [expr {($number >> $bit) & 1}]
    return [expr {$sense eq "b" ? $set : !$set}]
}

# Current in A that the trim width devices switched on at the middle code
# carry on each side in the mean, beside the input pair at its bias
proc ilmat::model::trim_on_current {context corner sizing vcm source} {
    set vdd [corner $context $corner vdd]
    set number [code_number $sizing mid]
    set sum 0.0
    foreach member [trim_members $sizing] {
        lassign $member ws side line tw ts
        if {[line_high $line $number]} {
            set sum [expr {$sum + [series_current $context $corner [size $sizing $tw] [expr {$vcm - $source}] \
                [size $sizing $ts] [expr {$vdd - $source}] [expr {$vdd / 2}] $source]}]
        }
    }
    return [expr {$sum / 2}]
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

# Drain current in A with the look-up's voltages rounded to 1 mV, so that
# repeated look-ups meet in the memo. Below the table's smallest drain
# voltage the channel counts as a resistor, and the body bias is held
# inside the table.
proc ilmat::model::channel_current {context corner size vgs vds {vsb 0}} {
    set vgs [expr {round($vgs * 1000) / 1000.0}]
    set vsb [expr {min(max(round($vsb * 100) / 100.0, 0.0), 0.2)}]
    set vds [expr {max($vds, 0.0)}]
    if {$vds < 0.05} {
        return [expr {[current $context $corner $size $vgs 0.05 $vsb] * $vds / 0.05}]
    }
    return [current $context $corner $size $vgs [expr {round($vds * 1000) / 1000.0}] $vsb]
}

# Current in A of two devices in series with VOLTAGE across both, each
# gate given against the bottom of the stack, whose own level BOTTOM sets
# the body bias. The middle node is found by bisection.
proc ilmat::model::series_current {context corner upper upper_gate lower lower_gate voltage {bottom 0.0}} {
    variable memo
    set key [list series [dict get $context tables] $corner $upper $upper_gate $lower $lower_gate \
        [format %.3f $voltage] [format %.2f $bottom]]
    if {[dict exists $memo $key]} {
        return [dict get $memo $key]
    }
    set low 0.0
    set high $voltage
    for {set step 0} {$step < 14} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set up [channel_current $context $corner $upper [expr {$upper_gate - $middle}] \
            [expr {$voltage - $middle}] [expr {$bottom + $middle}]]
        set down [channel_current $context $corner $lower $lower_gate $middle $bottom]
        if {$down > $up} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set middle [expr {($low + $high) / 2}]
    set value [channel_current $context $corner $lower $lower_gate $middle $bottom]
    dict set memo $key $value
    return $value
}

# Width of a single clocked tail that carries what the tail and the cut
# device in series carry with the tail node at V_TAIL
proc ilmat::model::tail_width {context corner sizing v_tail} {
    set tail [size $sizing tail]
    if {[dict get $sizing variant tail] ne "cut"} {
        return [dict get $tail w]
    }
    set vdd [corner $context $corner vdd]
    set v_tail [expr {max($v_tail, 0.005)}]
    set alone [channel_current $context $corner $tail $vdd $v_tail]
    set stacked [series_current $context $corner $tail $vdd [size $sizing tc] $vdd $v_tail]
    return [expr {[dict get $tail w] * $stacked / $alone}]
}

# Integration table value. Beyond the widest input pair and below the
# narrowest tail, by up to the table's reach, the time and currents are
# scaled on the slope between the last two rows of that axis; the gain and
# the tail voltage are held at the last row.
proc ilmat::model::integration_value {table column point} {
    variable table_reach
    foreach {key side} {win_um above wtail_um below} {
        set axis [ilmat::tables::axis $table $key]
        set value [dict get $point $key]
        if {$side eq "above"} {
            set end [lindex $axis end]
            set next [lindex $axis end-1]
            set beyond [expr {$value > $end * (1 + 1e-9) && $value <= $end * $table_reach}]
        } else {
            set end [lindex $axis 0]
            set next [lindex $axis 1]
            set beyond [expr {$value < $end * (1 - 1e-9) && $value >= $end / $table_reach}]
        }
        if {!$beyond} {
            continue
        }
        set at_end [integration_value $table $column [dict replace $point $key $end]]
        if {$column in {gain v_tail_v}} {
            return $at_end
        }
        set at_next [integration_value $table $column [dict replace $point $key $next]]
        set slope [expr {log($at_end / $at_next) / log(double($end) / $next)}]
        return [expr {$at_end * pow($value / $end, $slope)}]
    }
    return [inside $table $column $point]
}

# Integration phase of the core: time, gain and the drop of the integration
# nodes. Every trim width device that is switched on conducts beside the
# input pair, through its switch; the two sides together carry the same at
# every code, so the phase takes their mean.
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

    # Tail in series with the cut device, taken at the tail voltage of the
    # plain tail and then once more at its own
    set source [integration_value $table v_tail_v $point]
    for {set pass 0} {$pass < 2} {incr pass} {
        set w_tail [tail_width $context $corner $sizing $source]
        dict set point wtail_um $w_tail
        set source [integration_value $table v_tail_v $point]
    }

    # Trim devices switched on, as width of the pair as drawn; the table
    # draws that width with its own drains, which the trim's drains on the
    # node already stand for
    set w [dict get $pair w]
    set bias [expr {$vcm - $source}]
    set half [expr {$vdd / 2}]
    set per_um [expr {[channel_current $context $corner $pair $bias $half $source] / $w}]
    set trim_current [trim_on_current $context $corner $sizing $vcm $source]
    set extra [expr {$trim_current / $per_um}]
    if {$extra > 0} {
        set drawn [dict create type [dict get $pair type] w $extra l [dict get $pair l] \
            nf [expr {int(ceil($extra / 2.0 - 1e-9))}]]
        set cint [expr {$beyond - [terminal_cap $context $corner $drawn drain]}]
        set cint [expr {max($cint, [lindex [ilmat::tables::axis $table cint_ff] 0])}]
        dict set point win_um [expr {$w + $extra}]
        dict set point cint_ff $cint
        set source [integration_value $table v_tail_v $point]
    }

    # The table draws the pair in fingers of at most 2 um; scale its time and
    # current by the current density of the fingers actually drawn
    set drawn [dict create type [dict get $pair type] w $w l [dict get $pair l] \
        nf [expr {int(ceil($w / 2.0 - 1e-9))}]]
    set bias [expr {$vcm - $source}]
    set density [expr {[device_value $context $corner $pair id_ua_per_um $bias $half] \
        / [device_value $context $corner $drawn id_ua_per_um $bias $half]}]
    set time [expr {[integration_value $table t_drop_ps $point] / 1000.0 / $density}]
    set gain [integration_value $table gain $point]
    set current [expr {[integration_value $table i_drop_ua $point] * 1e-6 * $density}]
    return [dict create time $time gain $gain drop $drop beyond $beyond vth $vth current $current \
        source $source density $density w_tail [dict get $point wtail_um] trim_um $extra]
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

    # A width trim device that is switched off has its source held a
    # threshold below the supply by its tie. Once the integration nodes
    # fall below that, the tail discharges those sources as well before
    # the latch decides.
    lassign [trim_held $context $corner $sizing $caps] held_ff held_v
    set held [expr {$held_ff * 1e-15 * $held_v / $half_current * 1e9}]
    return [dict create time [expr {$fall + $grow + $held}] fall $fall grow $grow held $held tau $tau \
        load $load level $level]
}

# Sources of the width trim devices switched off at a code: their
# capacitance in fF on each side in the mean, and the level in V at which
# the tie holds them while their integration node is high
# Capacitance in fF that the ties of switched-off trim devices hang on the
# heavier integration node in reset, at the lowest or the highest code,
# the largest single source node, and a tie's name
proc ilmat::model::held_side {context corner sizing caps} {
    set members [trim_members $sizing]
    if {![llength $members]} {
        return {0.0 0.0 {}}
    }
    set worst 0.0
    set largest 0.0
    foreach name {low high} {
        set number [code_number $sizing $name]
        set sides {p 0.0 n 0.0}
        foreach member $members {
            lassign $member ws side line tw ts tk
            if {![line_high $line $number]} {
                dict set sides $side [expr {[dict get $sides $side] + [dict get $caps $ws]}]
                set largest [expr {max($largest, [dict get $caps $ws])}]
            }
        }
        set worst [expr {max($worst, [dict get $sides p], [dict get $sides n])}]
    }
    return [list $worst $largest [lindex $members 0 5]]
}

proc ilmat::model::trim_held {context corner sizing caps {name mid}} {
    set members [trim_members $sizing]
    if {![llength $members]} {
        return {0.0 0.0}
    }
    set number [code_number $sizing $name]
    set sum 0.0
    foreach member $members {
        lassign $member ws side line tw ts tk
        if {![line_high $line $number]} {
            set sum [expr {$sum + [dict get $caps $ws]}]
        }
    }
    # A pMOS tie holds the source at its drain up to the supply; an nMOS one
    # stops a threshold short of it
    set vdd [corner $context $corner vdd]
    set tie [size $sizing [lindex $members 0 5]]
    if {[string match *pfet* [dict get $tie type]]} {
        return [list [expr {$sum / 2}] $vdd]
    }
    return [list [expr {$sum / 2}] [expr {$vdd - [threshold $context $corner $tie 0.2]}]]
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

# Share of the losing latch node's sink current that is left at one trim
# code, for the worse of the two signs. The side with more width switched
# on sits below the other input by the offset that balances the two sides'
# currents, and near zero drain voltage its trim devices conduct through
# their switches far less than the pair does, so that side's node falls
# more slowly when it loses.
proc ilmat::model::losing_ratio {context corner sizing vcm source name} {
    set members [trim_members $sizing]
    if {![llength $members]} {
        return 1.0
    }
    set vdd [corner $context $corner vdd]
    set half [expr {$vdd / 2}]
    set number [code_number $sizing $name]
    set pair [size $sizing in_p]
    set bias [expr {$vcm - $source}]

    # Offset that balances the sides' currents in the integration
    set saturated [dict create p 0.0 n 0.0]
    set on {}
    foreach member $members {
        lassign $member ws side line tw ts
        if {[line_high $line $number]} {
            lappend on $side $tw $ts
            dict set saturated $side [expr {[dict get $saturated $side] + [series_current $context $corner \
                [size $sizing $tw] $bias [size $sizing $ts] [expr {$vdd - $source}] $half $source]}]
        }
    }
    set alone [channel_current $context $corner $pair $bias $half $source]
    set gm_id [device_value $context $corner $pair gm_id_per_v $bias $half]
    set offset [expr {log(($alone + [dict get $saturated p]) / ($alone + [dict get $saturated n])) / $gm_id}]

    # Conductance of each side near zero drain voltage, the tail at ground
    set level [dict create p [expr {$vcm - $offset / 2}] n [expr {$vcm + $offset / 2}]]
    set conductance [dict create p 0.0 n 0.0 mean 0.0]
    foreach {side tw ts} $on {
        foreach {key gate} [list $side [dict get $level $side] mean $vcm] {
            set share [expr {$key eq "mean" ? 0.5 : 1.0}]
            set value [series_current $context $corner [size $sizing $tw] $gate [size $sizing $ts] $vdd 0.05]
            dict set conductance $key [expr {[dict get $conductance $key] + $share * $value}]
        }
    }
    set mean [expr {[channel_current $context $corner $pair $vcm 0.05] + [dict get $conductance mean]}]
    set worst 1e9
    foreach side {p n} {
        set here [expr {[channel_current $context $corner $pair [dict get $level $side] 0.05] \
            + [dict get $conductance $side]}]
        set worst [expr {min($worst, $here / $mean)}]
    }
    return $worst
}

# Two devices in series taken as one of the conductance of both
proc ilmat::model::series_size {first second} {
    return [dict create type [dict get $first type] \
        w [expr {1.0 / (1.0 / [dict get $first w] + 1.0 / [dict get $second w])}] \
        l [dict get $first l] nf 1]
}

# Output stage: from the falling latch node at half the supply to the later
# output, stage by stage with each stage's input ramping at the rate that
# the stage before left it. Below half the supply the losing latch node
# falls on a fixed share of the tail current, since its integration node
# and the tail have reached ground and the input pair conducts with almost
# no drain voltage; RATIO scales that share at a trim code. Returns the
# time, and the time and rate at which the inverter's output passes half
# the supply.
proc ilmat::model::output_stage {context corner sizing caps current {ratio 1.0}} {
    set vdd [corner $context $corner vdd]
    set half [expr {$vdd / 2}]
    set output [dict get $sizing variant output]
    set c_out [dict get $caps outp]
    set inverter [inverter_stage $context $corner $sizing $caps $current $ratio]
    set t_s [dict get $inverter t_s]
    set s_rate [dict get $inverter s_rate]
    set x_rate [dict get $inverter x_rate]
    switch -- $output {
        nand {
            lassign [ramp_stage $context $corner [list [size $sizing s2n_p] n] \
                [list [list [size $sizing s2p_p] p input]] [dict get $caps sb_p] $half $s_rate] t_sb sb_rate
            lassign [ramp_stage $context $corner [list [size $sizing gip_p] p] \
                {} $c_out $half [expr {-$sb_rate}]] t_up up_rate
            set series [series_size [size $sizing gfn_n] [size $sizing gin_n]]
            lassign [ramp_stage $context $corner [list $series n] \
                [list [list [size $sizing gfp_n] p input]] $c_out $half $up_rate] t_down
            set time [expr {$t_s + $t_sb + $t_up + $t_down}]
        }
        nikolic {
            lassign [ramp_stage $context $corner [list [size $sizing pu_p] p] \
                [list [list [size $sizing kn_p] n $vdd]] $c_out $half $x_rate] t_up
            lassign [ramp_stage $context $corner [list [size $sizing pd_n] n] \
                [list [list [size $sizing kp_n] p 0.0]] $c_out $half $s_rate] t_down
            set time [expr {max($t_up, $t_s + $t_down)}]
        }
        pulldown {
            lassign [ramp_stage $context $corner [list [size $sizing pd_n] n] \
                [list [list [size $sizing kp_n] p 0.0]] $c_out $half $s_rate] t_down down_rate
            lassign [ramp_stage $context $corner [list [size $sizing kp_p] p] \
                [list [list [size $sizing kn_p] n input]] $c_out $half [expr {-$down_rate}]] t_up
            set time [expr {$t_s + $t_down + $t_up}]
        }
        nor {
            # The other output falls through its nMOS on s against its
            # series pMOS, whose upper gate is s; then this output rises
            # through its series pMOS as the lower gate falls
            set pull_up [series_size [size $sizing nsp_n] [size $sizing nfp_n]]
            lassign [ramp_stage $context $corner [list [size $sizing nsn_n] n] \
                [list [list $pull_up p input]] $c_out $half $s_rate] t_down down_rate
            set pull_up [series_size [size $sizing nsp_p] [size $sizing nfp_p]]
            lassign [ramp_stage $context $corner [list $pull_up p] \
                [list [list [size $sizing nfn_p] n input]] $c_out $half [expr {-$down_rate}]] t_up
            set time [expr {$t_s + $t_down + $t_up}]
        }
    }
    return [dict create time $time t_s $t_s s_rate $s_rate x_rate $x_rate]
}

# First step of the output stage: the losing latch node falls from half
# the supply on its sink, and the inverter on it passes half the supply
proc ilmat::model::inverter_stage {context corner sizing caps current {ratio 1.0}} {
    variable losing_share
    set vdd [corner $context $corner vdd]
    set half [expr {$vdd / 2}]
    set sink [expr {$losing_share * $current * $ratio}]
    if {[dict get $sizing variant helper] eq "feedback"} {
        # The helper conducts as the inverter's output passes half the supply
        set sink [expr {$sink + [current $context $corner [size $sizing hx_p] $half [expr {$vdd / 4}]]}]
    }
    set x_rate [expr {-$sink / ([dict get $caps x_p] * 1e-15) * 1e-9}]
    lassign [ramp_stage $context $corner [list [size $sizing s1p_p] p] \
        [list [list [size $sizing s1n_p] n input]] [dict get $caps s_p] $half $x_rate] t_s s_rate
    return [dict create t_s $t_s s_rate $s_rate x_rate $x_rate]
}

# Time in ns from the inverter's output at half the supply to go at half
# the supply in a cut tail: go falls through the NOR's nMOS on s against
# its series pMOS, whose upper gate is s
proc ilmat::model::cut_delay {context corner sizing caps s_rate} {
    set half [expr {[corner $context $corner vdd] / 2}]
    set pull_up [series_size [size $sizing gp_n] [size $sizing gp_p]]
    lassign [ramp_stage $context $corner [list [size $sizing gn_p] n] \
        [list [list $pull_up p input]] [dict get $caps go] $half $s_rate] time
    return $time
}

# Decision time in ns at one corner and common mode, by part, at one trim
# code or the worst of the three; "code" names the code taken
proc ilmat::model::decision {context corner sizing allowance vcm {code worst}} {
    variable output_load_ff
    set names [code_names $sizing $code]
    set vdd [corner $context $corner vdd]
    set caps [net_caps $context $corner $sizing $allowance]
    foreach net {outp outn} {
        dict set caps $net [expr {[dict get $caps $net] + $output_load_ff}]
    }
    set buffer [buffer_delay $context $corner $sizing $caps]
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
    # Only the output stage depends on the code, and it is the slower the
    # less sink the losing node has, so the code of least sink is the worst;
    # of equal ones the first
    set code_taken ""
    foreach name $names {
        set ratio [losing_ratio $context $corner $sizing 0.65 [dict get $low source] $name]
        if {$code_taken eq "" || $ratio < $least} {
            set code_taken $name
            set least $ratio
        }
    }
    set stage [output_stage $context $corner $sizing $caps [dict get $low current] $least]
    set latch [dict get $stage time]
    return [dict create buffer_ns $buffer core_ns $core latch_ns $latch \
        time_ns [expr {$buffer + $core + $latch}] \
        integration_ns [dict get $integration time] gain [dict get $integration gain] \
        regeneration_ns [dict get $regeneration time] tau_ns [dict get $regeneration tau] \
        sink_ratio $least code $code_taken]
}

# Clock buffer delay in ns from the clock edge to the internal clock at
# half the supply: the NAND's pull-down on the clock edge, then the second
# inverter's pMOS on the ramp that the first stage leaves
proc ilmat::model::buffer_delay {context corner sizing caps} {
    variable clock_edge_ns
    set vdd [corner $context $corner vdd]
    set half [expr {$vdd / 2}]
    set down [size $sizing ck1_n]
    if {[dict exists $sizing devices pg_n]} {
        set down [series_size $down [size $sizing pg_n]]
    }
    lassign [ramp_stage $context $corner [list $down n] [list [list [size $sizing ck1_p] p input]] \
        [dict get $caps clkb] $half [expr {$vdd / $clock_edge_ns}]] t_clkb clkb_rate
    lassign [ramp_stage $context $corner [list [size $sizing ck2_p] p] [list [list [size $sizing ck2_n] n input]] \
        [dict get $caps clki] $half [expr {-$clkb_rate}]] t_clki
    return [expr {$t_clkb + $t_clki}]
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
# across it, when the inputs alternate and the outputs toggle every cycle.
# The upper pMOS of the NOR latch leaks only into its series node, which
# the stage charges again in the reset anyway.
proc ilmat::model::off_time {name} {
    variable period_ns
    set half [expr {$period_ns / 2}]
    switch -glob -- $name {
        rd_* {return $half}
        rx_* - xp_* - gp_* {return [expr {$half / 2}]}
        nsp_* {return 0.0}
        eq - tail - in_* - xn_* {return 0.0}
        s1p_* {return [expr {$half * 1.5}]}
        s1n_* {return [expr {$half * 0.5}]}
        pd_* - hx_* {return 0.0}
        pi_n {return $period_ns}
        pi_p - pg_n - tv* - tw* - ts* - tk* - tc {return 0.0}
        default {return $half}
    }
}

# Capacitance in fF that the trim devices put on one integration node and
# on the tail: their drains, sources and varactor gates
proc ilmat::model::trim_loads {context corner sizing} {
    variable memo
    set key [list trim_loads [dict get $context tables] $corner [trim $sizing] \
        [lmap member [trim_members $sizing] {size $sizing [lindex $member 3]}]]
    if {[dict exists $memo $key]} {
        return [dict get $memo $key]
    }
    set loads [dict create di 0.0 tail 0.0]
    foreach {name drain gate source} [ilmat::topology::trim_devices [trim $sizing]] {
        if {![string match *_p $name]} {
            continue
        }
        set size [size $sizing $name]
        if {[string match tv* $name]} {
            add loads di [varactor_mean $context $corner [dict get $size w]]
            continue
        }
        foreach {net side} [list $drain drain $source source] {
            if {$net eq "di_p"} {
                add loads di [terminal_cap $context $corner $size $side]
            } elseif {$net eq "tail"} {
                add loads tail [expr {2 * [terminal_cap $context $corner $size $side]}]
            }
        }
    }
    dict set memo $key $loads
    return $loads
}

# Channel capacitance in fF of a device that is on, its gate at GATE above
# its channel
proc ilmat::model::channel_cap {context corner size gate} {
    set vdd [corner $context $corner vdd]
    return [expr {[device_value $context $corner $size cgg_ff_per_um [expr {min($gate, $vdd)}] 0.05] \
        * [dict get $size w]}]
}

# Charge in fC that the width trim's own nodes take from the supply at one
# code: the sources of the devices switched on follow the tail, with the
# channels of their width device and switch; those switched off are held
# by their tie, which conducts as they fall with their integration node.
# FLOOR is where the evaluation leaves the low nodes.
proc ilmat::model::trim_charge {context corner sizing caps vcm number tail_swing floor} {
    set vdd [corner $context $corner vdd]
    set charge 0.0
    set members [trim_members $sizing]
    if {![llength $members]} {
        return 0.0
    }
    set held [lindex [trim_held $context $corner $sizing $caps] 1]
    set tail_part [expr {max($tail_swing - $floor, 0.0)}]
    set held_part [expr {max($held - $floor, 0.0)}]
    foreach member $members {
        lassign $member ws side line tw ts tk
        set width_channel [channel_cap $context $corner [size $sizing $tw] $vcm]
        if {[line_high $line $number]} {
            set switch_channel [channel_cap $context $corner [size $sizing $ts] $vdd]
            set charge [expr {$charge + ([dict get $caps $ws] + $switch_channel + $width_channel) * $tail_part}]
        } else {
            set tie_channel [channel_cap $context $corner [size $sizing $tk] $vdd]
            set charge [expr {$charge + ([dict get $caps $ws] + $tie_channel) * $held_part \
                + $width_channel * $tail_part}]
        }
    }
    return $charge
}

# Level in V at which a cut tail leaves the low nodes of the core: from
# the end of the integration, the integration nodes, the sources of the
# trim devices, the tail and the losing latch node drain as one node
# through the input devices and the tail stack, on the tail current until
# the stack leaves saturation and then as a resistor, until go falls
proc ilmat::model::cut_floor {context corner sizing caps vcm low_ff phase regeneration} {
    set vdd [corner $context $corner vdd]
    set loaded $caps
    foreach net {outp outn} {
        dict set loaded $net [expr {[dict get $caps $net] + $ilmat::model::output_load_ff}]
    }
    set stage [inverter_stage $context $corner $sizing $loaded [dict get $phase current]]
    set after [expr {[dict get $regeneration time] + [dict get $stage t_s] \
        + [cut_delay $context $corner $sizing $loaded [dict get $stage s_rate]]}]

    # Start from the charge left at the end of the integration
    set start [expr {([dict get $caps di_p] * 2 * ($vdd - [dict get $phase drop]) + [dict get $caps x_p] * $vdd \
        + ($low_ff - 2 * [dict get $caps di_p] - [dict get $caps x_p]) * [dict get $phase source]) / $low_ff}]

    # Conductance near zero drain voltage of the stack and of the inputs
    set probe 0.05
    set tail [size $sizing tail]
    set stack [expr {[series_current $context $corner $tail $vdd [size $sizing tc] $vdd $probe] / $probe}]
    set pair [size $sizing in_p]
    set inputs [expr {2 * [channel_current $context $corner $pair $vcm $probe] / $probe}]
    set number [code_number $sizing mid]
    foreach member [trim_members $sizing] {
        lassign $member ws side line tw ts
        if {[line_high $line $number]} {
            set inputs [expr {$inputs + [series_current $context $corner [size $sizing $tw] $vcm \
                [size $sizing $ts] $vdd $probe] / $probe}]
        }
    }
    set conductance [expr {1.0 / (1.0 / $stack + 1.0 / $inputs)}]
    set saturated [dict get $phase current]
    set knee [expr {$saturated / $conductance}]
    set capacitance [expr {$low_ff * 1e-15}]
    set linear [expr {max($start - $knee, 0.0) * $capacitance / $saturated * 1e9}]
    if {$after <= $linear} {
        return [expr {$start - $saturated * $after * 1e-9 / $capacitance}]
    }
    set level [expr {min($start, $knee)}]
    return [expr {$level * exp(-($after - $linear) * 1e-9 * $conductance / $capacitance)}]
}

# Energy in fJ a decision at one corner and common mode, by part, at one
# trim code or the worst of the three; "code" names the code taken. The
# parts are dynamic, their leakage is given apart and the total holds both.
# The trim devices sit in the core cell, so a split of the simulated
# supplies finds their charge in the core: core_with_trim_fj stands for that.
proc ilmat::model::energy {context corner sizing allowance vcm {code worst}} {
    variable output_load_ff
    set names [code_names $sizing $code]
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

    # The clocked devices' drains fall while the internal clock is high, and
    # the buffer holds it high against their gate-drain charge: the tail
    # node by the tail's swing, both integration nodes and the losing latch
    # node by the supply
    set tail [size $sizing tail]
    set tail_drop [expr {max($vcm - [threshold $context $corner [size $sizing in_p]], 0.0)}]
    set miller [expr {[device_value $context $corner $tail cgd_ff_per_um $vdd 0.05] * [dict get $tail w] * $tail_drop}]
    set switches [list rx_p 1]
    if {[dict get $variant integration_reset] eq "reset"} {
        lappend switches rd_p 2
    }
    foreach {name count} $switches {
        set size [size $sizing $name]
        set miller [expr {$miller + $count * [device_value $context $corner $size cgd_ff_per_um 0 $half] \
            * [dict get $size w] * $vdd}]
    }
    set buffer [expr {$buffer + $miller * $vdd}]

    # Core nodes that the evaluation discharges, as capacitance and swing:
    # the integration nodes, the losing latch node, and the tail node with
    # the input pair's channel, which rise to a threshold below the inputs
    # in every reset. The trim devices' drains and sources on these nodes
    # are counted apart.
    set pair [size $sizing in_p]
    set vth_n [threshold $context $corner [size $sizing xn_p] 0.2]
    if {[dict get $variant integration_reset] eq "reset"} {
        set swing $vdd
    } else {
        set swing [expr {$vdd - $vth_n}]
    }
    set vth_in [threshold $context $corner $pair]
    set tail_swing [expr {max($vcm - $vth_in, 0.0)}]
    set channel [expr {[device_value $context $corner $pair cgg_ff_per_um $vcm $half] * [dict get $pair w]}]
    set loads [trim_loads $context $corner $sizing]
    set integration_ff [expr {2 * ([dict get $caps di_p] - [dict get $loads di])}]
    set tail_ff [expr {[dict get $caps tail] - [dict get $loads tail] + 2 * $channel}]
    set nodes [list $integration_ff $swing [dict get $caps x_p] $vdd $tail_ff $tail_swing]
    set trim_nodes [list [expr {2 * [dict get $loads di]}] $swing [dict get $loads tail] $tail_swing]
    set caps_loaded $caps
    foreach net {outp outn} {
        dict set caps_loaded $net [expr {[dict get $caps $net] + $output_load_ff}]
    }
    set phase [ilmat::model::integration $context $corner $sizing $caps_loaded $vcm]
    set regeneration [regeneration $context $corner $sizing $caps_loaded $phase]

    # A cut tail stops the discharge where go falls
    set floor 0.0
    if {[dict get $variant tail] eq "cut"} {
        set low_ff 0.0
        foreach {capacitance level} [concat $nodes $trim_nodes] {
            set low_ff [expr {$low_ff + $capacitance}]
        }
        foreach member [trim_members $sizing] {
            set low_ff [expr {$low_ff + [dict get $caps [lindex $member 0]]}]
        }
        set floor [expr {max([cut_floor $context $corner $sizing $caps $vcm $low_ff $phase $regeneration], 0.0)}]
    }
    set core 0.0
    foreach {capacitance level} $nodes {
        set core [expr {$core + $capacitance * max($level - $floor, 0.0) * $vdd}]
    }
    set trim_fixed 0.0
    foreach {capacitance level} $trim_nodes {
        set trim_fixed [expr {$trim_fixed + $capacitance * max($level - $floor, 0.0) * $vdd}]
    }

    # The winning latch node recovers from its dip, which ends a quarter of
    # the supply above the latch nodes' mean at the decision; from the start
    # of its fall to the decision the winning side's pMOS already feeds the
    # half of the tail current that its nMOS still carries
    set dip [expr {max($vdd - [dict get $regeneration level] - $vdd / 4, 0.0)}]
    set latching [expr {[dict get $regeneration fall] + [dict get $regeneration grow]}]
    set core [expr {$core + [dict get $caps x_p] * $dip * $vdd \
        + [dict get $phase current] / 2 * $latching * 1e-9 * $vdd * 1e15}]

    # The cut's NOR: go falls in every decision and rises in every reset;
    # its middle node follows go down in every other decision
    if {[dict get $variant tail] eq "cut"} {
        set vth_gate [threshold $context $corner [size $sizing gp_n]]
        set core [expr {$core + [dict get $caps go] * $square \
            + [dict get $caps gm] * ($vdd - $vth_gate) * $vdd / 2}]
    }

    # Output stage: the losing side's inner nodes and one output a cycle.
    # Both inverters on the latch nodes conduct while the latch nodes dip,
    # each on a triangle that peaks with its pMOS at the winning node's dip
    # and lasts twice the latching time.
    set latch [expr {([dict get $caps s_p] + [dict get $caps outp] + $output_load_ff) * $square}]
    set bottom [expr {[dict get $regeneration level] + $vdd / 4}]
    set peak [current $context $corner [size $sizing s1p_p] [expr {$vdd - $bottom}] $vdd]
    set latch [expr {$latch + 2 * $peak * $latching * 1e-9 * $vdd * 1e15}]
    switch -- [dict get $variant output] {
        nand {
            set latch [expr {$latch + ([dict get $caps sb_p] + [dict get $caps m_p]) * $square}]
        }
        nikolic - pulldown {
            # A ratioed stage fights its keeper until the other output has risen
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
        nor {
            # The series node of the output that falls follows it down to
            # a pMOS threshold and is charged again in the reset
            set vth_series [threshold $context $corner [size $sizing nfp_p]]
            set latch [expr {$latch + [dict get $caps nm_p] * ($vdd - $vth_series) * $vdd}]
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
    set leak [expr {[dict get $leakage buffer] + [dict get $leakage core] + [dict get $leakage latch] \
        + [dict get $leakage trim]}]

    # Trim charge at each code; the bit buffers hold still at a fixed code
    set by_code {}
    foreach name $names {
        set number [code_number $sizing $name]
        set trim [expr {$trim_fixed + [trim_charge $context $corner $sizing $caps $vcm $number $tail_swing $floor] * $vdd}]
        set total [expr {$clock + $buffer + $core + $trim + $latch + $leak}]
        dict set by_code $name [dict create clock_fj $clock buffer_fj $buffer core_fj $core trim_fj $trim \
            latch_fj $latch leakage_fj $leak buffer_leakage_fj [dict get $leakage buffer] \
            core_leakage_fj [dict get $leakage core] latch_leakage_fj [dict get $leakage latch] \
            trim_leakage_fj [dict get $leakage trim] total_fj $total \
            core_with_trim_fj [expr {$core + $trim}] cut_floor_v $floor]
    }
    return [worst $by_code total_fj]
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
#  cut          a cut tail must leave the losing latch node, with what the
#               reset switches leak onto it until the evaluation ends, below
#               half its inverter's trip level, or s could fall back and go
#               turn the tail on again
#  reset_cut    that edge plus five time constants of go's pull-up within
#               four fifths of the reset phase; go only sets the conductance
#               of the tail, which both sides share, so it needs to settle
#               within 1 % rather than 0.1 mV
# The NOR latch has no ratioed stage, so the keeper rule does not bind it.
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
        set load [dict get $caps $net]
        set tie 0.0
        if {$rule eq "reset_integration"} {
            lassign [held_side $context $corner $sizing $caps] held largest tk
            set load [expr {$load + $held}]
            if {$tk ne ""} {
                set tie [settling $context $corner [size $sizing $tk] $largest]
            }
        }
        set tau [expr {[settling $context $corner [size $sizing $device] $load] + $tie}]
        dict set rules $rule [expr {($edge + 10 * $tau) / ($phase * 4 / 5)}]
    }
    set cut [expr {[dict get $variant tail] eq "cut"}]
    if {$cut} {
        set tau [settling $context $corner [series_size [size $sizing gp_p] [size $sizing gp_n]] [dict get $caps go]]
        dict set rules reset_cut [expr {($edge + 5 * $tau) / ($phase * 4 / 5)}]
    }

    set worst_threshold 0.0
    set worst_cut 0.0
    set worst_keeper 0.0
    foreach corner {ss_cold ff_hot} {
        set vdd [corner $context $corner vdd]
        set vthp [threshold $context $corner [size $sizing xp_p]]
        set level [trip_level $context $corner [size $sizing s1n_p] [size $sizing s1p_p]]
        set worst_threshold [expr {max($worst_threshold, $level / ($vdd - $vthp))}]
        if {$cut} {
            set left [cut_level $context $corner $sizing $allowance]
            set worst_cut [expr {max($worst_cut, $left / ($level / 2))}]
        }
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
    if {$cut} {
        dict set rules cut $worst_cut
    }
    return $rules
}

# Level in V of the losing latch node at the end of the evaluation in a
# cut tail: where its fall below half the supply stands when go falls, and
# then the off current of the reset switches and of its latch pMOS spread
# over the low nodes of the core for the rest of the evaluation
proc ilmat::model::cut_level {context corner sizing allowance} {
    variable output_load_ff
    variable period_ns
    set vdd [corner $context $corner vdd]
    set caps [net_caps $context $corner $sizing $allowance]
    foreach net {outp outn} {
        dict set caps $net [expr {[dict get $caps $net] + $output_load_ff}]
    }
    set phase [integration $context $corner $sizing $caps 0.65]
    set regeneration [regeneration $context $corner $sizing $caps $phase]
    set stage [inverter_stage $context $corner $sizing $caps [dict get $phase current]]
    set after [expr {[dict get $stage t_s] + [cut_delay $context $corner $sizing $caps [dict get $stage s_rate]]}]
    set level [expr {max($vdd / 2 + [dict get $stage x_rate] * $after, 0.0)}]

    set rest [expr {$period_ns / 2 - [buffer_delay $context $corner $sizing $caps] - [dict get $phase time] \
        - [dict get $regeneration time] - $after}]
    set leak 0.0
    foreach {name count} {rx_p 1 xp_p 1 rd_p 2} {
        if {[dict exists $sizing devices $name]} {
            set leak [expr {$leak + $count * [leakage $context $corner [size $sizing $name]]}]
        }
    }
    set low [expr {2 * [dict get $caps di_p] + [dict get $caps x_p] + [dict get $caps tail]}]
    foreach member [trim_members $sizing] {
        set low [expr {$low + [dict get $caps [lindex $member 0]]}]
    }
    return [expr {$level + $leak * max($rest, 0.0) * 1e-9 / ($low * 1e-15)}]
}
