# Sizing step: variant and sizes of the comparator from the tables

namespace eval ilmat::size {
    # Design targets on the schematic with the wiring allowance
    variable targets {time_ns 2.3 energy_fj 120.0 noise_mv 0.5}

    # Wiring allowance in fF on every net that the layout draws, the clock
    # net longer than the rest since it reaches the tail and every reset switch
    variable allowance {clki 3.0 * 1.5}

    # Bounds {decision time in ns, noise at tt in mV} under which the front is
    # searched, loosest first; the noise bounds step up from the target so
    # that the front shows what each tenth of a millivolt costs
    variable bounds {
        {3.2 0.7} {2.8 0.7} {2.3 0.7}
        {3.2 0.65} {2.8 0.65} {2.3 0.65}
        {3.2 0.6} {2.8 0.6} {2.3 0.6}
        {3.2 0.5} {2.8 0.5} {2.3 0.5}
    }

    # Coordinate passes of each search, and the energy that a whole missed
    # bound or rule costs in the search
    variable passes 6
    variable seeds {11}
    variable wall_fj 1e5

    # Sizes to choose from, in um. The integration and regeneration tables
    # hold the pair, tail and latch at L 0.35 um; only the pMOS devices
    # outside the latch may grow longer to leak less.
    variable widths {0.42 0.6 0.84 1 1.26 1.5 2 3 4}
    variable lengths {0.35 0.5 0.75}
    variable special {
        in   {w {2 3 4 5 6 7 8} l {0.35}}
        tail {w {1 1.5 2 3 4 6 8} l {0.35}}
        xn   {w {0.42 0.6 0.84 1 1.26 1.5 2 3 4} l {0.35}}
        xp   {w {0.42 0.6 0.84 1 1.26 1.5 2} l {0.35}}
    }
    variable widest_finger 4.0
    variable kit sky130A

    # Largest shift of the trip point with the last decision, in mV
    variable memory_limit_mv 0.2

    # Trim that the search loads every point with. The step then compares
    # the kinds on the chosen point and chooses the bits from the search
    # model; the width kind won that comparison in the last run.
    variable trim_kind width
    variable bits 6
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

# Predicted decision time and energy of a sizing at both ends of the common mode
proc ilmat::size::predict_sizing {context sizing} {
    variable allowance
    set figures {}
    foreach vcm {0.65 0.75} {
        dict set figures decision $vcm [ilmat::model::decision $context ss_cold $sizing $allowance $vcm]
        dict set figures energy $vcm [ilmat::model::energy $context ff_hot $sizing $allowance $vcm]
    }
    return $figures
}

# Predicted figures of one point: worst decision time at ss_cold and worst
# energy at ff_hot over both ends of the common mode, noise at tt and ff_hot
proc ilmat::size::predict {context variant point} {
    variable allowance
    variable bits
    variable trim_kind
    set sizing [sizing $variant $point]
    set sizing [ilmat::trim::with_trim $sizing [ilmat::trim::design $context $sizing $allowance $trim_kind $bits]]
    set figures [predict_sizing $context $sizing]
    foreach corner {tt ff_hot} {
        dict set figures noise $corner [ilmat::model::noise $context $corner $sizing $allowance 0.75]
    }
    dict set figures offset [ilmat::model::offset $context $sizing $allowance 0.7]
    dict set figures rules [ilmat::model::rules $context $sizing $allowance]
    set time [expr {max([dict get $figures decision 0.65 time_ns], [dict get $figures decision 0.75 time_ns])}]
    set energy [expr {max([dict get $figures energy 0.65 total_fj], [dict get $figures energy 0.75 total_fj])}]
    dict set figures time_ns $time
    dict set figures energy_fj $energy
    dict set figures noise_mv [dict get $figures noise tt sigma_mv]
    return $figures
}

# Cost of a prediction under a bound {time noise}: the energy, with every
# fraction by which the time, the noise or a design rule exceeds its bound
# charged so heavily that the search first removes the excess
proc ilmat::size::cost {figures bound} {
    variable wall_fj
    lassign $bound time noise
    set excess [expr {max(0.0, [dict get $figures time_ns] / $time - 1) \
        + max(0.0, [dict get $figures noise_mv] / $noise - 1)}]
    dict for {rule ratio} [dict get $figures rules] {
        set excess [expr {$excess + max(0.0, $ratio - 1)}]
    }
    set cost [expr {[dict get $figures energy_fj] + $wall_fj * $excess}]
    return [list $cost $excess]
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

# Coordinate search of one variant under one time bound from one start:
# each group in turn takes the width and length of least cost, until a
# whole pass changes nothing or the passes run out
proc ilmat::size::descend {context variant bound from} {
    variable passes
    set point $from
    set best [evaluate $context $variant $point]
    if {$best eq ""} {
        return ""
    }
    lassign [cost $best $bound] best_cost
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
                    lassign [cost $figures $bound] trial_cost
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

# Least-cost point of one variant under one time bound over every start
proc ilmat::size::search {context variant bound starts} {
    set best ""
    set evaluated 0
    foreach start $starts {
        set found [descend $context $variant $bound $start]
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

# Every variant of the design
proc ilmat::size::variants {} {
    set choices [dict get $ilmat::topology::choices comparator]
    set all {}
    foreach output [dict get $choices output] {
        foreach reset [dict get $choices integration_reset] {
            foreach helper [dict get $choices helper] {
                lappend all [list output $output integration_reset $reset helper $helper]
            }
        }
    }
    return $all
}
