# Metal3 columns

# Find free column slots for a net near x, mirrored for twins
proc rows::find_slots {net span preferred} {
    variable taken
    variable reserved
    variable column_pitch
    variable reach
    variable design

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
        lappend candidates 0
        for {set k 1} {$k <= $reach + 4} {incr k} {
            lappend candidates [list -$k $k]
        }
    } else {
        set ranked {}
        for {set k [expr {-$reach - 4}]} {$k <= $reach + 4} {incr k} {
            if {$k != 0} {
                lappend ranked [list [expr {abs($k * $column_pitch - $preferred)}] $k]
            }
        }
        foreach item [lsort -index 0 -integer $ranked] {
            set k [lindex $item 1]
            lappend candidates [list $k [expr {-$k}]]
        }
    }
    foreach slots $candidates {
        set free 1
        foreach k $slots {
            set others {}
            foreach source [list $taken $reserved] {
                if {[dict exists $source $k]} {
                    lappend others {*}[dict get $source $k]
                }
            }
            foreach other $others {
                if {[lindex $other 0] <= [lindex $span 1] && [lindex $span 0] <= [lindex $other 1]} {
                    set free 0
                }
            }
        }
        if {$free} {
            return $slots
        }
    }
    error_out "no free metal3 column for net $net"
}

# Add a column, and its mirror image for the net's twin
proc rows::add_column {net span preferred {paired 1}} {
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
        dict lappend columns $owner [list [expr {$k * $column_pitch}] {*}$span]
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

    # Take power first, then fast nets, then the longest
    set order {}
    foreach net [dict keys $channels_of] {
        if {[dict size [dict get $channels_of $net]] < 2} {
            continue
        }
        set used [lsort -integer [dict keys [dict get $channels_of $net]]]
        set span [list [lindex $used 0] [lindex $used end]]
        set weight [expr {$net in $power ? 0 : $net in [dict get $design fast] ? 1 : 2}]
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
        set xs [lsort -integer [dict get $xs_of $net]]
        if {$net in $power} {
            set preferred [supply_reach $net $xs]
        } else {
            set preferred [lindex $xs [expr {[llength $xs] / 2}]]
        }
        add_column $net $span $preferred
    }
}

# Place a supply's columns just beyond its outermost pin, or, where the
# design names quiet nets, beyond its outermost pin in the channels of those
# nets, so that no supply track there runs alongside them further out
proc rows::supply_reach {net xs} {
    variable design
    variable pins
    if {[dict exists $design quiet]} {
        set quiet {}
        foreach pin $pins {
            if {[dict get $pin net] in [dict get $design quiet]} {
                dict set quiet [dict get $pin channel] 1
            }
        }
        set reach {}
        foreach pin $pins {
            if {[dict get $pin net] eq $net && [dict exists $quiet [dict get $pin channel]]} {
                lappend reach [expr {abs([dict get $pin x])}]
            }
        }
        if {[llength $reach]} {
            return [tcl::mathfunc::max {*}$reach]
        }
    }
    return [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]]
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

# List the columns of a net that pass a channel
proc rows::column_xs {net channel} {
    variable columns
    set xs {}
    if {[dict exists $columns $net]} {
        foreach column [dict get $columns $net] {
            lassign $column x first last
            if {$first <= $channel && $channel <= $last} {
                lappend xs $x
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
