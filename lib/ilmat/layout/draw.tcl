# Drawing the block

proc rows::paint_box {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# Find the tracks of a net part that pass x, or those of every part of the net
proc rows::tracks_at {channel name x {whole 0}} {
    variable channels
    set entry [lindex $channels $channel]
    set found {}
    foreach track [dict get $entry tracks] center [dict get $entry centers] {
        foreach segment $track {
            lassign $segment part x0 x1
            if {($part eq $name || $whole && [base_net $part] eq $name) && $x0 <= $x && $x <= $x1} {
                lappend found $center
            }
        }
    }
    return $found
}

# Note a metal2 pad around a via, drawn once the pads are known
proc rows::add_pad {y x0 x1} {
    variable pads
    dict lappend pads $y [list $x0 $x1]
}

# Draw a via stack from metal2 up to metal4
proc rows::draw_stack {x y} {
    variable via2_size
    variable via2_surround
    variable via3_size
    variable column_width
    variable column_min_length
    set half2 [expr {$via2_size / 2}]
    set half3 [expr {$via3_size / 2}]
    set half_column [expr {$column_width / 2}]
    set half_length [expr {$column_min_length / 2}]
    paint_box m3 [expr {$x - $half_column}] [expr {$y - $half_length}] [expr {$x + $half_column}] [expr {$y + $half_length}]
    add_pad $y [expr {$x - $half2 - $via2_surround}] [expr {$x + $half2 + $via2_surround}]
    paint_box via2 [expr {$x - $half2}] [expr {$y - $half2}] [expr {$x + $half2}] [expr {$y + $half2}]
    paint_box via3 [expr {$x - $half3}] [expr {$y - $half3}] [expr {$x + $half3}] [expr {$y + $half3}]
}

proc rows::draw {top} {
    variable pads
    variable track_gap
    variable via1_surround
    variable via2_surround
    variable rows
    variable pins
    variable columns
    variable channels
    variable design
    variable stub_width
    variable via1_size
    variable via2_size
    variable column_width
    variable column_min_length
    variable track_width
    variable bridge_width
    variable well_margin
    variable stub_conflict
    variable column_pitch

    load $top
    box values 0 0 0 0
    set pads {}

    # Place devices and draw taps
    set wells {}
    set previous ""
    foreach row $rows {
        set gates [dict get $row gates]
        set sd_y [dict get $row sd_y]
        set sign [expr {$gates eq "up" ? 1 : -1}]
        foreach member [dict get $row members] {
            set x [dict get $member x]
            if {[dict get $member kind] eq "tap"} {
                set far [expr {$sd_y + $sign * [dict get $member height]}]
                draw_tap [dict get $member type] $x [expr {min($sd_y, $far)}] [expr {max($sd_y, $far)}]
                continue
            }
            set geometry [dict get $member geometry]
            lassign [dict get $geometry body] bx0 by0 bx1 by1
            set y [expr {$gates eq "up" ? $sd_y - $by0 : $sd_y - $by1}]
            if {[dict get $member flipped]} {
                lassign [dict get $geometry bbox] x0 y0 x1 y1
                set y [expr {$gates eq "up" ? $sd_y - $y0 : $sd_y - $y1}]
            }
            box values $x $y $x $y
            if {[dict get $geometry turned]} {
                getcell [dict get $geometry cell] child 0 0 parent $x $y [dict get $geometry turned]
            } else {
                getcell [dict get $geometry cell] child 0 0 parent $x $y
            }
            identify [dict get $member name]
        }
        foreach island [islands $row] {
            lassign $island x0 x1 near far
            if {$gates eq "up"} {
                set box [list $x0 [expr {$sd_y - $near}] $x1 [expr {$sd_y + $far}]]
            } else {
                set box [list $x0 [expr {$sd_y - $far}] $x1 [expr {$sd_y + $near}]]
            }
            if {$previous eq "p" && [dict get $row kind] eq "p"} {
                lset wells end [extent [list [lindex $wells end] $box]]
            } else {
                lappend wells $box
            }
        }
        set previous [dict get $row kind]
    }

    draw_ties

    # Draw one n-well over each group of pMOS rows and each run of pMOS members
    foreach well $wells {
        paint_box nwell {*}$well
    }

    # Draw stubs
    set half_stub [expr {$stub_width / 2}]
    set half_via [expr {$via1_size / 2}]
    set landings {}
    foreach pin $pins {
        set channel [dict get $pin channel]
        set row [lindex $rows [dict get $pin row]]
        set x [dict get $pin x]
        set ty [lindex [tracks_at $channel [pin_part $pin] $x] 0]
        if {$ty eq ""} {
            error_out "channel $channel: no track of [pin_part $pin] reaches x $x"
        }
        set sign [expr {[dict get $row gates] eq "up" ? 1 : -1}]
        set start [expr {[dict get $row sd_y] + $sign * [dict get $pin depth]}]
        if {[dict get $pin row] < $channel} {
            paint_box m1 [expr {$x - $half_stub}] $start [expr {$x + $half_stub}] [expr {$ty + $half_via}]
        } else {
            paint_box m1 [expr {$x - $half_stub}] [expr {$ty - $half_via}] [expr {$x + $half_stub}] $start
        }
        dict lappend landings [list $ty [dict get $pin net]] $x
    }

    # Merge via1 where stubs of a net land side by side
    dict for {key xs} $landings {
        set ty [lindex $key 0]
        set cluster {}
        foreach x [concat [lsort -integer $xs] end] {
            if {[llength $cluster] && ($x eq "end" || $x - [lindex $cluster end] >= $stub_conflict)} {
                set x0 [lindex $cluster 0]
                set x1 [lindex $cluster end]
                paint_box m1 [expr {$x0 - $half_via - $via1_surround}] [expr {$ty - $half_via}] \
                    [expr {$x1 + $half_via + $via1_surround}] [expr {$ty + $half_via}]
                add_pad $ty [expr {$x0 - $half_via - $via1_surround}] [expr {$x1 + $half_via + $via1_surround}]
                paint_box via1 [expr {$x0 - $half_via}] [expr {$ty - $half_via}] [expr {$x1 + $half_via}] [expr {$ty + $half_via}]
                set cluster {}
            }
            lappend cluster $x
        }
    }

    # Draw tracks
    set half_track [expr {$track_width / 2}]
    foreach entry $channels {
        foreach track [dict get $entry tracks] center [dict get $entry centers] {
            foreach segment $track {
                lassign $segment net x0 x1
                paint_box m2 $x0 [expr {$center - $half_track}] $x1 [expr {$center + $half_track}]
            }
        }
    }

    # Draw crossings, where one twin changes track in metal2 on the axis and the other bridges it in metal4
    set half_bridge [expr {$bridge_width / 2}]
    foreach entry $channels {
        set centers [dict get $entry centers]
        foreach crossing [dict get $entry crossings] {
            set lower [dict get $crossing lower]
            set y0 [lindex $centers $lower]
            set y1 [lindex $centers [expr {$lower + 1}]]
            paint_box m2 -$half_track [expr {$y0 - $half_track}] $half_track [expr {$y1 + $half_track}]
            set x [dict get $crossing x]
            lassign [dict get $crossing over_tracks] left right
            set left_y [lindex $centers $left]
            set right_y [lindex $centers $right]
            set middle [expr {($y0 + $y1) / 2}]
            draw_stack -$x $left_y
            draw_stack $x $right_y
            paint_box m4 [expr {-$x - $half_bridge}] [expr {min($left_y, $middle) - $half_bridge}] \
                [expr {-$x + $half_bridge}] [expr {max($left_y, $middle) + $half_bridge}]
            paint_box m4 [expr {$x - $half_bridge}] [expr {min($right_y, $middle) - $half_bridge}] \
                [expr {$x + $half_bridge}] [expr {max($right_y, $middle) + $half_bridge}]
            paint_box m4 [expr {-$x - $half_bridge}] [expr {$middle - $half_bridge}] \
                [expr {$x + $half_bridge}] [expr {$middle + $half_bridge}]

            # Give the twin that steps dummy stacks, each with a short stub of
            # metal4 pointing away from the bridge, so that both twins carry
            # about the same metal on every layer
            if {![dict get $crossing dummy]} {
                continue
            }
            foreach side {-1 1} track [list $left $right] {
                set other [expr {$track == $lower ? $lower + 1 : $lower}]
                set y [lindex $centers $other]
                set away [expr {$y < $middle ? -1 : 1}]
                set xs [expr {$side * [dict get $crossing dummy]}]
                set stub [expr {$away * ($column_min_length - $bridge_width)}]
                draw_stack $xs $y
                paint_box m4 [expr {$xs - $half_bridge}] [expr {min($y, $y + $stub) - $half_bridge}] \
                    [expr {$xs + $half_bridge}] [expr {max($y, $y + $stub) + $half_bridge}]
            }
        }
    }

    # Draw columns and via2
    set half_column [expr {$column_width / 2}]
    set half_via2 [expr {$via2_size / 2}]
    dict for {net list} $columns {
        foreach column $list {
            lassign $column x first last
            set ys {}
            for {set channel $first} {$channel <= $last} {incr channel} {
                foreach ty [tracks_at $channel $net $x 1] {
                    lappend ys $ty
                    add_pad $ty [expr {$x - $half_via2 - $via2_surround}] [expr {$x + $half_via2 + $via2_surround}]
                    paint_box via2 [expr {$x - $half_via2}] [expr {$ty - $half_via2}] [expr {$x + $half_via2}] [expr {$ty + $half_via2}]
                }
            }
            if {[llength $ys] == 0} {
                continue
            }
            set y0 [expr {[tcl::mathfunc::min {*}$ys] - $half_column}]
            set y1 [expr {[tcl::mathfunc::max {*}$ys] + $half_column}]
            set short [expr {$column_min_length - ($y1 - $y0)}]
            if {$short > 0} {
                set y0 [expr {$y0 - $short / 2}]
                set y1 [expr {$y1 + $short - $short / 2}]
            }
            paint_box m3 [expr {$x - $half_column}] $y0 [expr {$x + $half_column}] $y1
        }
    }

    # Widen metal2 around vias, joining pads that stand closer than the spacing rule
    set half_pad [expr {$via2_size / 2}]
    dict for {ty spans} $pads {
        set merged {}
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span x0 x1
            if {[llength $merged] && $x0 < [lindex $merged end 1] + $track_gap} {
                lset merged end 1 [expr {max([lindex $merged end 1], $x1)}]
            } else {
                lappend merged [list $x0 $x1]
            }
        }
        foreach span $merged {
            lassign $span x0 x1
            paint_box m2 $x0 [expr {$ty - $half_pad}] $x1 [expr {$ty + $half_pad}]
        }
    }

    # Label one track of each net
    set labelled {}
    foreach entry $channels {
        foreach track [dict get $entry tracks] center [dict get $entry centers] {
            foreach segment $track {
                lassign $segment part x0 x1
                set net [base_net $part]
                if {[dict exists $labelled $net]} {
                    continue
                }
                dict set labelled $net 1
                box values $x0 [expr {$center - $half_track}] $x1 [expr {$center + $half_track}]
                label $net c m2
                if {$net in [dict get $design ports]} {
                    port make
                }
            }
        }
    }
    foreach net [dict get $design ports] {
        if {![dict exists $labelled $net]} {
            error_out "port $net has no track to carry its label"
        }
    }
}
