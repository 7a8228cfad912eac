# Metal3 columns

# Find free column slots for a net near x, mirrored for twins
proc rows::find_slots {net span preferred} {
    variable column_pitch
    variable reach
    variable design
    variable whole

    set candidates {}
    if {$net in [dict values [dict get $design tap_nets]]} {
        set ranked {}
        for {set k 1} {$k <= $reach + 4} {incr k} {
            lappend ranked [list [expr {abs($k * $column_pitch - abs($preferred))}] $k]
        }
        foreach item [lsort -index 0 -integer $ranked] {
            set k [lindex $item 1]
            lappend candidates [list $k -$k]
        }
    } elseif {[mirror_name $net] eq $net} {
        # A lone net takes one column, off the axis where that is taken
        set lone [expr {[dict exists $design lone] && $net in [dict get $design lone]}]
        lappend candidates 0
        for {set k 1} {$k <= $reach + 4} {incr k} {
            if {$lone} {
                lappend candidates -$k $k
            } else {
                lappend candidates [list -$k $k]
            }
        }
    } else {
        # Take a twin's column where it adds the least track to the net's
        # own channels, and then nearest the place asked for. A sided net
        # keeps to the side asked for.
        set ranked {}
        for {set k [expr {-$reach - 4}]} {$k <= $reach + 4} {incr k} {
            if {$k != 0} {
                set x [expr {$k * $column_pitch}]
                set added [expr {[dict exists $whole $net] ? 0 : [added_track $net $x]}]
                lappend ranked [list $added [expr {abs($x - $preferred)}] $k]
            }
        }
        foreach item [lsort -index 0 -integer [lsort -index 1 -integer $ranked]] {
            set k [lindex $item 2]
            lappend candidates [list $k [expr {-$k}]]
        }
    }
    # Prefer slots whose neighbours carry no column along the same span,
    # if they lie at most three candidates further out, so that a signal
    # column runs beside no other. A lone column stands on one side of the
    # symmetric core, so it keeps two slots clear on each side and looks as
    # far out as it must.
    set supply [expr {$net in [dict values [dict get $design tap_nets]]}]
    set lone [expr {[dict exists $design lone] && $net in [dict get $design lone]}]
    set ahead [expr {$lone ? 1000 : 3}]
    set clear [expr {$lone ? {-2 -1 1 2} : {-1 1}}]
    set fallback ""
    set index 0
    foreach slots $candidates {
        if {$fallback ne "" && $index > $fallback_index + $ahead} {
            break
        }
        if {[slots_free $slots $span]} {
            if {$fallback eq ""} {
                set fallback $slots
                set fallback_index $index
            }
            set beside {}
            foreach k $slots {
                foreach step $clear {
                    set neighbour [expr {$k + $step}]
                    if {$neighbour ni $slots} {
                        lappend beside $neighbour
                    }
                }
            }
            if {$supply || [slots_free $beside $span]} {
                return $slots
            }
        }
        incr index
    }
    if {$fallback eq ""} {
        error_out "no free metal3 column for net $net"
    }
    return $fallback
}

# Tell whether no column takes any of some slots along a span of channels
proc rows::slots_free {slots span} {
    variable taken
    variable reserved
    foreach k $slots {
        foreach source [list $taken $reserved] {
            if {![dict exists $source $k]} {
                continue
            }
            foreach other [dict get $source $k] {
                if {[lindex $other 0] <= [lindex $span 1] && [lindex $span 0] <= [lindex $other 1]} {
                    return 0
                }
            }
        }
    }
    return 1
}

# Add a column, and its mirror image for the net's twin
proc rows::add_column {net span preferred {paired 1} {lands {}}} {
    variable columns
    variable taken
    variable column_pitch
    variable design
    set twin [mirror_name $net]
    set slots [find_slots $net $span $preferred]
    if {$twin eq $net || $net in [dict values [dict get $design tap_nets]]} {
        set owners [lrepeat [llength $slots] $net]
    } elseif {$paired} {
        set owners [list $net $twin]
    } else {
        set slots [lrange $slots 0 0]
        set owners [list $net]
    }
    foreach k $slots owner $owners {
        dict lappend columns $owner [list [expr {$k * $column_pitch}] {*}$span $lands]
        dict lappend taken $k $span
    }
}

