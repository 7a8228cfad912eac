# Channel routing

# Tell whether two lists of segments come closer than the track gap
proc rows::segments_meet {first second} {
    variable track_gap
    foreach a $first {
        lassign $a - a0 a1
        foreach b $second {
            lassign $b - b0 b1
            if {$a0 < $b1 + $track_gap && $b0 < $a1 + $track_gap} {
                return 1
            }
        }
    }
    return 0
}

# Pack the nets of one channel onto tracks, or name the nets that block each other
proc rows::pack_channel {channel} {
    variable track_gap
    variable design
    set power [dict values [dict get $design tap_nets]]

    lassign [channel_ends $channel] xs_of ends
    set clashes [stub_clashes $ends]
    lassign [orient_crossings [group_items $channel $xs_of] $clashes $ends] items stuck
    if {[llength $stuck]} {
        return [list stuck [lsort -unique $stuck]]
    }
    set below_of [order_items $channel $items $ends $clashes]
    set counts [item_counts $channel $items $ends]

    # Order the items from the bottom by how many more of their stubs come
    # from below than from above, each stub of a fast net counting four
    # times, of another signal twice and of a supply once, and the longest
    # first among equals. Stack each one just over the items before it that
    # it runs beside, so that the stubs that matter most cross the fewest
    # tracks. A crossing takes two tracks at once.
    set order {}
    set done {}
    while {[llength $order] < [llength $items]} {
        set ready {}
        set index 0
        foreach item $items count $counts {
            if {![dict exists $done $index]} {
                set free 1
                if {[dict exists $below_of $index]} {
                    foreach need [dict keys [dict get $below_of $index]] {
                        if {![dict exists $done $need]} {
                            set free 0
                        }
                    }
                }
                if {$free} {
                    lassign [lindex [dict get $item segments] 0] part x0 x1
                    lassign $count above below
                    set net [base_net [lindex [dict get $item parts] 0]]
                    set weight [expr {$net in $power ? 1 : $net in [dict get $design fast] ? 4 : 2}]
                    lappend ready [list [expr {$weight * ($above - $below)}] [expr {$x0 - $x1}] $index]
                }
            }
            incr index
        }

        # Name the nets with stubs on both sides among those left over
        if {![llength $ready]} {
            set index 0
            foreach item $items {
                if {![dict exists $done $index]} {
                    foreach part [dict get $item parts] {
                        set sides [lmap end [lsearch -all -inline -index 0 -exact $ends $part] {lindex $end 2}]
                        if {[llength [lsort -unique $sides]] == 2} {
                            lappend stuck [base_net $part]
                        }
                    }
                }
                incr index
            }
            return [list stuck [lsort -unique $stuck]]
        }
        set index [lindex [lsort -index 0 -integer [lsort -index 1 -integer $ready]] 0 2]
        lappend order $index
        dict set done $index 1
    }

    # Stack each item just over the earlier items that it meets on a
    # track, a crossing keeping to what each of its two tracks holds, so
    # that other items can share its tracks away from the axis
    set layers_of {}
    set index 0
    foreach item $items {
        dict set layers_of $index [item_layers $item $xs_of]
        incr index
    }
    set top_of {}
    set lower_of {}
    set tracks {}
    foreach index $order {
        set item [lindex $items $index]
        set layers [dict get $layers_of $index]
        set level 0
        foreach earlier [dict keys $top_of] {
            set base [dict get $lower_of $earlier]
            set own 0
            foreach layer $layers {
                set theirs 0
                foreach other [dict get $layers_of $earlier] {
                    if {[segments_meet $layer $other]} {
                        set level [expr {max($level, $base + $theirs - $own + 1)}]
                    }
                    incr theirs
                }
                incr own
            }
        }
        if {[dict exists $below_of $index]} {
            foreach need [dict keys [dict get $below_of $index]] {
                set level [expr {max($level, [dict get $top_of $need] + 1)}]
            }
        }
        set top [expr {$level + [llength $layers] - 1}]
        while {[llength $tracks] <= $top} {
            lappend tracks {}
        }
        set track $level
        foreach layer $layers {
            lset tracks $track [concat [lindex $tracks $track] $layer]
            incr track
        }
        dict set lower_of $index $level
        dict set top_of $index $top
    }

    # Drop the reservations of crossings, which finish_crossings fills
    set kept {}
    foreach track $tracks {
        set segments {}
        foreach segment $track {
            if {[lindex $segment 0] ne "#cross"} {
                lappend segments $segment
            }
        }
        lappend kept $segments
    }
    set crossings {}
    set index 0
    foreach item $items {
        if {[dict get $item kind] eq "cross"} {
            set low [dict get $item low]
            set high [mirror_part $low]
            lappend crossings [dict create low $low high $high lower [dict get $lower_of $index] \
                slot [dict get $item slot] low_xs [dict get $xs_of $low] high_xs [dict get $xs_of $high]]
        }
        incr index
    }
    return [list tracks [list $kept $crossings]]
}

# Give what an item holds on each of its tracks from the bottom. A
# crossing holds on its lower track the left part of its low twin and the
# right part of the other, and on its upper track the rest, each part
# reaching from its pins to the axis and to the bridge on its side.
proc rows::item_layers {item xs_of} {
    variable track_end
    variable track_width
    variable column_pitch
    if {[dict get $item kind] ne "cross"} {
        return [list [dict get $item segments]]
    }
    set low [dict get $item low]
    set high [mirror_part $low]
    set reach [expr {[dict get $item slot] * $column_pitch}]
    set half [expr {$track_width / 2}]
    set layers {}
    foreach left_part [list $low $high] right_part [list $high $low] {
        set layer {}
        foreach part [list $left_part $right_part] sign {-1 1} {
            set xs [list [expr {$sign * $reach}] [expr {-$sign * $half}]]
            foreach x [dict get $xs_of $part] {
                if {$sign * $x > 0} {
                    lappend xs $x
                }
            }
            lappend layer [list "#cross" [expr {[tcl::mathfunc::min {*}$xs] - $track_end}] \
                [expr {[tcl::mathfunc::max {*}$xs] + $track_end}]]
        }
        lappend layers $layer
    }
    return $layers
}

