# Sizing step: variant and sizes of the comparator from the tables

namespace eval ilmat::size {
    # Targets on the schematic with the wiring allowance. The decision time
    # is the plan's 2.5 ns after extraction less the 4 % that resistance
    # added on the first core; the energy keeps 15 % of the 150 fJ row for
    # the model's error and the layout; the noise targets are the plan's,
    # each taken at 0.75 V, where the integration is shortest.
    variable targets {
        time_ns 2.4
        energy_fj 130.0
        noise_mv {tt 0.5 ss_cold 0.5 ff_hot 0.7}
    }

    # Standard error of a probit noise figure, by which every noise margin
    # is reduced
    variable noise_scatter 0.10

    # Latest decision that still leaves the output stage settled before the
    # benches read it, 4.8 ns into the 5 ns evaluation phase; a point slower
    # than this does not work at all, so it is a design rule, and a design
    # rule's excess weighs this many times a row's
    variable evaluation_ns 4.0
    variable rule_weight 10.0
    variable noise_vcm 0.75

    # Energy budget by part at ff_hot, fJ, summing to the energy target:
    # the output stage carries its 10 fF load (15.9 fJ at 1.26 V) and its
    # inner nodes, the core what is left once the others are counted
    variable budget {
        clock_buffer 22.0
        core 56.0
        trim 12.0
        output 25.0
        leakage 15.0
    }

    # Wiring allowance in fF on every net that the layout draws, a base and
    # a share for each device terminal on the net, from the extraction of
    # the interleaved layout (di 16.7 fF on 43 terminals, tail 22.6 on 64,
    # x 5.7 on 7, s 3.7 on 3). The clock net is longer than the rest, since
    # it runs up the axis from the tail to the reset switches; a trim
    # device's source joins it to its switch straight below (4.3 fF on 17
    # terminals, 1.0 on 3).
    variable allowance {clki {4.0 0.3} ws* {0.5 0.22} * {2.5 0.3}}

    # Coordinate passes of each search, and its fixed seed
    variable passes 5
    variable seeds {11}

    # Sizes to choose from, in um. The integration and regeneration tables
    # hold the pair, tail and latch at L 0.35 um; only the pMOS devices
    # outside the latch may grow longer to leak less.
    variable widths {0.42 0.6 0.84 1 1.26 1.5 2 3 4}
    variable lengths {0.35 0.5 0.75}
    variable special {
        in   {w {2 3 4 5 6 7 8} l {0.35}}
        tail {w {1 1.5 2 3 4 6 8} l {0.35}}
        tc   {w {1 1.5 2 3 4 6 8} l {0.35}}
        xn   {w {0.42 0.6 0.84 1 1.26 1.5 2 3 4} l {0.35}}
        xp   {w {0.42 0.6 0.84 1 1.26 1.5 2} l {0.35}}
    }
    variable widest_finger 4.0
    variable kit sky130A

    # Largest shift of the trip point with the last decision, in mV
    variable memory_limit_mv 0.2

    # Trim that the search loads every point with. The step then compares
    # the kinds on the chosen point and sizes the chosen one's DAC.
    variable trim_kind width
    variable bits 6

    # Variants searched, with the reason for every choice left out
    variable searched {
        output {nor nand pulldown}
        integration_reset {reset}
        helper {none}
        tail {clocked cut}
    }
    variable left_out {
        {output nikolic} {its candidates kept up to 4.8 mV of memory in the sizing run of 2026-12-22, twenty times the limit, because a pMOS whose drain is the output loads each latch node}
        {integration_reset equaliser} {its candidates moved their trip point by 0.21 to 0.31 mV at ss_cold in the sizing run of 2026-12-22, over the 0.2 mV limit, and saved no energy at equal noise}
        {helper feedback} {it gained no time and cost 64 fJ more than the same stage without it in the sizing run of 2026-12-22}
    }

    # Trim designs by the core sizes that set them
    variable trim_cache {}

