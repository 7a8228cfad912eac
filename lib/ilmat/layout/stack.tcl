# Row and channel stacking

# Tell whether two tracks need the wider spacing of a fast net
proc rows::needs_space {first second} {
    variable design
    variable track_gap
    set fast [dict get $design fast]
    set power [dict values [dict get $design tap_nets]]
    foreach pair [list [list $first $second] [list $second $first]] {
        lassign $pair one other
        foreach segment $one {
            lassign $segment part x0 x1
            if {[base_net $part] ni $fast} {
                continue
            }
            foreach neighbour $other {
                lassign $neighbour near n0 n1
                if {[base_net $near] eq [base_net $part]} {
                    continue
                }
                if {$x0 < $n1 + $track_gap && $n0 < $x1 + $track_gap} {
                    return 1
                }
            }
        }
    }
    return 0
}

# Stretch the tracks of the twin that steps at a crossing out to x = +-reach,
# or return nothing where another net is in the way
proc rows::stretch_under {tracks crossing reach} {
    variable track_gap
    variable track_width
    set under [dict get $crossing under]
    set lower [dict get $crossing lower]
    set half [expr {$track_width / 2}]
    foreach over_track [dict get $crossing over_tracks] side {-1 1} {
        set track [expr {$over_track == $lower ? $lower + 1 : $lower}]
        set segments [lindex $tracks $track]

        # Find the piece that runs from the far pins to the step on the axis
        set index -1
        set position 0
        foreach segment $segments {
            lassign $segment part x0 x1
            if {$part eq $under && ($side < 0 ? $x1 == $half : $x0 == -$half)} {
                set index $position
            }
            incr position
        }
        if {$index < 0} {
            return {}
        }
        lassign [lindex $segments $index] part x0 x1
        if {$side < 0} {
            set x0 [expr {min($x0, -$reach)}]
        } else {
            set x1 [expr {max($x1, $reach)}]
        }
        foreach other $segments {
            lassign $other name o0 o1
            if {$name ne $under && $x0 < $o1 + $track_gap && $o0 < $x1 + $track_gap} {
                return {}
            }
        }
        lset segments $index [list $part $x0 $x1]
        lset tracks $track $segments
    }
    return $tracks
}

# Stack channels and rows from the bottom up
proc rows::place_y {} {
    variable design
    variable crossing_space
    variable column_pitch
    variable track_end
    variable taken
    variable rows
    variable channels
    variable edge_clear
    variable track_pitch
    variable track_width
    variable fast_space
    variable row_gap
    variable well_gap
    variable well_spacing

    set count [llength $rows]
    set channels {}
    for {set channel 0} {$channel <= $count} {incr channel} {
        lappend channels [route_channel $channel]
    }

    # Twins that cross an even number of times take turns at the bridge.
    # Where they cross an odd number of times, the twin that steps at one
    # crossing gets dummy stacks in the next slot out, with its tracks
    # stretched to reach them.
    set crossed {}
    foreach entry $channels {
        foreach crossing [lindex $entry 1] {
            dict incr crossed [lsort [list [base_net [dict get $crossing low]] [base_net [dict get $crossing high]]]]
        }
    }
    set balanced {}
    for {set channel 0} {$channel <= $count} {incr channel} {
        lassign [lindex $channels $channel] tracks crossings
        set marked {}
        foreach crossing $crossings {
            set key [lsort [list [base_net [dict get $crossing low]] [base_net [dict get $crossing high]]]]
            dict set crossing dummy 0
            set slot [expr {[dict get $crossing slot] + 1}]
            if {[dict get $crossed $key] % 2 && ![dict exists $balanced $key]
                    && [slot_free $slot $channel] && [slot_free -$slot $channel]} {
                set stretched [stretch_under $tracks $crossing [expr {$slot * $column_pitch + $track_end}]]
                if {[llength $stretched]} {
                    set tracks $stretched
                    dict set balanced $key 1
                    dict set crossing dummy [expr {$slot * $column_pitch}]
                    dict lappend taken $slot [list $channel $channel]
                    dict lappend taken -$slot [list $channel $channel]
                }
            }
            lappend marked $crossing
        }
        lset channels $channel [list $tracks $marked]
    }

    set y 0
    for {set channel 0} {$channel <= $count} {incr channel} {
        lassign [lindex $channels $channel] tracks crossings
        set centers {}
        set center [expr {$y + $edge_clear + $track_width / 2}]
        # Keep signal tracks that run by a crossing's bridge and stacks further off
        set power [dict values [dict get $design tap_nets]]
        set edges {}
        foreach crossing $crossings {
            set lower [dict get $crossing lower]
            set reach [expr {max([dict get $crossing x], [dict get $crossing dummy]) + $column_pitch}]
            foreach {below above} [list [expr {$lower - 1}] $lower [expr {$lower + 1}] [expr {$lower + 2}]] {
                foreach neighbour [list $below $above] {
                    if {$neighbour == $lower || $neighbour == $lower + 1} {
                        continue
                    }
                    foreach segment [lindex $tracks $neighbour] {
                        lassign $segment part x0 x1
                        if {$x0 < $reach && -$reach < $x1 && [base_net $part] ni $power} {
                            lappend edges $above
                        }
                    }
                }
            }
        }
        set previous ""
        set index 0
        foreach track $tracks {
            if {$index > 0} {
                incr center $track_pitch
                if {$index in $edges} {
                    incr center $crossing_space
                } elseif {[needs_space $previous $track]} {
                    incr center $fast_space
                }
            }
            lappend centers $center
            set previous $track
            incr index
        }
        if {[llength $centers]} {
            set height [expr {$center + $track_width / 2 + $edge_clear - $y}]
        } else {
            set height 0
        }
        # Keep wells that are not merged a well spacing apart
        if {$channel > 0 && $channel < $count} {
            set below [lindex $rows [expr {$channel - 1}]]
            set above [lindex $rows $channel]
            set kinds [list [dict get $below kind] [dict get $above kind]]
            if {$kinds eq {p p} || $kinds eq {n n}} {
                set floor $row_gap
            } elseif {[wells_face $below $above]} {
                set floor $well_spacing
            } else {
                set floor $well_gap
            }
            set height [expr {max($height, $floor)}]
        }
        lset channels $channel [dict create tracks $tracks centers $centers crossings $crossings \
            bottom $y top [expr {$y + $height}]]
        set y [expr {$y + $height}]
        if {$channel == $count} {
            break
        }

        # Place the row above
        set row [lindex $rows $channel]
        set near 0
        set far 0
        foreach member [dict get $row members] {
            lassign [member_depths $member [dict get $row gates]] n f
            set near [expr {max($near, $n)}]
            set far [expr {max($far, $f)}]
        }
        if {[dict get $row gates] eq "up"} {
            dict set row sd_y [expr {$y + $near}]
        } else {
            dict set row sd_y [expr {$y + $far}]
        }
        dict set row bottom $y
        set y [expr {$y + $near + $far}]
        dict set row top $y
        lset rows $channel $row
    }
}
