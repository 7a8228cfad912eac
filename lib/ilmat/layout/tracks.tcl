# Channel items and their order

# Gather the pins of a channel as net part, x and side, and the places
# each part must reach, its columns included
proc rows::channel_ends {channel} {
    variable pins
    set xs_of {}
    set ends {}
    foreach pin $pins {
        if {[dict get $pin channel] != $channel} {
            continue
        }
        set part [pin_part $pin]
        dict lappend xs_of $part [dict get $pin x]
        lappend ends [list $part [dict get $pin x] [expr {[dict get $pin row] < $channel}]]
    }
    dict for {part xs} $xs_of {
        set pieces [split $part /]
        foreach x [column_xs [base_net $part] $channel] {
            if {("left" ni $pieces || $x < 0) && ("right" ni $pieces || $x > 0)} {
                lappend xs $x
            }
        }
        dict set xs_of $part $xs
    }
    return [list $xs_of $ends]
}

# Group the parts of a channel: alone on a track, twins sharing a track,
# or twins that overlap and so swap tracks at the axis
proc rows::group_items {channel xs_of} {
    variable track_end
    variable track_gap
    variable column_pitch
    set items {}
    set used {}
    set grouped {}
    foreach part [lsort [dict keys $xs_of]] {
        if {[dict exists $grouped $part]} {
            continue
        }
        dict set grouped $part 1
        dict set grouped [mirror_part $part] 1
        set xs [dict get $xs_of $part]
        set a0 [expr {[tcl::mathfunc::min {*}$xs] - $track_end}]
        set a1 [expr {[tcl::mathfunc::max {*}$xs] + $track_end}]
        set twin [mirror_part $part]
        if {$twin eq $part || ![dict exists $xs_of $twin]} {
            lappend items [dict create kind single parts [list $part] segments [list [list $part $a0 $a1]]]
            continue
        }
        set twin_xs [dict get $xs_of $twin]
        set b0 [expr {[tcl::mathfunc::min {*}$twin_xs] - $track_end}]
        set b1 [expr {[tcl::mathfunc::max {*}$twin_xs] + $track_end}]
        if {$a1 + $track_gap <= $b0 || $b1 + $track_gap <= $a0} {
            lappend items [dict create kind pair parts [list $part $twin] \
                segments [list [list $part $a0 $a1] [list $twin $b0 $b1]]]
            continue
        }
        if {[tcl::mathfunc::min {*}$xs] >= 0 || [tcl::mathfunc::max {*}$xs] <= 0} {
            error_out "channel $channel: nets $part and $twin meet at the axis without crossing it; give that row a member on the axis"
        }
        set slot [crossing_slot $channel $used]
        lappend used $slot
        set reach [expr {$slot * $column_pitch + $track_end}]
        foreach x [concat $xs $twin_xs] {
            set reach [expr {max($reach, abs($x) + $track_end)}]
        }
        lappend items [dict create kind cross parts [list $part $twin] low $part reach $reach \
            slot $slot segments [list [list "#cross" -$reach $reach]]]
    }
    return $items
}

# Map each net part to the index of its item
proc rows::item_index {items} {
    set item_of {}
    set index 0
    foreach item $items {
        foreach part [dict get $item parts] {
            dict set item_of $part $index
        }
        incr index
    }
    return $item_of
}

# List the pairs of stubs that come from opposite rows and stand too close,
# each as the upper end and the lower end
proc rows::stub_clashes {ends} {
    variable stub_conflict
    set clashes {}
    foreach upper $ends {
        lassign $upper part_a xa from_a
        if {$from_a} {
            continue
        }
        foreach lower $ends {
            lassign $lower part_b xb from_b
            if {$from_b && $part_a ne $part_b && abs($xa - $xb) < $stub_conflict} {
                lappend clashes [list $upper $lower]
            }
        }
    }
    return $clashes
}

# Choose which twin of each crossing takes the lower track left of the
# axis, or return the nets whose stubs leave no choice
proc rows::orient_crossings {items clashes ends} {
    set item_of [item_index $items]
    set stuck {}
    set index 0
    foreach item $items {
        if {[dict get $item kind] eq "cross"} {
            # Try first the twin whose stubs then land more often on the
            # track nearer their own row
            set ranked {}
            foreach candidate [dict get $item parts] {
                dict set item low $candidate
                set near 0
                foreach end $ends {
                    lassign $end part x below
                    if {$part in [dict get $item parts] && [item_level $item $part $x] != $below} {
                        incr near
                    }
                }
                lappend ranked [list $near $candidate]
            }
            set low ""
            foreach candidate [lmap entry [lsort -integer -decreasing -index 0 $ranked] {lindex $entry 1}] {
                dict set item low $candidate
                set clash 0
                foreach pair $clashes {
                    lassign $pair upper lower
                    lassign $upper part_a xa
                    lassign $lower part_b xb
                    if {[dict get $item_of $part_a] == $index && [dict get $item_of $part_b] == $index
                        && [item_level $item $part_b $xb] >= [item_level $item $part_a $xa]} {
                        set clash 1
                    }
                }
                if {!$clash} {
                    set low $candidate
                    break
                }
            }
            if {$low eq ""} {
                lappend stuck {*}[lmap part [dict get $item parts] {base_net $part}]
            }
            dict set item low $low
            lset items $index $item
        }
        incr index
    }
    return [list $items $stuck]
}