    # Factors by which the search scales the model's decision time and
    # energy, measured on the schematic in the step's first round
    variable correction {time_ns 1.0 energy_fj 1.0}
}

# Device type of a device or of its group
proc ilmat::size::type {name} {
    set pmos {ck1_p ck2_p pi_p pg_p bi_p bo_p xp rx rd eq s1p s2p gip gfp pu kp nsp nfp gp}
    if {[group $name] in $pmos} {
        return sky130_fd_pr__pfet_01v8_lvt
    }
    return sky130_fd_pr__nfet_01v8_lvt
}

# The twin devices of the two sides are sized as one group, and the
# power-down gate as the clock device in series with it
proc ilmat::size::group {name} {
    if {$name eq "pg_n"} {
        return ck1_n
    }
    if {[regexp {^(.*)_[pn]$} $name -> base] && $base ni {ck1 ck2 pi pg bi bo}} {
        return $base
    }
    return $name
}

# Width and length choices of a group
proc ilmat::size::choices {group} {
    variable special
    variable widths
    variable lengths
    if {[dict exists $special $group]} {
        return [dict get $special $group]
    }
    if {[dict exists $ilmat::trim::fixed $group]} {
        lassign [dict get $ilmat::trim::fixed $group] type w l
        return [dict create w [list $w] l [list $l]]
    }
    if {[string match *pfet* [type $group]]} {
        return [dict create w $widths l $lengths]
    }
    return [dict create w $widths l {0.35}]
}

# Fingers of a width: as few as keep each finger within the widest
proc ilmat::size::fingers {w} {
    variable widest_finger
    set nf [expr {int(ceil($w / $widest_finger - 1e-9))}]
    while {abs($w / $nf * 100 - round($w / $nf * 100)) > 1e-6} {
        incr nf
    }
    return $nf
}

# Sizing dict of one variant at one point, {group {w l}}
proc ilmat::size::sizing {variant point} {
    variable kit
    set devices {}
    dict for {part rows} [ilmat::topology::comparator_devices $variant] {
        foreach row $rows {
            set name [lindex $row 0]
            lassign [dict get $point [group $name]] w l
            dict set devices $name [dict create type [type $name] w $w l $l nf [fingers $w]]
        }
    }
    return [dict create file "ilmat size" design comparator kit $kit vdd 1.2 \
        variant [ilmat::topology::variant comparator $variant] devices $devices]
}

# Groups of one variant in the order that the search visits them
proc ilmat::size::groups {variant} {
    set groups {}
    dict for {part rows} [ilmat::topology::comparator_devices $variant] {
        foreach row $rows {
            set group [group [lindex $row 0]]
            if {$group ni $groups} {
                lappend groups $group
            }
        }
    }
    return $groups
}

# Groups whose sizes set the trim's unit: the core and its clock
proc ilmat::size::core_groups {} {
    return {in tail tc xn xp rx rd eq}
}

# Sizing of one point with its model-sized trim, the trim kept for every
# point of the same core
proc ilmat::size::trimmed_point {context variant point} {
    variable trim_cache
    variable allowance
    variable bits
    variable trim_kind
    set sizing [sizing $variant $point]
    set key [list [dict get $context tables] [dict get $variant integration_reset] [dict get $variant tail]]
    foreach group [core_groups] {
        if {[dict exists $point $group]} {
            lappend key $group [dict get $point $group]
        }
    }
    if {![dict exists $trim_cache $key]} {
        dict set trim_cache $key [ilmat::trim::design $context $sizing $allowance $trim_kind $bits]
    }
    return [ilmat::trim::with_trim $sizing [dict get $trim_cache $key]]
}

# Predicted decision time at ss_cold at both ends of the common mode and
# both trim extremes, and energy at ff_hot at both ends at the costliest code
proc ilmat::size::predict_sizing {context sizing} {
    variable allowance
    set figures {}
    foreach vcm {0.65 0.75} {
        foreach code {low high} {
            dict set figures decision $vcm $code [ilmat::model::decision $context ss_cold $sizing $allowance $vcm $code]
        }
        dict set figures energy $vcm [ilmat::model::energy $context ff_hot $sizing $allowance $vcm worst]
    }
    return $figures
}