# Place metal3 columns for nets that use several channels
proc rows::choose_columns {} {
    variable pins
    variable columns
    variable column_pitch
    variable taken
    variable reach
    variable design
    variable whole

    set channels_of {}
    set xs_of {}
    set widest 0
    foreach pin $pins {
        set net [dict get $pin net]
        dict set channels_of $net [dict get $pin channel] 1
        dict lappend xs_of $net [dict get $pin x]
        set widest [expr {max($widest, abs([dict get $pin x]))}]
    }
    set reach [expr {$widest / $column_pitch}]
    set power [dict values [dict get $design tap_nets]]

    # Take power first, then the fast nets in the order that the design
    # ranks them, then the longest, and the sided nets last, since those
    # only change with the trim code
    set sided [expr {[dict exists $design sided] ? [dict get $design sided] : {}}]
    set order {}
    foreach net [dict keys $channels_of] {
        if {[dict size [dict get $channels_of $net]] < 2} {
            continue
        }
        set used [lsort -integer [dict keys [dict get $channels_of $net]]]
        set span [list [lindex $used 0] [lindex $used end]]
        set rank [lsearch -exact [dict get $design fast] $net]
        set weight [expr {$net in $power ? 0 : $rank >= 0 ? 1 + $rank : $net in $sided ? 2000 : 1000}]
        lappend order [list $weight [expr {[lindex $span 0] - [lindex $span 1]}] $net $span]
    }
    set order [lsort -index 1 -integer [lsort -index 2 $order]]
    set order [lsort -index 0 -integer $order]

    set columns {}
    set taken {}
    foreach entry $order {
        lassign $entry weight length net span
        if {[dict exists $whole $net]} {
            add_side_columns $net $span
            continue
        }
        if {[dict exists $columns $net]} {
            continue
        }
        if {$net in $power} {
            supply_columns $net
            continue
        }
        add_column $net $span [column_place $net]
    }
}

# Give a supply its columns. A channel whose supply pins stop well short
# of the supply's widest pins, while its signals reach well beyond them,
# holds only a local part, which a short column next to its own pins ties
# to the nearest channel already joined, so that no supply track runs the
# width of the block beside those signals. The other channels form the
# trunk, joined by columns just beyond the widest pins.
proc rows::supply_columns {net} {
    variable pins
    variable design
    variable local_reach
    set spans [pin_spans $net 1]
    set signals {}
    foreach pin $pins {
        if {[dict get $pin net] ni [dict values [dict get $design tap_nets]]} {
            dict lappend signals [dict get $pin channel] [expr {abs([dict get $pin x])}]
        }
    }
    set widest [tcl::mathfunc::max {*}[lmap span [dict values $spans] {lindex $span 1}]]
    set joined {}
    set local {}
    dict for {channel span} $spans {
        set outer [lindex $span 1]
        set reach 0
        if {[dict exists $signals $channel]} {
            set reach [tcl::mathfunc::max {*}[dict get $signals $channel]]
        }
        if {$outer < $widest - $local_reach && $reach > $outer + $local_reach} {
            lappend local $channel
        } else {
            lappend joined $channel
        }
    }
    set joined [lsort -integer $joined]
    if {[llength $joined] > 1} {
        set skipped [lmap channel $local {
            expr {$channel > [lindex $joined 0] && $channel < [lindex $joined end] ? $channel : [continue]}
        }]
        set lands [expr {[llength $skipped] ? $joined : {}}]
        add_column $net [list [lindex $joined 0] [lindex $joined end]] $widest 1 $lands
    }

    # Join the local parts one by one, the nearest first, each by a column
    # as far out as both parts reach, to leave the slots near the axis to
    # the signals
    while {[llength $local]} {
        set best ""
        foreach channel $local {
            foreach other $joined {
                set distance [expr {abs($other - $channel)}]
                if {$best eq "" || $distance < [lindex $best 0]} {
                    set best [list $distance $channel $other]
                }
            }
        }
        lassign $best - channel other
        lassign [dict get $spans $channel] lo hi
        lassign [dict get $spans $other] other_lo other_hi
        set x [expr {min($hi, $other_hi)}]
        add_column $net [lsort -integer [list $channel $other]] $x 1 [list $channel $other]
        lappend joined $channel
        set local [lsearch -all -inline -not -exact $local $channel]
    }
}

