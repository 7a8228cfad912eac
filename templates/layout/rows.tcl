# Row placement and channel routing

namespace eval rows {
    # Lengths are in Magic's internal units of 5 nm, not in lambda
    variable track_width 56
    variable track_pitch 84
    variable track_end 40
    variable track_gap 28
    variable stub_width 64
    variable stub_conflict 92
    variable stub_overlap 20
    variable tap_overlap 40
    variable via1_size 52
    variable via2_size 56
    variable column_width 66
    variable column_pitch 130
    variable column_min_length 146
    variable edge_clear 28
    variable element_gap 60
    variable row_gap 60
    variable well_gap 80
    variable tap_half 29
    variable tap_min_height 84

    # Taps stand within 10 um of every device in their row, which leaves
    # room under the 15 um latch-up limit for tall devices
    variable tap_reach 2000
    variable well_margin 40

    variable cells {}
    variable prefix block
    variable design {}
    variable rows {}
    variable pins {}
    variable columns {}
    variable taken {}
    variable reach 0
    variable splits {}
    variable channels {}
}

proc rows::error_out {message} {
    return -code error -errorcode {LAYOUT} $message
}

# Read the rectangles of a saved cell, by layer
proc rows::read_mag {path} {
    set in [open $path r]
    set text [read $in]
    close $in
    set layers {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend layers $layer [list $x0 $y0 $x1 $y1]
        }
    }
    return $layers
}

