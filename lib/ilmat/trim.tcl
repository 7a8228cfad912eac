# Trim DAC: kinds, sensitivity and sizing

namespace eval ilmat::trim {
    variable kinds {capacitance width reference}
    variable corners {tt ss_cold ff_hot}
    # Range in untrimmed offset sigmas at the corner where it is smallest
    variable range_sigmas 4.5
    # Worst code shifts within this factor of the best kind's count as equal
    variable shift_band 1.25
    # Decisions that the start-up search may take after its flush cycle
    variable budget 16
    # The integration nodes fall by about this much before the latch takes over
    variable swing_v 0.6
    # Auxiliary pair of the reference kind and the common mode of its trim
    # voltage, a fixed share of the supply that equals 0.70 V at 1.2 V
    variable reference_w 1.0
    # Share of (dW/W)(I/gm) by which a switched width unit moves the trip
    # point: its switch and the shared tail take part of its overdrive. Fitted
    # once to the width kind's schematic runs in the trim comparison of the
    # 2026-12-22 sizing run, which found 0.40 to 0.44 over the corners.
    variable width_share 0.42
    variable reference_share [expr {0.7 / 1.2}]
    variable supply_ends {1.14 1.26}
    # Bit buffers and power-down devices, which switch only when the code
    # or pd changes, so their pMOS are long to leak less
    variable fixed {
        pi_n {sky130_fd_pr__nfet_01v8_lvt 0.42 0.35}
        pi_p {sky130_fd_pr__pfet_01v8_lvt 0.42 1}
        pg_p {sky130_fd_pr__pfet_01v8_lvt 0.42 1}
        bi_n {sky130_fd_pr__nfet_01v8_lvt 0.42 0.35}
        bi_p {sky130_fd_pr__pfet_01v8_lvt 0.42 1}
        bo_n {sky130_fd_pr__nfet_01v8_lvt 0.42 0.35}
        bo_p {sky130_fd_pr__pfet_01v8_lvt 0.42 1}
    }
}

# Sizing with the fixed trim and power-down devices and a trim line
proc ilmat::trim::with_trim {sizing trim} {
    variable fixed
    if {![dict exists $sizing devices pg_n]} {
        dict set sizing devices pg_n [dict get $sizing devices ck1_n]
    }
    dict for {name item} $fixed {
        lassign $item type w l
        if {![dict exists $sizing devices $name] && ([dict size $trim] || ![string match b* $name])} {
            dict set sizing devices $name [dict create type $type w $w l $l nf 1]
        }
    }
    # Drop the old trim devices, and the bit buffers of a sizing with no trim
    foreach name [dict keys [dict get $sizing devices]] {
        if {[regexp {^t[vwsk][ab]?\d+_[pn]$} $name] || (![dict size $trim] && [regexp {^b[io]_[np]$} $name])} {
            dict unset sizing devices $name
        }
    }
    dict set sizing trim $trim
    dict for {name size} [ilmat::sizing::varactors $trim] {
        dict set sizing devices $name $size
    }
    return $sizing
}

# Trip-point shift in mV for 1 fF more on one integration node: the node
# must fall by the drop before the latch takes over, and the charge
# difference is referred to the input by the integration gain
proc ilmat::trim::per_ff {context corner sizing allowance vcm} {
    set caps [ilmat::model::net_caps $context $corner $sizing $allowance]
    set phase [ilmat::model::integration $context $corner $sizing $caps $vcm]
    return [expr {[dict get $phase drop] / [dict get $caps di_p] / [dict get $phase gain] * 1e3}]
}

# Varactor capacitance in fF per um switched between off and on while the
# integration node falls
proc ilmat::trim::varactor_step {context corner} {
    variable swing_v
    set vdd [ilmat::model::corner $context $corner vdd]
    set bottom [expr {$vdd - $swing_v}]
    set on [ilmat::model::varactor_cap $context $corner 1.0 on $vdd $bottom]
    set off [ilmat::model::varactor_cap $context $corner 1.0 off $vdd $bottom]
    return [expr {$on - $off}]
}