# Give a sided net a column on each side where it has a part, unless one
# of the net's columns already stands there. The column stands by the
# part's pins in the channel farthest from the whole track, so that the
# part reaching furthest from the net's own channel stays short there.
proc rows::add_side_columns {net span} {
    variable pins
    variable whole
    variable columns
    set home [dict get $whole $net]
    set sides {}
    set farthest {}
    foreach pin $pins {
        set channel [dict get $pin channel]
        if {[dict get $pin net] ne $net || $channel == $home} {
            continue
        }
        set side [expr {[dict get $pin x] < 0 ? "left" : "right"}]
        set distance [expr {abs($channel - $home)}]
        if {![dict exists $farthest $side] || $distance > [dict get $farthest $side]} {
            dict set farthest $side $distance
            dict set sides $side {}
        }
        if {$distance == [dict get $farthest $side]} {
            dict lappend sides $side [dict get $pin x]
        }
    }
    dict for {side xs} $sides {
        set covered 0
        if {[dict exists $columns $net]} {
            foreach column [dict get $columns $net] {
                if {([lindex $column 0] < 0) == ($side eq "left")} {
                    set covered 1
                }
            }
        }
        if {!$covered} {
            set xs [lsort -integer $xs]
            add_column $net $span [lindex $xs [expr {[llength $xs] / 2}]]
        }
    }
}

# Keep each sided net whole only in the lowest channel where it has pins.
# Above that it splits into a left and a right part, each joined to the
# whole track by a column on its own side, so that no track of the net
# crosses the axis in those channels.
proc rows::find_whole {} {
    variable design
    variable pins
    variable whole
    set whole {}
    if {![dict exists $design sided]} {
        return
    }
    foreach pin $pins {
        set net [dict get $pin net]
        if {$net in [dict get $design sided]} {
            set channel [dict get $pin channel]
            if {![dict exists $whole $net] || $channel < [dict get $whole $net]} {
                dict set whole $net $channel
            }
        }
    }
}

# Map each channel where a net has pins to the extent of those pins along
# x, or along |x| where FOLDED
proc rows::pin_spans {net {folded 0}} {
    variable pins
    set spans {}
    foreach pin $pins {
        if {[dict get $pin net] ne $net} {
            continue
        }
        set channel [dict get $pin channel]
        set x [dict get $pin x]
        if {$folded} {
            set x [expr {abs($x)}]
        }
        if {[dict exists $spans $channel]} {
            lassign [dict get $spans $channel] lo hi
            dict set spans $channel [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set spans $channel [list $x $x]
        }
    }
    return $spans
}

# Measure how much track a column of a net at x adds to the channels
# where the net has pins
proc rows::added_track {net x} {
    set cost 0
    foreach span [dict values [pin_spans $net]] {
        lassign $span lo hi
        incr cost [expr {max(0, $lo - $x, $x - $hi)}]
    }
    return $cost
}

# Find where a column adds the least track to the channels that it joins,
# which is inside the pins of every channel where those overlap
proc rows::column_place {net} {
    set spans [pin_spans $net]
    set best ""
    foreach candidate [concat {*}[dict values $spans]] {
        set cost [added_track $net $candidate]
        if {$best eq "" || $cost < $best_cost || $cost == $best_cost && abs($candidate) < abs($best)} {
            set best $candidate
            set best_cost $cost
        }
    }
    return $best
}

# Tell whether a column joins its net's tracks in a channel. A supply
# column that ties a local part to a trunk lands only on those two.
proc rows::column_lands {column channel} {
    lassign $column x first last lands
    if {$channel < $first || $channel > $last} {
        return 0
    }
    return [expr {![llength $lands] || $channel in $lands}]
}

# List the columns of a net that land in a channel
proc rows::column_xs {net channel} {
    variable columns
    set xs {}
    if {[dict exists $columns $net]} {
        foreach column [dict get $columns $net] {
            if {[column_lands $column $channel]} {
                lappend xs [lindex $column 0]
            }
        }
    }
    return $xs
}

proc rows::has_column {net channel} {
    return [expr {[llength [column_xs $net $channel]] > 0}]
}

# Tell whether a column slot is free in a channel
proc rows::slot_free {slot channel} {
    variable taken
    if {[dict exists $taken $slot]} {
        foreach other [dict get $taken $slot] {
            if {[lindex $other 0] <= $channel && $channel <= [lindex $other 1]} {
                return 0
            }
        }
    }
    return 1
}
