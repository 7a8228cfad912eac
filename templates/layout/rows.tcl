# Row placement and channel routing

namespace eval rows {
    # Lengths are in Magic's internal units of 5 nm, not in lambda.
    # Tracks and stubs are drawn narrower than the via pads, which are
    # widened along the wire, to keep the side coupling between wires low.
    variable track_width 40
    variable track_pitch 84
    variable track_end 40
    variable track_gap 28
    variable stub_width 46
    variable stub_conflict 92
    variable stub_overlap 20
    variable tap_overlap 40
    variable via1_size 52
    variable via1_surround 6
    variable via2_size 56
    variable via2_surround 9
    variable via3_size 64
    variable bridge_width 66
    variable column_width 66
    variable column_pitch 130
    variable column_min_length 146
    variable edge_clear 28
    variable fast_space 28
    variable element_gap 60
    variable row_gap 60
    variable well_gap 80

    # Unlike neighbours in a row stand apart by the n-well enclosure of
    # pMOS diffusion plus the n-well spacing to nMOS diffusion, and wells
    # that are not merged by the n-well spacing
    variable well_space 108
    variable well_spacing 254

    variable tap_half 29
    variable tap_min_height 84

    # Twins that cross swap tracks on the axis, where one of them steps and
    # the other bridges. A wide gap to the tracks beside a crossing keeps
    # that unequal stretch from coupling to its neighbours.
    variable crossing_space 196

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
    variable reserved {}
    variable reach 0
    variable splits {}
    variable whole {}
    variable channels {}
    variable turns {}
    variable pads {}
    variable anchors {}
}

proc rows::error_out {message} {
    return -code error -errorcode {LAYOUT} $message
}