# Find the nearest pair of metal3 slots that a crossing can use in a channel,
# preferring slots whose neighbours carry no column there if they lie at
# most two slots further out
proc rows::crossing_slot {channel used} {
    variable reach
    set fallback ""
    for {set k 1} {$k <= $reach + 4} {incr k} {
        if {$k in $used || ![slot_free $k $channel] || ![slot_free -$k $channel]} {
            continue
        }
        if {$fallback eq ""} {
            set fallback $k
        } elseif {$k > $fallback + 2} {
            break
        }
        set quiet 1
        foreach slot [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {$slot in $used || [expr {$slot - 1}] in $used || [expr {$slot + 1}] in $used
                || ![slot_free $slot $channel] || ![slot_free -$slot $channel]} {
                set quiet 0
            }
        }
        if {$quiet} {
            return $k
        }
    }
    if {$fallback eq ""} {
        error_out "channel $channel: no free metal3 slots for a crossing"
    }
    return $fallback
}

# Lay the twins of each crossing on their tracks, and take turns at the bridge
proc rows::finish_crossings {channel tracks crossings} {
    variable track_end
    variable track_width
    variable track_gap
    variable column_pitch
    variable turns
    variable taken
    set half [expr {$track_width / 2}]
    set done {}
    foreach crossing $crossings {
        set low [dict get $crossing low]
        set high [dict get $crossing high]
        set lower [dict get $crossing lower]
        set slot [dict get $crossing slot]
        set reach [expr {$slot * $column_pitch}]

        # Alternate the bridging net between crossings of the same twins
        set key [lsort [list [base_net $low] [base_net $high]]]
        set turn 0
        if {[dict exists $turns $key]} {
            set turn [dict get $turns $key]
        }
        dict set turns $key [expr {$turn + 1}]
        set over [expr {([base_net $low] eq [lindex $key [expr {$turn % 2}]]) ? $low : $high}]
        set under [expr {$over eq $low ? $high : $low}]

        set xs_of [dict create $low [dict get $crossing low_xs] $high [dict get $crossing high_xs]]
        foreach part [list $low $high] {
            set left_track [expr {$part eq $low ? $lower : $lower + 1}]
            set right_track [expr {$part eq $low ? $lower + 1 : $lower}]
            set left {}
            set right {}
            foreach x [dict get $xs_of $part] {
                if {$x < 0} {
                    lappend left $x
                } else {
                    lappend right $x
                }
            }
            if {$part eq $under} {
                set pieces [list \
                    $left_track [expr {[tcl::mathfunc::min {*}$left] - $track_end}] $half \
                    $right_track -$half [expr {[tcl::mathfunc::max {*}$right] + $track_end}]]
            } else {
                lappend left -$reach
                lappend right $reach
                set inner_left [expr {[tcl::mathfunc::max {*}$left] + $track_end}]
                set inner_right [expr {[tcl::mathfunc::min {*}$right] - $track_end}]
                if {$inner_left > -$half - $track_gap || $inner_right < $half + $track_gap} {
                    error_out "channel $channel: nets [base_net $low] and [base_net $high] have pins too close to the axis to cross there"
                }
                set pieces [list \
                    $left_track [expr {[tcl::mathfunc::min {*}$left] - $track_end}] $inner_left \
                    $right_track $inner_right [expr {[tcl::mathfunc::max {*}$right] + $track_end}]]
                dict set crossing over_tracks [list $left_track $right_track]
            }
            foreach {track x0 x1} $pieces {
                set segments [lindex $tracks $track]
                lappend segments [list $part $x0 $x1]
                lset tracks $track $segments
            }
        }
        dict set crossing over $over
        dict set crossing under $under
        dict set crossing x $reach
        lappend done $crossing
        dict lappend taken $slot [list $channel $channel]
        dict lappend taken -$slot [list $channel $channel]
    }
    return [list $tracks $done]
}

# Route one channel, splitting nets whose stubs block each other
proc rows::route_channel {channel} {
    variable splits
    variable pins
    dict set splits $channel {}

    # A supply with pins on both sides takes one track, which the signal
    # tracks stack around, and splits only where its stubs block another
    # net's, since a second supply track would lengthen every column and
    # stub that crosses the channel
    while 1 {
        lassign [pack_channel $channel] kind result
        if {$kind eq "tracks"} {
            return [finish_crossings $channel {*}$result]
        }
        set fresh {}
        foreach net $result {
            if {$net ni [dict get $splits $channel]} {
                lappend fresh $net
            }
        }
        if {[llength $fresh] == 0} {
            error_out "channel $channel: the stubs of nets [join $result {, }] block each other"
        }

        # Join the two tracks of a split net by a column
        foreach net $fresh {
            dict lappend splits $channel $net
        }
        foreach net $fresh {
            if {[has_column $net $channel]} {
                continue
            }
            set xs {}
            foreach pin $pins {
                if {[dict get $pin channel] == $channel && [dict get $pin net] eq $net} {
                    lappend xs [dict get $pin x]
                }
            }
            set xs [lsort -integer $xs]
            set twin [mirror_name $net]
            set paired [expr {$twin in $fresh && ![has_column $twin $channel]}]
            add_column $net [list $channel $channel] [lindex $xs [expr {[llength $xs] / 2}]] $paired
        }
    }
}