# Predicted figures of a trimmed sizing: the worst decision time and energy,
# the noise at every corner at the top of the common mode, the untrimmed
# offset and the design rules
proc ilmat::size::predict_trimmed {context sizing} {
    variable allowance
    variable noise_vcm
    set figures [predict_sizing $context $sizing]
    set time 0.0
    set energy 0.0
    foreach vcm {0.65 0.75} {
        foreach code {low high} {
            set time [expr {max($time, [dict get $figures decision $vcm $code time_ns])}]
        }
        set energy [expr {max($energy, [dict get $figures energy $vcm total_fj])}]
    }
    foreach corner {tt ss_cold ff_hot} {
        dict set figures noise $corner [ilmat::model::noise $context $corner $sizing $allowance $noise_vcm]
    }
    dict set figures offset [ilmat::model::offset $context $sizing $allowance 0.7]
    dict set figures rules [ilmat::model::rules $context $sizing $allowance]
    variable correction
    variable evaluation_ns
    dict set figures rules evaluation [expr {$time * [dict get $correction time_ns] / $evaluation_ns}]
    dict set figures model_time_ns $time
    dict set figures model_energy_fj $energy
    dict set figures time_ns [expr {$time * [dict get $correction time_ns]}]
    dict set figures energy_fj [expr {$energy * [dict get $correction energy_fj]}]
    return $figures
}

proc ilmat::size::predict {context variant point} {
    return [predict_trimmed $context [trimmed_point $context $variant $point]]
}

# Relative margin of each row against its target; a noise margin is
# reduced by the scatter of its measurement. FIGURES needs time_ns,
# energy_fj and noise {corner {sigma_mv ...}}.
proc ilmat::size::margins {figures} {
    variable targets
    variable noise_scatter
    foreach key {time_ns energy_fj} {
        set value [dict get $figures $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "no $key figure to judge ('$value')"
        }
    }
    set margins [dict create \
        time [expr {1.0 - [dict get $figures time_ns] / [dict get $targets time_ns]}] \
        energy [expr {1.0 - [dict get $figures energy_fj] / [dict get $targets energy_fj]}]]
    dict for {corner target} [dict get $targets noise_mv] {
        if {![dict exists $figures noise $corner sigma_mv]} {
            error "no noise figure at $corner to judge"
        }
        set sigma [dict get $figures noise $corner sigma_mv]
        dict set margins noise_$corner [expr {1.0 - $sigma / $target - $noise_scatter}]
    }
    return $margins
}

# Score of a point: {excess least limiting}. The excess sums every row's
# relative excess over its target and every design rule's over its bound,
# weighted, since a broken rule is a failure rather than a miss;
# the least margin is that of the row nearest its target, which is the
# limiting row.
proc ilmat::size::score {figures} {
    set margins [margins $figures]
    set excess 0.0
    set least Inf
    set limiting ""
    dict for {row margin} $margins {
        set excess [expr {$excess + max(0.0, -$margin)}]
        if {$margin < $least} {
            set least $margin
            set limiting $row
        }
    }
    variable rule_weight
    if {[dict exists $figures rules]} {
        dict for {rule ratio} [dict get $figures rules] {
            if {$ratio > 1.0} {
                set excess [expr {$excess + $rule_weight * ($ratio - 1.0)}]
                if {$least >= 0} {
                    set limiting $rule
                }
            }
        }
    }
    return [list $excess $least $limiting]
}

# Cost that the search lowers: the total excess while there is any, and
# then the least margin with its sign turned
proc ilmat::size::cost {figures} {
    lassign [score $figures] excess least
    return [expr {$excess > 0 ? $excess : -$least}]
}