# Bias of the input pair during integration: its source and gm/ID
proc ilmat::trim::pair_bias {context corner sizing allowance vcm} {
    set caps [ilmat::model::net_caps $context $corner $sizing $allowance]
    set phase [ilmat::model::integration $context $corner $sizing $caps $vcm]
    set vdd [ilmat::model::corner $context $corner vdd]
    set pair [ilmat::model::size $sizing in_p]
    set source [dict get $phase source]
    set vgs [expr {$vcm - $source}]
    set gm_id [ilmat::model::device_value $context $corner $pair gm_id_per_v $vgs [expr {$vdd / 2}]]
    set id [ilmat::model::device_value $context $corner $pair id_ua_per_um $vgs [expr {$vdd / 2}]]
    return [dict create source $source vgs $vgs gm_id $gm_id id $id]
}

# Predicted LSB in mV of one kind for a unit (um of varactor or width, or
# mV of trim voltage) at one corner and common mode. Every kind is driven
# in opposite senses on the two sides, so one step moves twice the unit.
# VDD moves the reference kind's trim voltage to another supply; the pair's
# bias stays that of the corner's own tables.
proc ilmat::trim::lsb_per_unit {context corner sizing allowance vcm kind {vdd ""}} {
    variable reference_w
    variable reference_share
    set pair [ilmat::model::size $sizing in_p]
    switch -- $kind {
        capacitance {
            return [expr {2 * [per_ff $context $corner $sizing $allowance $vcm] \
                * [varactor_step $context $corner]}]
        }
        width {
            variable width_share
            set bias [pair_bias $context $corner $sizing $allowance $vcm]
            return [expr {2.0 * $width_share / [dict get $pair w] / [dict get $bias gm_id] * 1e3}]
        }
        reference {
            set bias [pair_bias $context $corner $sizing $allowance $vcm]
            if {$vdd eq ""} {
                set vdd [ilmat::model::corner $context $corner vdd]
            }
            set vdd_half [expr {$vdd / 2}]
            set aux [dict create type [dict get $pair type] w $reference_w l [dict get $pair l] nf 1]
            set vgs [expr {$reference_share * $vdd - [dict get $bias source]}]
            set gm_aux [expr {[ilmat::model::device_value $context $corner $aux gm_id_per_v $vgs $vdd_half] \
                * [ilmat::model::device_value $context $corner $aux id_ua_per_um $vgs $vdd_half] * $reference_w}]
            set gm_pair [expr {[dict get $bias gm_id] * [dict get $bias id] * [dict get $pair w]}]
            # A trim voltage split evenly between the two gates
            return [expr {$gm_aux / $gm_pair}]
        }
    }
    error "trim kind '$kind' is not one of capacitance, width, reference"
}

# Predicted LSB of the reference kind at both ends of the supply at each
# corner, {corner {vdd lsb ...}}
proc ilmat::trim::supply_lsb {context sizing allowance unit} {
    variable corners
    variable supply_ends
    set table {}
    foreach corner $corners {
        foreach vdd $supply_ends {
            dict set table $corner $vdd [expr {$unit * [lsb_per_unit $context $corner $sizing $allowance 0.7 reference $vdd]}]
        }
    }
    return $table
}

# Untrimmed offset sigma in mV at one corner
proc ilmat::trim::sigma {context corner sizing allowance} {
    return [dict get [ilmat::model::offset $context $sizing $allowance 0.7 $corner] sigma_mv]
}