# Read the rectangles of a saved cell, by layer, in internal units.
# Magic saves a cell at the coarsest grid that holds it, with a magscale
# line only where that grid is finer than lambda, so scale every cell.
proc rows::read_mag {path} {
    set in [open $path r]
    set text [read $in]
    close $in
    lassign [tech lambda] lambda_units internal_units
    set numerator $internal_units
    set denominator $lambda_units
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> file_units file_per]} {
        set numerator [expr {$internal_units * $file_units}]
        set denominator [expr {$lambda_units * $file_per}]
    }
    set layers {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            set rect {}
            foreach value [list $x0 $y0 $x1 $y1] {
                if {$value * $numerator % $denominator} {
                    error_out "cell [file rootname [file tail $path]] lies off the internal grid"
                }
                lappend rect [expr {$value * $numerator / $denominator}]
            }
            dict lappend layers $layer $rect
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
proc rows::device_cell {model w l nf gates {turned 0}} {
    variable cells
    variable prefix
    set finger [format %.3f [expr {double($w) / $nf}]]
    set top [expr {$gates eq "up"}]
    set bottom [expr {!$top}]
    if {$turned} {
        set gates turned_$gates
        set top 1
        set bottom 1
    }

    # Name the cell here, because the generator's own short hash of the
    # parameters can give two different devices the same name
    set short [string map {sky130_fd_pr__ "" _01v8 ""} $model]
    set name [format {%s_%s_w%d_l%d_f%d_%s} $prefix $short \
        [expr {round($finger * 1000)}] [expr {round($l * 1000)}] $nf $gates]
    if {[dict exists $cells $name]} {
        return [dict get $cells $name]
    }
    set parameters [magic::gencell_defaults $model sky130 \
        [dict create w $finger l $l nf $nf m 1 guard 0 topc $top botc $bottom]]

    # Cover only the channel end of each diffusion contact in metal1, where
    # the stub lands. Full-length strips add side coupling between source
    # and drain on wide fingers, and the local interconnect below carries
    # the current along the finger.
    if {!$turned} {
        set anchor [expr {$gates eq "up" ? "+" : "-"}]
        dict set parameters viasrc ${anchor}1
        dict set parameters viadrn ${anchor}1
    }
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
    set gate_ys {}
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
                    lappend gate_ys [expr {($y0 + $y1) / 2}]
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
    set geometry [dict create cell $name turned 0 \
        sd $contacts gates $gate_x gate_y $gate_y \
        body [list $bx0 $by0 $bx1 $by1] bbox [extent $all] finger $finger]

    # A turned device stands a quarter turn round, with its gate contacts
    # left and right and its diffusion contacts above and below. Its drain
    # faces the source and drain channel unless the device is swapped.
    if {$turned} {
        lassign [extent $all] ax0 ay0 ax1 ay1
        if {$gates eq "turned_down"} {
            set geometry [dict create cell $name turned 90 \
                sd [lmap x $contacts {expr {-$x}}] gates [lsort -unique -integer $gate_ys] \
                body [list $by0 [expr {-$bx1}] $by1 [expr {-$bx0}]] \
                bbox [list $ay0 [expr {-$ax1}] $ay1 [expr {-$ax0}]] finger $finger]
        } else {
            set geometry [dict create cell $name turned 270 \
                sd $contacts gates [lsort -unique -integer [lmap y $gate_ys {expr {-$y}}]] \
                body [list [expr {-$by1}] $bx0 [expr {-$by0}] $bx1] \
                bbox [list [expr {-$ay1}] $ax0 [expr {-$ay0}] $ax1] finger $finger]
        }
    }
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

# Tell whether a device faces its gate to the source and drain channel of
# its row, as the design's flipped list names it or its twin
proc rows::flipped {name} {
    variable design
    if {![dict exists $design flipped]} {
        return 0
    }
    set listed [dict get $design flipped]
    return [expr {$name in $listed || [mirror_name $name] in $listed}]
}

# Give the device type that a tap serves: n for a substrate tap, p for a
# well tap, or nothing for a device
proc rows::tap_type {name kind} {
    switch -- $name {
        tap {
            if {$kind eq "mixed"} {
                error_out "a mixed row takes ptap and ntap as its taps, not tap"
            }
            return $kind
        }
        ptap {
            return n
        }
        ntap {
            return p
        }
    }
    return ""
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
        set type [tap_type $name $kind]
        if {$type ne ""} {
            lappend members [dict create kind tap name $name type $type side $side position $position half $tap_half]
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
        set type [expr {[string match "*_pfet_*" $model] ? "p" : "n"}]
        if {$kind ne "mixed" && $type ne $kind} {
            error_out "device $name ($model) stands in a row of ${kind}MOS devices"
        }
        # Turn a single finger on the axis, so that its contacts lie
        # symmetric about the axis. A device whose drain and source are
        # twins stays upright instead, with one twin on each side. More
        # fingers would put both twins on both sides of the axis, where
        # their tracks cannot cross.
        set nf [dict get $size nf]
        lassign [dict get $table $name] drain gate source
        set bridging [expr {$side eq "c" && $drain ne $source && [mirror_name $drain] eq $source}]
        if {$bridging && $nf != 1} {
            error_out "device $name joins twins $drain and $source on the axis, so it must have one finger, not $nf"
        }
        set turned [expr {$side eq "c" && $nf == 1 && !$bridging}]
        set facing $gates
        set flipped [flipped $name]
        if {$flipped} {
            if {$side eq "c"} {
                error_out "device $name stands on the axis, where it cannot face the source and drain channel"
            }
            set turned 0
            set facing [expr {$gates eq "up" ? "down" : "up"}]
        }
        set geometry [device_cell $model [dict get $size w] [dict get $size l] [dict get $size nf] $facing $turned]
        lassign [dict get $geometry body] bx0 by0 bx1 by1
        if {$turned} {
            set bx0 [lindex [dict get $geometry bbox] 0]
            set bx1 [lindex [dict get $geometry bbox] 2]
        }
        lappend members [dict create kind device name $name type $type side $side position $position \
            half [expr {max(-$bx0, $bx1)}] finger [expr {$by1 - $by0}] flipped $flipped \
            geometry $geometry nf [dict get $size nf] nets [dict get $table $name]]
    }

    # Walk out from the axis, each half on its own. Neighbours of different
    # types stand apart by the well spacing, and the two halves do too
    # where they meet on the axis.
    set edges [dict create l 0 r 0]
    set types [dict create l "" r ""]
    set first {}
    foreach member $members {
        if {[dict get $member position] == 1} {
            dict set first [dict get $member type] 1
        }
    }
    set placed {}
    set last {}
    foreach member $members {
        set side [dict get $member side]
        set half [dict get $member half]
        set type [dict get $member type]
        if {$side eq "c"} {
            dict set member x 0
            dict set edges l [expr {-$half}]
            dict set edges r [expr {-$half}]
            dict set types l $type
            dict set types r $type
        } else {
            set previous [dict get $types $side]
            if {$previous eq "" && [dict size $first] > 1} {
                set gap [expr {$::rows::well_space / 2}]
            } elseif {$previous eq ""} {
                set gap [expr {$::rows::element_gap / 2}]
            } elseif {$previous eq $type} {
                set gap $::rows::element_gap
            } else {
                set gap $::rows::well_space
            }
            set x [expr {[dict get $edges $side] - $gap - $half}]

            # Push an aligned member out to its partner, taking a tap just
            # before it along, so that the tap still serves it
            set anchor [anchor_of [dict get $member name]]
            if {$anchor ne "" && -$x < $anchor} {
                set shift [expr {-$anchor - $x}]
                set x [expr {-$anchor}]
                if {[dict exists $last $side]} {
                    set before [lindex $placed [dict get $last $side]]
                    if {[dict get $before kind] eq "tap"} {
                        dict set before x [expr {[dict get $before x] + ($side eq "l" ? $shift : -$shift)}]
                        lset placed [dict get $last $side] $before
                    }
                }
            }
            dict set edges $side [expr {$x - $half}]
            dict set types $side $type
            dict set member x [expr {$side eq "l" ? $x : -$x}]
            dict set last $side [llength $placed]
        }
        dict set member row $index
        lappend placed $member
    }
    return $placed
}

# Number the runs of members of one type from left to right, so that a
# run of pMOS devices shares one well
proc rows::type_runs {members} {
    set ordered [lsort -integer -index 1 [lmap member $members {list $member [dict get $member x]}]]
    set runs {}
    set run 0
    set previous ""
    foreach item $ordered {
        set member [lindex $item 0]
        set type [dict get $member type]
        if {$previous ne "" && $type ne $previous} {
            incr run
        }
        set previous $type
        lappend runs [list [dict get $member x] $type $run]
    }
    return $runs
}

# List the wells of a row, one for each run of pMOS members, each as its
# x extent and how far it reaches out of and into the row from the source
# and drain edge
proc rows::islands {row} {
    variable well_margin
    set extents {}
    foreach member [dict get $row members] {
        lassign [member_depths $member [dict get $row gates]] near far

        # A tap ends at the source and drain edge, which a flipped pMOS
        # beside it does not cross, so the well must still enclose the tap there
        if {[dict get $member kind] eq "tap"} {
            set near $well_margin
        }
        dict set extents [dict get $member x] [list [expr {[dict get $member x] - [dict get $member half]}] \
            [expr {[dict get $member x] + [dict get $member half]}] $near $far]
    }
    set spans {}
    foreach entry [type_runs [dict get $row members]] {
        lassign $entry x type run
        if {$type ne "p"} {
            continue
        }
        lassign [dict get $extents $x] x0 x1 near far
        if {[dict exists $spans $run]} {
            lassign [dict get $spans $run] a0 a1 a2 a3
            set x0 [expr {min($x0, $a0)}]
            set x1 [expr {max($x1, $a1)}]
            set near [expr {max($near, $a2)}]
            set far [expr {max($far, $a3)}]
        }
        dict set spans $run [list $x0 $x1 $near $far]
    }
    return [lmap span [dict values $spans] {
        lassign $span x0 x1 near far
        list [expr {$x0 - $well_margin}] [expr {$x1 + $well_margin}] $near $far
    }]
}

# Tell whether the wells of two rows come closer along x than the well spacing
proc rows::wells_face {below above} {
    variable well_spacing
    foreach a [islands $below] {
        foreach b [islands $above] {
            if {[lindex $a 0] < [lindex $b 1] + $well_spacing && [lindex $b 0] < [lindex $a 1] + $well_spacing} {
                return 1
            }
        }
    }
    return 0
}

# Find where a tap is missing, as a position in the left list and the tap
# to put there, or nothing. A pMOS device needs a tap in its own well. A
# tap goes beyond a pair that the design's beside list keeps together.
proc rows::missing_tap {members kind} {
    variable tap_reach
    variable design
    set beside {}
    if {[dict exists $design beside]} {
        foreach {first second} [dict get $design beside] {
            dict set beside $first $second 1
            dict set beside $second $first 1
        }
    }
    set name_at {}
    foreach member $members {
        if {[dict get $member side] eq "l"} {
            dict set name_at [dict get $member position] [dict get $member name]
        }
    }
    set run_of {}
    foreach entry [type_runs $members] {
        lassign $entry x type run
        dict set run_of $x $run
    }
    foreach member $members {
        if {[dict get $member kind] eq "tap"} {
            continue
        }
        set x [dict get $member x]
        set type [dict get $member type]
        set taps {}
        foreach other $members {
            if {[dict get $other kind] eq "tap" && [dict get $other type] eq $type
                    && ($type eq "n" || [dict get $run_of [dict get $other x]] == [dict get $run_of $x])} {
                lappend taps [dict get $other x]
            }
        }
        set half [dict get $member half]
        set position [dict get $member position]
        foreach end [list [expr {$x - $half}] [expr {$x + $half}]] {
            set nearest [tcl::mathfunc::min 1e9 {*}[lmap tap $taps {expr {abs($tap - $end)}}]]
            if {$nearest <= $tap_reach} {
                continue
            }
            set tap [expr {$kind ne "mixed" ? "tap" : $type eq "n" ? "ptap" : "ntap"}]
            if {$position == 0} {
                return [list 0 $tap]
            }
            set step [expr {abs($end) > abs($x) ? 1 : -1}]
            set name [dict get $name_at $position]
            set next [expr {$position + $step}]
            if {[dict exists $name_at $next] && [dict exists $beside $name [dict get $name_at $next]]} {
                set position $next
            }
            return [list [expr {$step > 0 ? $position : $position - 1}] $tap]
        }
    }
    return {}
}

# Give the distance from the axis that a member must reach to stand over
# or under its partner in the design's aligned list, or nothing
proc rows::anchor_of {name} {
    variable anchors
    if {[dict exists $anchors $name]} {
        return [dict get $anchors $name]
    }
    return ""
}

# Place every row along x, symmetric about x = 0. Aligned partners push
# each other out to the larger of their distances from the axis, so place
# the rows again until no partner moves. Each half keeps its own anchors,
# since twins of unequal size leave the halves unequal.
proc rows::place_x {} {
    variable design
    variable rows
    variable anchors
    set anchors {}
    if {![dict exists $design aligned]} {
        place_rows
        return
    }
    for {set tries 0} {$tries < 20} {incr tries} {
        place_rows
        set reached {}
        foreach row $rows {
            foreach member [dict get $row members] {
                if {[dict get $member side] ne "c"} {
                    dict set reached [dict get $member name] [expr {abs([dict get $member x])}]
                }
            }
        }
        set wanted {}
        foreach {member partner} [dict get $design aligned] {
            foreach pair [list [list $member $partner] [list [mirror_name $member] [mirror_name $partner]]] {
                foreach name $pair {
                    if {![dict exists $reached $name]} {
                        error_out "aligned member $name stands in no row, or on the axis"
                    }
                }
                set x [expr {max([dict get $reached [lindex $pair 0]], [dict get $reached [lindex $pair 1]])}]
                dict set wanted [lindex $pair 0] $x
                dict set wanted [lindex $pair 1] $x
            }
        }
        if {$wanted eq $anchors} {
            return
        }
        set anchors $wanted
    }
    error_out "aligned members keep pushing each other out"
}

# Place each row once, with the anchors found so far
proc rows::place_rows {} {
    variable rows
    variable tap_min_height

    set rows {}
    set index 0
    foreach spec [share_members] {
        lassign $spec kind gates center left
        set members [tapped_members $index $kind $gates $center $left]

        # Make each tap as tall as the devices that it serves, a well tap
        # only as tall as those in its own well
        set run_of {}
        foreach entry [type_runs $members] {
            lassign $entry x type run
            dict set run_of $x $run
        }
        set placed {}
        foreach member $members {
            if {[dict get $member kind] eq "tap"} {
                set type [dict get $member type]
                set height $tap_min_height
                foreach other $members {
                    if {[dict exists $other finger] && [dict get $other type] eq $type
                            && ($type eq "n" || [dict get $run_of [dict get $other x]] == [dict get $run_of [dict get $member x]])} {
                        set height [expr {max($height, [dict get $other finger])}]
                    }
                }
                dict set member height $height
            }
            lappend placed $member
        }
        lappend rows [dict create kind $kind gates $gates members $placed]
        incr index
    }
}

# Measure and place the members of one row, adding taps until every device
# is near one
proc rows::tapped_members {index kind gates center left} {
    for {set tries 0} {$tries < 20} {incr tries} {
        set members [row_members $index $kind $gates $center $left]
        set missing [missing_tap $members $kind]
        if {[llength $missing] == 0} {
            return $members
        }
        lassign $missing position tap
        set left [linsert $left $position $tap]
    }
    error_out "row $index: taps cannot be placed close enough to every device"
}

# Measure the half width and the height of a row's members
proc rows::row_size {members gates} {
    set width 0
    set near 0
    set far 0
    foreach member $members {
        set width [expr {max($width, abs([dict get $member x]) + [dict get $member half])}]
        if {[dict get $member kind] eq "tap"} {
            continue
        }
        lassign [member_depths $member $gates] n f
        set near [expr {max($near, $n)}]
        set far [expr {max($far, $f)}]
    }
    return [list $width [expr {$near + $far}]]
}

# Hand each shared member, in the order given, to the outer end of the row
# that it leaves narrowest, among the rows that it makes no taller where
# there are such. Return the floorplan with the shared members in place.
proc rows::share_members {} {
    variable design
    set floorplan [dict get $design floorplan]
    if {![dict exists $design shared]} {
        return $floorplan
    }
    foreach {indices names} [dict get $design shared] {
        foreach name $names {
            set best {}
            foreach index $indices {
                lassign [lindex $floorplan $index] kind gates center left
                lassign [row_size [tapped_members $index $kind $gates $center $left] $gates] width height
                set trial [concat $left [list $name]]
                lassign [row_size [tapped_members $index $kind $gates $center $trial] $gates] wider taller
                lappend best [list [expr {$taller > $height}] $wider $index $trial]
            }
            set best [lsort -integer -index 0 [lsort -integer -index 1 $best]]
            lassign [lindex $best 0] - - index trial
            lset floorplan $index 3 $trial
        }
    }
    return $floorplan
}

# Measure how far a member reaches out of the row's source and drain edge, and into the row
proc rows::member_depths {member gates} {
    if {[dict get $member kind] eq "tap"} {
        return [list 0 [dict get $member height]]
    }
    set geometry [dict get $member geometry]
    lassign [dict get $geometry body] bx0 by0 bx1 by1
    lassign [dict get $geometry bbox] x0 y0 x1 y1

    # Sink a flipped member into its row until its gate contact stops at the
    # source and drain edge, so that the channel there does not move out
    if {[dict get $member flipped]} {
        return [list 0 [expr {$y1 - $y0}]]
    }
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
                lappend pins [dict create net [dict get $tap_nets [dict get $member type]] \
                    x $x channel $sd_channel row $index depth $::rows::tap_overlap \
                    far [expr {[dict get $member height] - $::rows::tap_overlap}] far_channel $gate_channel]
                continue
            }
            set geometry [dict get $member geometry]
            lassign [dict get $member nets] drain gate source
            set swapped [dict get $design swap_drains]
            set name [dict get $member name]
            if {$name in $swapped || [mirror_name $name] in $swapped} {
                lassign [list $source $drain] drain source
            }
            if {[dict get $member side] eq "r" && [dict get $member nf] % 2} {
                lassign [list $source $drain] drain source
            }
            if {[dict get $geometry turned]} {
                lappend pins {*}[turned_pins $member $index $gates $sd_channel $gate_channel $drain $gate $source]
                continue
            }
            if {[dict get $member flipped]} {
                lappend pins {*}[flipped_pins $member $index $gates $sd_channel $gate_channel $drain $gate $source]
                continue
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

# Move a tap to the gate side of its row where its supply has pins of
# devices there and none on the source and drain side, which spares that
# side a supply track
proc rows::move_taps {} {
    variable pins
    set device_pins {}
    foreach pin $pins {
        if {![dict exists $pin far]} {
            dict set device_pins [dict get $pin net] [dict get $pin channel] 1
        }
    }
    set moved {}
    foreach pin $pins {
        if {[dict exists $pin far]} {
            set net [dict get $pin net]
            if {![dict exists $device_pins $net [dict get $pin channel]]
                    && [dict exists $device_pins $net [dict get $pin far_channel]]} {
                dict set pin channel [dict get $pin far_channel]
                dict set pin depth [dict get $pin far]
            }
            set pin [dict remove $pin far far_channel]
        }
        lappend moved $pin
    }
    set pins $moved
}

# List the pins of a turned device: the diffusion contact nearer the row
# edge goes to the source and drain channel, the other one and both gate
# contacts go to the gate channel
proc rows::turned_pins {member index gates sd_channel gate_channel drain gate source} {
    set geometry [dict get $member geometry]
    set x [dict get $member x]
    lassign [dict get $geometry body] bx0 by0 bx1 by1
    set pins {}
    foreach cy [dict get $geometry sd] net [list $drain $source] {
        set depth [expr {$gates eq "up" ? $cy - $by0 : $by1 - $cy}]
        set near [expr {$depth < ($by1 - $by0) / 2}]
        lappend pins [dict create net $net x $x channel [expr {$near ? $sd_channel : $gate_channel}] \
            row $index depth $depth]
    }
    set middle [expr {($by1 - $by0) / 2}]
    foreach gx [dict get $geometry gates] {
        lappend pins [dict create net $gate x [expr {$x + $gx}] channel $gate_channel row $index depth $middle]
    }
    return $pins
}

# List the pins of a flipped member: its gate contacts go to the source and
# drain channel of the row, its diffusion contacts to the gate channel. Each
# depth runs from the row's source and drain edge to where the stub starts.
proc rows::flipped_pins {member index gates sd_channel gate_channel drain gate source} {
    variable stub_overlap
    set geometry [dict get $member geometry]
    set x [dict get $member x]
    lassign [dict get $geometry body] bx0 by0 bx1 by1
    lassign [dict get $geometry bbox] x0 y0 x1 y1
    set gy [dict get $geometry gate_y]
    if {$gates eq "down"} {
        set sd_depth [expr {$y1 - $by0 - $stub_overlap}]
        set gate_depth [expr {$y1 - $gy}]
    } else {
        set sd_depth [expr {$by1 - $y0 - $stub_overlap}]
        set gate_depth [expr {$gy - $y0}]
    }
    set pins {}
    set k 0
    foreach cx [dict get $geometry sd] {
        lappend pins [dict create net [expr {$k % 2 ? $source : $drain}] x [expr {$x + $cx}] \
            channel $gate_channel row $index depth $sd_depth]
        incr k
    }
    foreach gx [dict get $geometry gates] {
        lappend pins [dict create net $gate x [expr {$x + $gx}] channel $sd_channel \
            row $index depth $gate_depth]
    }
    return $pins
}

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

proc rows::base_net {part} {
    return [lindex [split $part /] 0]
}

# Name the track part that a pin lands on
proc rows::pin_part {pin} {
    variable splits
    variable whole
    set net [dict get $pin net]
    set channel [dict get $pin channel]
    set part $net
    if {[dict exists $whole $net] && $channel != [dict get $whole $net]} {
        append part [expr {[dict get $pin x] < 0 ? "/left" : "/right"}]
    }
    if {[dict exists $splits $channel] && $net in [dict get $splits $channel]} {
        append part [expr {[dict get $pin row] < $channel ? "/lower" : "/upper"}]
    }
    return $part
}

proc rows::mirror_part {part} {
    set pieces [split $part /]
    lset pieces 0 [mirror_name [lindex $pieces 0]]
    set pieces [lmap piece $pieces {string map {left right right left} $piece}]
    return [join $pieces /]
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

# Find the nearest pair of metal3 slots that a crossing can use in a channel,
# preferring slots whose neighbours carry no column there
proc rows::crossing_slot {channel used} {
    variable reach
    set fallback ""
    for {set k 1} {$k <= $reach + 4} {incr k} {
        if {$k in $used || ![slot_free $k $channel] || ![slot_free -$k $channel]} {
            continue
        }
        if {$fallback eq ""} {
            set fallback $k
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

# Choose which twin of each crossing takes the lower track left of the axis,
# or return the nets whose stubs leave no choice
proc rows::orient_crossings {items clashes} {
    set item_of [item_index $items]
    set stuck {}
    set index 0
    foreach item $items {
        if {[dict get $item kind] eq "cross"} {
            set low ""
            foreach candidate [dict get $item parts] {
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

# Rate each item 0, 1 or 2 as its stubs and columns come from below, from
# both sides or from above
proc rows::item_leans {channel items ends} {
    variable columns
    set leans {}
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
                    if {$first < $channel && $channel <= $last} {
                        incr from_below
                    }
                    if {$first <= $channel && $channel < $last} {
                        incr from_above
                    }
                }
            }
        }
        lappend leans [expr {$from_above == 0 ? 0 : $from_below == 0 ? 2 : 1}]
    }
    return $leans
}

# Pack the nets of one channel onto tracks, or name the nets that block each other
proc rows::pack_channel {channel} {
    variable track_gap

    lassign [channel_ends $channel] xs_of ends
    set clashes [stub_clashes $ends]
    lassign [orient_crossings [group_items $channel $xs_of] $clashes] items stuck
    if {[llength $stuck]} {
        return [list stuck [lsort -unique $stuck]]
    }
    set below_of [order_items $channel $items $ends $clashes]
    set leans [item_leans $channel $items $ends]

    # Fill tracks from the bottom, a crossing taking two at once
    set top_of {}
    set lower_of {}
    set tracks {}
    set forced {}
    set left [llength $items]
    while {$left > 0 || [llength $forced]} {
        set track $forced
        set forced {}
        set ready {}
        set index 0
        foreach item $items lean $leans {
            if {![dict exists $top_of $index]} {
                set free 1
                if {[dict exists $below_of $index]} {
                    foreach need [dict keys [dict get $below_of $index]] {
                        if {![dict exists $top_of $need] || [dict get $top_of $need] >= [llength $tracks]} {
                            set free 0
                        }
                    }
                }
                if {$free} {
                    lassign [lindex [dict get $item segments] 0] - x0 x1
                    lappend ready [list $lean [expr {$x0 - $x1}] $index]
                }
            }
            incr index
        }
        foreach entry [lsort -index 0 -integer [lsort -index 1 -integer $ready]] {
            set index [lindex $entry 2]
            set item [lindex $items $index]
            set fits 1
            foreach segment [dict get $item segments] {
                lassign $segment - x0 x1
                foreach other $track {
                    lassign $other - o0 o1
                    if {$x0 < $o1 + $track_gap && $o0 < $x1 + $track_gap} {
                        set fits 0
                    }
                }
            }
            if {$fits} {
                lappend track {*}[dict get $item segments]
                dict set top_of $index [llength $tracks]
                dict set lower_of $index [llength $tracks]
                incr left -1
                if {[dict get $item kind] eq "cross"} {
                    lappend forced {*}[dict get $item segments]
                    dict set top_of $index [expr {[llength $tracks] + 1}]
                }
            }
        }

        # Name the nets with stubs on both sides among those left over
        if {[llength $track] == 0} {
            set index 0
            foreach item $items {
                if {![dict exists $top_of $index]} {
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
        lappend tracks $track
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

# Tell whether a pin of a part lands on the lower or the upper track of its item
proc rows::item_level {item part x} {
    if {[dict get $item kind] ne "cross"} {
        return 0
    }
    set on_low [expr {$part eq [dict get $item low]}]
    return [expr {$on_low == ($x < 0) ? 0 : 1}]
}

proc rows::has_column {net channel} {
    return [expr {[llength [column_xs $net $channel]] > 0}]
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
    variable design
    dict set splits $channel {}

    # Give a supply with pins on both sides a track on each side from the
    # start. Both tracks reach the supply columns, so they need no column of
    # their own, and their stubs block no signal.
    set sides {}
    foreach pin $pins {
        if {[dict get $pin channel] == $channel} {
            dict set sides [dict get $pin net] [expr {[dict get $pin row] < $channel}] 1
        }
    }
    foreach net [dict values [dict get $design tap_nets]] {
        if {[dict exists $sides $net] && [dict size [dict get $sides $net]] == 2} {
            dict lappend splits $channel $net
        }
    }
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
                if {[base_net $near] in $power || [base_net $near] eq [base_net $part]} {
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
        set edges {}
        foreach crossing $crossings {
            lappend edges [dict get $crossing lower] [expr {[dict get $crossing lower] + 2}]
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