# Whether score FIRST ranks before SECOND: a point that meets every target
# before one that does not, then the larger least margin, or the smaller
# total excess where neither meets them
proc ilmat::size::better {first second} {
    lassign $first first_excess first_least
    lassign $second second_excess second_least
    set first_meets [expr {$first_excess <= 0}]
    set second_meets [expr {$second_excess <= 0}]
    if {$first_meets != $second_meets} {
        return $first_meets
    }
    if {$first_meets} {
        return [expr {$first_least > $second_least + 1e-9}]
    }
    return [expr {$first_excess < $second_excess - 1e-9}]
}

# A point outside a table's range has no prediction
proc ilmat::size::evaluate {context variant point} {
    if {[catch {predict $context $variant $point} figures options]} {
        if {[string match "*outside the table's*" $figures]} {
            return ""
        }
        return -options $options $figures
    }
    return $figures
}

# Coordinate search of one variant from one start:
# each group in turn takes the width and length of least cost, until a
# whole pass changes nothing or the passes run out
proc ilmat::size::descend {context variant from} {
    variable passes
    set point $from
    set best [evaluate $context $variant $point]
    if {$best eq ""} {
        return ""
    }
    set best_cost [cost $best]
    set evaluated 1
    for {set pass 0} {$pass < $passes} {incr pass} {
        set moved 0
        foreach group [groups $variant] {
            set options [choices $group]
            foreach w [dict get $options w] {
                foreach l [dict get $options l] {
                    if {[dict get $point $group] eq [list $w $l]} {
                        continue
                    }
                    set trial [dict replace $point $group [list $w $l]]
                    set figures [evaluate $context $variant $trial]
                    incr evaluated
                    if {$figures eq ""} {
                        continue
                    }
                    set trial_cost [cost $figures]
                    if {$trial_cost < $best_cost - 1e-6} {
                        set point $trial
                        set best $figures
                        set best_cost $trial_cost
                        set moved 1
                    }
                }
            }
        }
        if {!$moved} {
            break
        }
    }
    return [dict create point $point figures $best cost $best_cost evaluated $evaluated]
}

# Starting points: every group at its second smallest and at its middle
# width, a few drawn with fixed seeds, and any points passed in
proc ilmat::size::starts {variant {extra {}}} {
    variable seeds
    set starts $extra
    foreach where {1 middle} {
        set point {}
        foreach group [groups $variant] {
            set ws [dict get [choices $group] w]
            set index [expr {$where eq "middle" ? [llength $ws] / 2 : min($where, [llength $ws] - 1)}]
            dict set point $group [list [lindex $ws $index] [lindex [dict get [choices $group] l] 0]]
        }
        lappend starts $point
    }
    foreach seed $seeds {
        expr {srand($seed)}
        set point {}
        foreach group [groups $variant] {
            set options [choices $group]
            set ws [dict get $options w]
            set ls [dict get $options l]
            dict set point $group [list [lindex $ws [expr {int(rand() * [llength $ws])}]] \
                [lindex $ls [expr {int(rand() * [llength $ls])}]]]
        }
        lappend starts $point
    }
    return $starts
}

# Least-cost point of one variant over every start
proc ilmat::size::search {context variant starts} {
    set best ""
    set evaluated 0
    foreach start $starts {
        set found [descend $context $variant $start]
        if {$found eq ""} {
            continue
        }
        incr evaluated [dict get $found evaluated]
        if {$best eq "" || [dict get $found cost] < [dict get $best cost]} {
            set best $found
        }
    }
    if {$best eq ""} {
        error "no start of variant [join $variant] lies inside the tables"
    }
    dict set best evaluated $evaluated
    return $best
}

# Every variant that the step searches
proc ilmat::size::variants {} {
    variable searched
    set all {{}}
    dict for {key values} $searched {
        set grown {}
        foreach partial $all {
            foreach value $values {
                lappend grown [concat $partial [list $key $value]]
            }
        }
        set all $grown
    }
    return [lmap variant $all {ilmat::topology::variant comparator $variant}]
}