# Unit of one kind for BITS in the comparison of kinds, where the whole
# code spans the range: the range is the set number of sigmas where it is
# smallest, and the LSB there is the range over 2^(bits-1). The chosen
# kind's own unit comes from the search model's window instead. Widths go
# on the 10 nm grid, trim voltages on a 0.1 mV step.
proc ilmat::trim::unit {context sizing allowance kind bits {factors {}}} {
    variable corners
    variable range_sigmas
    set binding ""
    foreach corner $corners {
        set per_unit [lsb_per_unit $context $corner $sizing $allowance 0.7 $kind]
        if {[dict exists $factors $corner]} {
            set per_unit [expr {$per_unit * [dict get $factors $corner]}]
        }
        set sigma [sigma $context $corner $sizing $allowance]
        set ratio [expr {$per_unit / $sigma}]
        if {$binding eq "" || $ratio < $least} {
            set binding $corner
            set least $ratio
            set unit [expr {$range_sigmas * $sigma / (1 << ($bits - 1)) / $per_unit}]
        }
    }
    set grid [expr {$kind eq "reference" ? 0.1 : 0.01}]
    set unit [expr {max($grid, round($unit / $grid) * $grid)}]
    return [dict create unit [format %.4g $unit] binding $binding]
}

# Trim of one kind sized on the model: its devices load the nodes whose
# sensitivity sets the unit, so the unit is found by a few fixed passes.
# FACTORS scale the model's LSB at each corner to what simulation found.
proc ilmat::trim::design {context sizing allowance kind bits {factors {}} {passes 2}} {
    set trim [dict create kind $kind bits $bits unit 0.08 l 0.35]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set loaded [with_trim $sizing $trim]
        dict set trim unit [dict get [unit $context $loaded $allowance $kind $bits $factors] unit]
    }
    return $trim
}

# Predicted LSB of a trimmed sizing at every corner and common mode
proc ilmat::trim::predicted_lsb {context sizing allowance kind unit} {
    variable corners
    set table {}
    foreach corner $corners {
        foreach vcm {0.65 0.7 0.75} {
            dict set table $corner $vcm [expr {$unit * [lsb_per_unit $context $corner $sizing $allowance $vcm $kind]}]
        }
    }
    return $table
}

# Design targets that a kind's decision time and energy are scored
# against, read when the kind is chosen
proc ilmat::trim::targets {} {
    if {![info exists ::ilmat::size::targets]} {
        error "trim: no design targets in ilmat::size::targets to score the kinds against"
    }
    set targets $::ilmat::size::targets
    if {[catch {dict size $targets}]} {
        error "trim: the design targets '$targets' are not a dict"
    }
    foreach key {time_ns energy_fj} {
        if {![dict exists $targets $key]} {
            error "trim: the design targets name no $key"
        }
        set value [dict get $targets $key]
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "trim: the design target $key '$value' is not a positive number"
        }
    }
    return $targets
}

# Score of a kind: its decision time or its energy, whichever lies further
# up its target
proc ilmat::trim::score {time energy targets} {
    return [expr {max($time / [dict get $targets time_ns], $energy / [dict get $targets energy_fj])}]
}

proc ilmat::trim::ranks_before {first second} {
    return [ilmat::ranks_before $first $second]
}

# The chosen kind among scored kinds, {kind {fails shift time_ns spread
# energy_fj} ...}. A kind that could not be sized or simulated ranks last;
# then one whose worst code shift lies beyond the band above the best
# kind's; then the smaller score against the targets; then the smaller
# code shift and the smaller LSB spread. Code shifts within the band count
# as equal, because every kind moves with the input pair's bias and small
# differences between them follow the sizing rather than the kind.
proc ilmat::trim::choose {scored {targets ""}} {
    variable shift_band
    if {$targets eq ""} {
        set targets [targets]
    }
    set least Inf
    dict for {kind entry} $scored {
        if {[llength $entry] != 5} {
            error "trim: the score of the $kind kind is not {fails shift time spread energy}: $entry"
        }
        lassign $entry fails shift
        if {!$fails} {
            set least [expr {min($least, $shift)}]
        }
    }
    set best ""
    dict for {kind entry} $scored {
        lassign $entry fails shift time spread energy
        set score [expr {$fails ? Inf : [score $time $energy $targets]}]
        set key [list $fails [expr {$shift > $shift_band * $least}] $score $shift $spread]
        if {$best eq "" || [ranks_before $key $best_key]} {
            set best $kind
            set best_key $key
        }
    }
    if {$best eq ""} {
        error "trim: no kind was scored"
    }
    return $best
}