# Tell whether a pin of a part lands on the lower or the upper track of its item
proc rows::item_level {item part x} {
    if {[dict get $item kind] ne "cross"} {
        return 0
    }
    set on_low [expr {$part eq [dict get $item low]}]
    return [expr {$on_low == ($x < 0) ? 0 : 1}]
}

# Name the zone of a net: core, latch, power or none
proc rows::zone_of {net} {
    variable design
    dict for {zone nets} [dict get $design zones] {
        if {$net in $nets} {
            return $zone
        }
    }
    if {$net in [dict values [dict get $design tap_nets]]} {
        return power
    }
    return ""
}

# Tell whether two items run side by side anywhere
proc rows::items_overlap {first second} {
    foreach a [dict get $first segments] {
        foreach b [dict get $second segments] {
            if {[lindex $a 1] < [lindex $b 2] && [lindex $b 1] < [lindex $a 2]} {
                return 1
            }
        }
    }
    return 0
}

# Add an ordering edge unless it closes a loop
proc rows::order_below {below_name lower upper} {
    upvar 1 $below_name below_of
    if {$lower == $upper} {
        return 0
    }
    set seen [dict create $lower 1]
    set stack [list $lower]
    while {[llength $stack]} {
        set node [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        if {![dict exists $below_of $node]} {
            continue
        }
        foreach next [dict keys [dict get $below_of $node]] {
            if {$next == $upper} {
                return 0
            }
            if {![dict exists $seen $next]} {
                dict set seen $next 1
                lappend stack $next
            }
        }
    }
    dict set below_of $upper $lower 1
    return 1
}

# Order the items: stubs from above land over stubs from below, and a supply
# track runs between core nets and output latch nets that run side by side
proc rows::order_items {channel items ends clashes} {
    set item_of [item_index $items]
    set below_of {}
    foreach pair $clashes {
        lassign $pair upper lower
        set item_a [dict get $item_of [lindex $upper 0]]
        set item_b [dict get $item_of [lindex $lower 0]]
        if {$item_a != $item_b} {
            dict set below_of $item_a $item_b 1
        } elseif {[dict get [lindex $items $item_a] kind] eq "pair"} {
            error_out "channel $channel: nets [lindex $upper 0] and [lindex $lower 0] cross on one track"
        }
    }

    set zone_items {}
    set index 0
    foreach item $items {
        dict lappend zone_items [zone_of [base_net [lindex [dict get $item parts] 0]]] $index
        incr index
    }
    if {![dict exists $zone_items core] || ![dict exists $zone_items latch]} {
        return $below_of
    }

    # Try each supply track as the shield, with the core below and above it,
    # and keep the order that the stubs allow most fully. Between orders
    # that the stubs allow equally, put the zone whose wires come more
    # from below lower down.
    set shields {{}}
    if {[dict exists $zone_items power]} {
        set shields [concat [lmap index [dict get $zone_items power] {list $index}] $shields]
    }
    set leans [item_leans $channel $items $ends]
    set lift 0.0
    foreach zone {latch core} sign {1 -1} {
        set indices [dict get $zone_items $zone]
        set sum 0
        foreach index $indices {
            incr sum [lindex $leans $index]
        }
        set lift [expr {$lift + $sign * double($sum) / [llength $indices]}]
    }
    set best ""
    set best_count -1
    set best_lift 0
    foreach shield $shields {
        foreach core_below {1 0} {
            set layers [list [dict get $zone_items core] $shield [dict get $zone_items latch]]
            if {!$core_below} {
                set layers [lreverse $layers]
            }
            set trial $below_of
            set count 0
            foreach {lower_layer upper_layer} [list {*}[lrange $layers 0 1] {*}[lrange $layers 1 2] \
                    [lindex $layers 0] [lindex $layers 2]] {
                foreach lower $lower_layer {
                    foreach upper $upper_layer {
                        if {[items_overlap [lindex $items $lower] [lindex $items $upper]]} {
                            incr count [order_below trial $lower $upper]
                        }
                    }
                }
            }
            set trial_lift [expr {$core_below ? $lift : -$lift}]
            if {$count > $best_count || $count == $best_count && $trial_lift > $best_lift} {
                set best $trial
                set best_count $count
                set best_lift $trial_lift
            }
        }
    }
    return $best
}

# Count the stubs and columns of each item that come from above and from below
proc rows::item_counts {channel items ends} {
    variable columns
    set counts {}
    foreach item $items {
        set from_below 0
        set from_above 0
        foreach end $ends {
            lassign $end part x below
            if {$part in [dict get $item parts]} {
                incr [expr {$below ? "from_below" : "from_above"}]
            }
        }
        foreach part [dict get $item parts] {
            if {[dict exists $columns [base_net $part]]} {
                foreach column [dict get $columns [base_net $part]] {
                    lassign $column x first last
                    if {![column_lands $column $channel]} {
                        continue
                    }
                    if {$first < $channel} {
                        incr from_below
                    }
                    if {$channel < $last} {
                        incr from_above
                    }
                }
            }
        }
        lappend counts [list $from_above $from_below]
    }
    return $counts
}

# Rate each item from 0 to 100 by the share of its stubs and columns that
# come from above
proc rows::item_leans {channel items ends} {
    return [lmap count [item_counts $channel $items $ends] {
        lassign $count above below
        expr {$above + $below ? round(100.0 * $above / ($above + $below)) : 50}
    }]
}