# Find the bounding box of a list of rectangles
proc rows::extent {rects} {
    set x0 ""
    foreach rect $rects {
        lassign $rect a b c d
        if {$x0 eq ""} {
            lassign $rect x0 y0 x1 y1
            continue
        }
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Draw one transistor with the kit's generator and measure it
proc rows::device_cell {model w l nf gates} {
    variable cells
    variable prefix
    set finger [format %.3f [expr {double($w) / $nf}]]
    set top [expr {$gates eq "up"}]

    # Name the cell here, because the generator's own short hash of the
    # parameters can give two different devices the same name
    set short [string map {sky130_fd_pr__ "" _01v8 ""} $model]
    set name [format {%s_%s_w%d_l%d_f%d_%s} $prefix $short \
        [expr {round($finger * 1000)}] [expr {round($l * 1000)}] $nf $gates]
    if {[dict exists $cells $name]} {
        return [dict get $cells $name]
    }
    set parameters [magic::gencell_defaults $model sky130 \
        [dict create w $finger l $l nf $nf m 1 guard 0 topc $top botc [expr {!$top}]]]
    load $name
    sky130::${model}_draw $parameters
    property library sky130
    property gencell $model
    property parameters $parameters

    # Read the contacts back from the saved cell
    save
    set layers [read_mag $name.mag]

    set contacts {}
    set gate_x {}
    set gate_y {}
    set body {}
    set all {}
    dict for {layer rects} $layers {
        if {$layer eq "checkpaint"} {
            continue
        }
        lappend all {*}$rects
        switch -- $layer {
            ndiffc - pdiffc {
                foreach rect $rects {
                    lassign $rect x0 y0 x1 y1
                    lappend contacts [expr {($x0 + $x1) / 2}]
                }
                lappend body {*}$rects
            }
            polycont {
                foreach rect $rects {
                    lassign $rect x0 y0 x1 y1
                    lappend gate_x [expr {($x0 + $x1) / 2}]
                    set gate_y [expr {($y0 + $y1) / 2}]
                }
            }
            ndiff - pdiff - nmoslvt - pmoslvt {
                lappend body {*}$rects
            }
        }
    }

    # Merge contact columns that Magic stores in pieces
    set contacts [lsort -unique -integer $contacts]
    set gate_x [lsort -unique -integer $gate_x]
    if {[llength $contacts] != $nf + 1 || [llength $gate_x] != $nf} {
        error_out "the generator drew $model w $finger l $l nf $nf with [llength $contacts] diffusion contacts and [llength $gate_x] gate contacts"
    }
    lassign [extent $body] bx0 by0 bx1 by1
    set geometry [dict create cell $name \
        sd $contacts gates $gate_x gate_y $gate_y \
        body [list $bx0 $by0 $bx1 $by1] bbox [extent $all] finger $finger]
    dict set cells $name $geometry
    return $geometry
}

proc rows::mirror_name {name} {
    variable design
    set mirror [dict get $design mirror]
    if {[dict exists $mirror $name]} {
        return [dict get $mirror $name]
    }
    if {[regsub {_p$} $name _n twin]} {
        return $twin
    }
    if {[regsub {_n$} $name _p twin]} {
        return $twin
    }
    return $name
}

# Measure and place the members of one row, from the axis out
proc rows::row_members {index kind gates center left} {
    variable design
    variable tap_half
    set sizes [dict get $design sizes]
    set table [dict get $design devices]

    set names {}
    if {$center ne "-"} {
        lappend names [list $center c 0]
    }
    set position 0
    foreach name $left {
        incr position
        lappend names [list $name l $position] [list [mirror_name $name] r $position]
    }

    set members {}
    foreach entry $names {
        lassign $entry name side position
        if {$name eq "tap"} {
            lappend members [dict create kind tap name tap side $side position $position half $tap_half]
            continue
        }
        if {![dict exists $table $name]} {
            error_out "floorplan row $index names $name, which is not a device of the block"
        }
        if {![dict exists $sizes $name]} {
            error_out "no size for device $name"
        }
        set size [dict get $sizes $name]
        set model [dict get $size type]
        if {![string match "*_${kind}fet_*" $model]} {
            error_out "device $name ($model) stands in a row of ${kind}MOS devices"
        }
        set geometry [device_cell $model [dict get $size w] [dict get $size l] [dict get $size nf] $gates]
        lassign [dict get $geometry body] bx0 by0 bx1 by1
        lappend members [dict create kind device name $name side $side position $position \
            half [expr {max(-$bx0, $bx1)}] finger [expr {$by1 - $by0}] \
            geometry $geometry nf [dict get $size nf] nets [dict get $table $name]]
    }

    # Walk out from the axis, each half on its own
    set edges [dict create l [expr {$::rows::element_gap / 2}] r [expr {$::rows::element_gap / 2}]]
    set placed {}
    foreach member $members {
        set side [dict get $member side]
        set half [dict get $member half]
        if {$side eq "c"} {
            dict set member x 0
            dict set edges l [expr {-$half}]
            dict set edges r [expr {-$half}]
        } else {
            set x [expr {[dict get $edges $side] - $::rows::element_gap - $half}]
            dict set edges $side [expr {$x - $half}]
            dict set member x [expr {$side eq "l" ? $x : -$x}]
        }
        dict set member row $index
        lappend placed $member
    }
    return $placed
}

# Find where a tap is missing, as an index into the left list, or -1
proc rows::missing_tap {members} {
    variable tap_reach
    set taps {}
    foreach member $members {
        if {[dict get $member kind] eq "tap"} {
            lappend taps [dict get $member x]
        }
    }
    foreach member $members {
        if {[dict get $member kind] eq "tap"} {
            continue
        }
        set x [dict get $member x]
        set half [dict get $member half]
        set position [dict get $member position]
        foreach end [list [expr {$x - $half}] [expr {$x + $half}]] {
            set nearest [tcl::mathfunc::min 1e9 {*}[lmap tap $taps {expr {abs($tap - $end)}}]]
            if {$nearest <= $tap_reach} {
                continue
            }
            if {$position == 0} {
                return 0
            }
            return [expr {abs($end) > abs($x) ? $position : $position - 1}]
        }
    }
    return -1
}

# Place every row along x, symmetric about x = 0
proc rows::place_x {} {
    variable design
    variable rows
    variable tap_min_height

    set rows {}
    set index 0
    foreach spec [dict get $design floorplan] {
        lassign $spec kind gates center left

        # Add taps until every device is near one
        for {set tries 0} {$tries < 20} {incr tries} {
            set members [row_members $index $kind $gates $center $left]
            set position [missing_tap $members]
            if {$position < 0} {
                break
            }
            set left [linsert $left $position tap]
        }
        if {$position >= 0} {
            error_out "row $index: taps cannot be placed close enough to every device"
        }

        set finger_max $tap_min_height
        foreach member $members {
            if {[dict exists $member finger]} {
                set finger_max [expr {max($finger_max, [dict get $member finger])}]
            }
        }
        lappend rows [dict create kind $kind gates $gates members $members tap_height $finger_max]
        incr index
    }
}

# Measure how far a member reaches out of the row's source and drain edge, and into the row
proc rows::member_depths {member gates tap_height} {
    if {[dict get $member kind] eq "tap"} {
        return [list 0 $tap_height]
    }
    set geometry [dict get $member geometry]
    lassign [dict get $geometry body] bx0 by0 bx1 by1
    lassign [dict get $geometry bbox] x0 y0 x1 y1
    if {$gates eq "up"} {
        return [list [expr {$by0 - $y0}] [expr {$y1 - $by0}]]
    }
    return [list [expr {$y1 - $by1}] [expr {$by1 - $y0}]]
}

# List the contacts of every member, each with its net and channel
proc rows::collect_pins {} {
    variable rows
    variable pins
    variable design
    set tap_nets [dict get $design tap_nets]
    set pins {}
    set count [llength $rows]
    for {set index 0} {$index < $count} {incr index} {
        set row [lindex $rows $index]
        set gates [dict get $row gates]
        if {$gates eq "up"} {
            set sd_channel $index
            set gate_channel [expr {$index + 1}]
        } else {
            set sd_channel [expr {$index + 1}]
            set gate_channel $index
        }
        foreach member [dict get $row members] {
            set x [dict get $member x]
            if {[dict get $member kind] eq "tap"} {
                lappend pins [dict create net [dict get $tap_nets [dict get $row kind]] \
                    x $x channel $sd_channel row $index depth $::rows::tap_overlap]
                continue
            }
            set geometry [dict get $member geometry]
            lassign [dict get $member nets] drain gate source
            if {[dict get $member side] eq "r" && [dict get $member nf] % 2} {
                lassign [list $source $drain] drain source
            }
            set k 0
            foreach cx [dict get $geometry sd] {
                set net [expr {$k % 2 ? $source : $drain}]
                lappend pins [dict create net $net x [expr {$x + $cx}] channel $sd_channel \
                    row $index depth $::rows::stub_overlap]
                incr k
            }
            lassign [dict get $geometry body] bx0 by0 bx1 by1
            set gy [dict get $geometry gate_y]
            set depth [expr {$gates eq "up" ? $gy - $by0 : $by1 - $gy}]
            foreach gx [dict get $geometry gates] {
                lappend pins [dict create net $gate x [expr {$x + $gx}] channel $gate_channel \
                    row $index depth $depth]
            }
        }
    }
}

# Find free column slots for a net near x, mirrored for twins
proc rows::find_slots {net span preferred} {
    variable taken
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
            if {[dict exists $taken $k]} {
                foreach other [dict get $taken $k] {
                    if {[lindex $other 0] <= [lindex $span 1] && [lindex $span 0] <= [lindex $other 1]} {
                        set free 0
                    }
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
        if {[dict exists $columns $net]} {
            continue
        }
        set xs [lsort -integer [dict get $xs_of $net]]
        if {$net in $power} {
            set preferred [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]]
        } else {
            set preferred [lindex $xs [expr {[llength $xs] / 2}]]
        }
        add_column $net $span $preferred
    }
}

proc rows::base_net {part} {
    return [lindex [split $part /] 0]
}

# Name the track part that a pin lands on
proc rows::pin_part {pin} {
    variable splits
    set net [dict get $pin net]
    set channel [dict get $pin channel]
    if {[dict exists $splits $channel] && $net in [dict get $splits $channel]} {
        return $net/[expr {[dict get $pin row] < $channel ? "lower" : "upper"}]
    }
    return $net
}

proc rows::mirror_part {part} {
    set pieces [split $part /]
    lset pieces 0 [mirror_name [lindex $pieces 0]]
    return [join $pieces /]
}

proc rows::item_start {segments} {
    return [tcl::mathfunc::min {*}[lmap segment $segments {lindex $segment 1}]]
}

# Pack the nets of one channel onto tracks, or name the nets that block each other
proc rows::pack_channel {channel} {
    variable pins
    variable columns
    variable track_end
    variable track_gap
    variable stub_conflict

    # Measure every net part in the channel
    set spans {}
    set from_below {}
    set from_above {}
    foreach pin $pins {
        if {[dict get $pin channel] != $channel} {
            continue
        }
        set part [pin_part $pin]
        set x [dict get $pin x]
        dict lappend spans $part $x
        if {[dict get $pin row] < $channel} {
            lappend from_below [list $part $x]
        } else {
            lappend from_above [list $part $x]
        }
    }
    dict for {part xs} $spans {
        set net [base_net $part]
        if {[dict exists $columns $net]} {
            foreach column [dict get $columns $net] {
                lassign $column x first last
                if {$first <= $channel && $channel <= $last} {
                    lappend xs $x
                }
            }
        }
        dict set spans $part [list [expr {[tcl::mathfunc::min {*}$xs] - $track_end}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $track_end}]]
    }

    # Share a track between twins that do not overlap
    set items {}
    set item_of {}
    foreach part [lsort [dict keys $spans]] {
        if {[dict exists $item_of $part]} {
            continue
        }
        set twin [mirror_part $part]
        set segments [list [list $part {*}[dict get $spans $part]]]
        if {$twin ne $part && [dict exists $spans $twin]} {
            lassign [dict get $spans $part] a0 a1
            lassign [dict get $spans $twin] b0 b1
            if {$a1 + $track_gap <= $b0 || $b1 + $track_gap <= $a0} {
                lappend segments [list $twin $b0 $b1]
                dict set item_of $twin [llength $items]
            }
        }
        dict set item_of $part [llength $items]
        lappend items $segments
    }

    # Keep stubs from above clear of stubs from below
    set below_of {}
    set sides {}
    foreach upper $from_above {
        lassign $upper part_a xa
        dict set sides [dict get $item_of $part_a] above 1
        foreach lower $from_below {
            lassign $lower part_b xb
            if {$part_a ne $part_b && abs($xa - $xb) < $stub_conflict} {
                set ia [dict get $item_of $part_a]
                set ib [dict get $item_of $part_b]
                if {$ia == $ib} {
                    error_out "channel $channel: nets $part_a and $part_b cross on one track"
                }
                dict set below_of $ia $ib 1
            }
        }
    }
    foreach lower $from_below {
        dict set sides [dict get $item_of [lindex $lower 0]] below 1
    }

    # Pack from the left edge, each twin next to the other
    set track_of {}
    set tracks {}
    set previous {}
    set left [llength $items]
    while {$left > 0} {
        set ready {}
        for {set i 0} {$i < [llength $items]} {incr i} {
            if {[dict exists $track_of $i]} {
                continue
            }
            set free 1
            if {[dict exists $below_of $i]} {
                foreach j [dict keys [dict get $below_of $i]] {
                    if {![dict exists $track_of $j]} {
                        set free 0
                    }
                }
            }
            if {$free} {
                set part [lindex $items $i 0 0]
                set start [item_start [lindex $items $i]]
                set twin_part [mirror_part $part]
                set twin -1
                set order 0
                if {[dict exists $item_of $twin_part]} {
                    set twin [dict get $item_of $twin_part]
                }

                # Let overlapping twins take turns at the lower track, channel by channel
                if {$twin >= 0 && $twin != $i} {
                    set start [expr {min($start, [item_start [lindex $items $twin]])}]
                    set order [expr {([string compare $part $twin_part] < 0) ^ ($channel % 2)}]
                }
                lappend ready [list [expr {$twin in $previous ? 0 : 1}] $start $order $i]
            }
        }
        if {[llength $ready] == 0} {
            set stuck {}
            dict for {i both} $sides {
                if {![dict exists $track_of $i] && [dict size $both] == 2} {
                    foreach segment [lindex $items $i] {
                        lappend stuck [base_net [lindex $segment 0]]
                    }
                }
            }
            return [list stuck [lsort -unique $stuck]]
        }
        set track {}
        set placed {}
        foreach entry [lsort -index 0 -integer [lsort -index 1 -integer [lsort -index 2 -integer $ready]]] {
            set i [lindex $entry 3]
            set fits 1
            foreach segment [lindex $items $i] {
                lassign $segment part x0 x1
                foreach other $track {
                    lassign $other - o0 o1
                    if {$x0 < $o1 + $track_gap && $o0 < $x1 + $track_gap} {
                        set fits 0
                    }
                }
            }
            if {$fits} {
                lappend track {*}[lindex $items $i]
                lappend placed $i
                dict set track_of $i [llength $tracks]
                incr left -1
            }
        }
        lappend tracks $track
        set previous $placed
    }
    return [list tracks $tracks]
}

proc rows::has_column {net channel} {
    variable columns
    if {[dict exists $columns $net]} {
        foreach column [dict get $columns $net] {
            lassign $column x first last
            if {$first <= $channel && $channel <= $last} {
                return 1
            }
        }
    }
    return 0
}

# Route one channel, splitting nets whose stubs block each other
proc rows::route_channel {channel} {
    variable splits
    variable pins
    dict set splits $channel {}
    while 1 {
        lassign [pack_channel $channel] kind result
        if {$kind eq "tracks"} {
            return $result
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

# Stack channels and rows from the bottom up
proc rows::place_y {} {
    variable rows
    variable channels
    variable edge_clear
    variable track_pitch
    variable track_width
    variable row_gap
    variable well_gap

    set count [llength $rows]
    set channels {}
    for {set channel 0} {$channel <= $count} {incr channel} {
        lappend channels [dict create tracks [route_channel $channel]]
    }

    set y 0
    for {set channel 0} {$channel <= $count} {incr channel} {
        set tracks [dict get [lindex $channels $channel] tracks]
        set number [llength $tracks]
        if {$number > 0} {
            set height [expr {2 * $edge_clear + ($number - 1) * $track_pitch + $track_width}]
        } else {
            set height 0
        }
        if {$channel > 0 && $channel < $count} {
            set below [dict get [lindex $rows [expr {$channel - 1}]] kind]
            set above [dict get [lindex $rows $channel] kind]
            set floor [expr {$below eq $above ? $row_gap : $well_gap}]
            set height [expr {max($height, $floor)}]
        }
        set centers {}
        for {set i 0} {$i < $number} {incr i} {
            lappend centers [expr {$y + $edge_clear + $i * $track_pitch + $track_width / 2}]
        }
        lset channels $channel [dict create tracks $tracks centers $centers bottom $y top [expr {$y + $height}]]
        set y [expr {$y + $height}]
        if {$channel == $count} {
            break
        }

        # Place the row above
        set row [lindex $rows $channel]
        set near 0
        set far 0
        foreach member [dict get $row members] {
            lassign [member_depths $member [dict get $row gates] [dict get $row tap_height]] n f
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

proc rows::paint_box {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# Draw a substrate or well tap as a column of contacts up to metal1
proc rows::draw_tap {kind x y0 y1} {
    if {$kind eq "n"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    paint_box $diffusion [expr {$x - 29}] $y0 [expr {$x + 29}] $y1
    paint_box $contact [expr {$x - 17}] [expr {$y0 + 24}] [expr {$x + 17}] [expr {$y1 - 24}]
    paint_box li [expr {$x - 17}] [expr {$y0 + 8}] [expr {$x + 17}] [expr {$y1 - 8}]
    paint_box mcon [expr {$x - 17}] [expr {$y0 + 24}] [expr {$x + 17}] [expr {$y1 - 24}]
    paint_box m1 [expr {$x - 23}] [expr {$y0 + 12}] [expr {$x + 23}] [expr {$y1 - 12}]
}

# Find the tracks of a net part, or of every part of a net
proc rows::track_centers {channel name {whole 0}} {
    variable channels
    set entry [lindex $channels $channel]
    set found {}
    foreach track [dict get $entry tracks] center [dict get $entry centers] {
        foreach segment $track {
            set part [lindex $segment 0]
            if {$part eq $name || $whole && [base_net $part] eq $name} {
                lappend found $center
            }
        }
    }
    return $found
}

proc rows::draw {top} {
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
    variable well_margin
    variable stub_conflict

    load $top
    box values 0 0 0 0

    # Place devices and draw taps
    set wells {}
    foreach row $rows {
        set gates [dict get $row gates]
        set sd_y [dict get $row sd_y]
        set sign [expr {$gates eq "up" ? 1 : -1}]
        foreach member [dict get $row members] {
            set x [dict get $member x]
            if {[dict get $member kind] eq "tap"} {
                set far [expr {$sd_y + $sign * [dict get $row tap_height]}]
                draw_tap [dict get $row kind] $x [expr {min($sd_y, $far)}] [expr {max($sd_y, $far)}]
                continue
            }
            set geometry [dict get $member geometry]
            lassign [dict get $geometry body] bx0 by0 bx1 by1
            set y [expr {$gates eq "up" ? $sd_y - $by0 : $sd_y - $by1}]
            box values $x $y $x $y
            getcell [dict get $geometry cell] child 0 0 parent $x $y
            identify [dict get $member name]
        }
        if {[dict get $row kind] eq "p"} {
            set members [dict get $row members]
            set left [tcl::mathfunc::min {*}[lmap member $members {expr {[dict get $member x] - [dict get $member half]}}]]
            set right [tcl::mathfunc::max {*}[lmap member $members {expr {[dict get $member x] + [dict get $member half]}}]]
            lappend wells [list [expr {$left - $well_margin}] [dict get $row bottom] [expr {$right + $well_margin}] [dict get $row top]]
        }
    }

    # Draw one n-well over the pMOS rows
    if {[llength $wells]} {
        lassign [extent $wells] x0 y0 x1 y1
        paint_box nwell $x0 $y0 $x1 $y1
    }

    # Draw stubs
    set half_stub [expr {$stub_width / 2}]
    set half_via [expr {$via1_size / 2}]
    set landings {}
    foreach pin $pins {
        set channel [dict get $pin channel]
        set row [lindex $rows [dict get $pin row]]
        set x [dict get $pin x]
        set ty [lindex [track_centers $channel [pin_part $pin]] 0]
        set sign [expr {[dict get $row gates] eq "up" ? 1 : -1}]
        set start [expr {[dict get $row sd_y] + $sign * [dict get $pin depth]}]
        if {[dict get $pin row] < $channel} {
            paint_box m1 [expr {$x - $half_stub}] $start [expr {$x + $half_stub}] [expr {$ty + $half_via}]
        } else {
            paint_box m1 [expr {$x - $half_stub}] [expr {$ty - $half_via}] [expr {$x + $half_stub}] $start
        }
        dict lappend landings $ty $x
    }

    # Merge via1 where stubs land side by side
    dict for {ty xs} $landings {
        set cluster {}
        foreach x [concat [lsort -integer $xs] end] {
            if {[llength $cluster] && ($x eq "end" || $x - [lindex $cluster end] >= $stub_conflict)} {
                set x0 [lindex $cluster 0]
                set x1 [lindex $cluster end]
                if {$x1 > $x0} {
                    paint_box m1 [expr {$x0 - $half_stub}] [expr {$ty - $half_via}] [expr {$x1 + $half_stub}] [expr {$ty + $half_via}]
                }
                paint_box via1 [expr {$x0 - $half_via}] [expr {$ty - $half_via}] [expr {$x1 + $half_via}] [expr {$ty + $half_via}]
                set cluster {}
            }
            lappend cluster $x
        }
    }

    # Draw tracks
    set half_track [expr {$track_width / 2}]
    set channel 0
    foreach entry $channels {
        foreach track [dict get $entry tracks] center [dict get $entry centers] {
            foreach segment $track {
                lassign $segment net x0 x1
                paint_box m2 $x0 [expr {$center - $half_track}] $x1 [expr {$center + $half_track}]
            }
        }
        incr channel
    }

    # Draw columns and via2
    set half_column [expr {$column_width / 2}]
    set half_via2 [expr {$via2_size / 2}]
    dict for {net list} $columns {
        foreach column $list {
            lassign $column x first last
            set ys {}
            for {set channel $first} {$channel <= $last} {incr channel} {
                foreach ty [track_centers $channel $net 1] {
                    lappend ys $ty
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

    # Label one track of each net
    set labelled {}
    set channel 0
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
        incr channel
    }
    foreach net [dict get $design ports] {
        if {![dict exists $labelled $net]} {
            error_out "port $net has no track to carry its label"
        }
    }
}

# Plan and draw the block
proc rows::build {top spec} {
    variable design
    variable prefix
    set design $spec
    set prefix $top
    place_x
    collect_pins
    choose_columns
    place_y
    report
    draw $top
}

# Log the tracks and columns
proc rows::report {} {
    variable channels
    variable columns
    set channel 0
    foreach entry $channels {
        set names [lmap track [dict get $entry tracks] {join [lmap segment $track {lindex $segment 0}] +}]
        puts "channel $channel: [llength $names] tracks: [join $names {, }]"
        incr channel
    }
    dict for {net list} $columns {
        puts "column $net: [join [lmap column $list {format {x %d channels %d-%d} {*}$column}] {; }]"
    }
}
