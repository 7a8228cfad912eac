# Block build and report

# Plan and draw the block
proc rows::build {top spec} {
    variable design
    variable prefix
    variable turns
    variable reserved
    variable splits
    variable channels
    set design $spec
    set prefix $top
    place_x
    collect_pins
    through_pins
    move_taps
    find_whole

    # Route again when crossings appear, keeping quiet slots free for their bridges
    set reserved {}
    set turns {}
    set splits {}
    choose_columns
    place_y
    set wanted {}
    set channel 0
    foreach entry $channels {
        set k [expr {[slot_free 0 $channel] ? 1 : 2}]
        foreach crossing [dict get $entry crossings] {
            foreach slot [list [expr {$k - 1}] $k [expr {$k + 1}]] {
                if {$slot > 0} {
                    dict lappend wanted $slot [list $channel $channel]
                    dict lappend wanted -$slot [list $channel $channel]
                }
            }
            incr k 2
        }
        incr channel
    }
    if {[dict size $wanted]} {
        set reserved $wanted
        set turns {}
        set splits {}
        choose_columns
        place_y
    }
    report
    draw $top
}

# Log the tracks, crossings and columns
proc rows::report {} {
    variable channels
    variable columns
    variable rows
    set index 0
    foreach row $rows {
        set members [dict get $row members]
        lassign [row_size $members [dict get $row gates]] width
        set names [lmap member [lsort -integer -index 1 [lmap member $members {list $member [dict get $member x]}]] {
            dict get [lindex $member 0] name
        }]
        puts [format "row %d: %.2f um wide: %s" $index [expr {2 * $width / 200.0}] [join $names " "]]
        incr index
    }
    set channel 0
    foreach entry $channels {
        set names [lmap track [dict get $entry tracks] {join [lmap segment $track {lindex $segment 0}] +}]
        puts "channel $channel: [llength $names] tracks: [join $names {, }]"
        foreach crossing [dict get $entry crossings] {
            puts "channel $channel: [dict get $crossing over] bridges [dict get $crossing under] at x [dict get $crossing x]"
        }
        incr channel
    }
    dict for {net list} $columns {
        puts "column $net: [join [lmap column $list {format {x %d channels %d-%d} {*}$column}] {; }]"
    }
}
