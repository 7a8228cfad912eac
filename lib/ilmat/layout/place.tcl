# Row placement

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

    # A tap named tap in a mixed row serves the device just inside it on
    # its own side, whose twin may be of the other type
    set members {}
    set inside {}
    foreach entry $names {
        lassign $entry name side position
        if {$kind eq "mixed" && $name eq "tap"} {
            if {![dict exists $inside $side]} {
                error_out "floorplan row $index has a tap with no device inside it"
            }
            set type [dict get $inside $side]
        } else {
            set type [tap_type $name $kind]
        }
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
        dict set inside $side $type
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

# Give the distance from the axis that a member must reach to stand over
# or under its partner in the design's aligned list, or nothing
proc rows::anchor_of {name} {
    variable anchors
    if {[dict exists $anchors $name]} {
        return [dict get $anchors $name]
    }
    return ""
}

# Give a device's drain and source as they stand in its row, swapped
# where the design swaps them and on the right of the axis where an odd
# finger count would otherwise put them in the same order as on the left
proc rows::drain_source {member} {
    variable design
    lassign [dict get $member nets] drain gate source
    set name [dict get $member name]
    set swapped [dict get $design swap_drains]
    if {$name in $swapped || [mirror_name $name] in $swapped} {
        lassign [list $source $drain] drain source
    }
    if {[dict get $member side] eq "r" && [dict get $member nf] % 2} {
        lassign [list $source $drain] drain source
    }
    return [list $drain $source]
}

# Give the channel that a member's diffusion contacts face
proc rows::contact_channel {member gates} {
    set up [expr {($gates eq "up") != [dict get $member flipped]}]
    return [expr {$up ? [dict get $member row] : [dict get $member row] + 1}]
}

# Find how much further from the axis than its partner a member must
# stand. Where both face one channel with their contacts, each of the
# member's contacts lands on a contact of its partner's on the same net
# where it can, so that no stubs from the two rows meet there; otherwise
# the centres line up.
proc rows::alignment {member partner gates_of} {
    set channel [contact_channel $member [dict get $gates_of [dict get $member row]]]
    if {$channel != [contact_channel $partner [dict get $gates_of [dict get $partner row]]]
            || [dict get $member geometry turned] || [dict get $partner geometry turned]} {
        return 0
    }
    set contacts {}
    foreach member_or_partner [list $member $partner] {
        lassign [drain_source $member_or_partner] drain source
        set k 0
        set list {}
        foreach cx [dict get $member_or_partner geometry sd] {
            lappend list [list $cx [expr {$k % 2 ? $source : $drain}]]
            incr k
        }
        lappend contacts $list
    }
    lassign $contacts own theirs
    set best ""
    foreach candidate $theirs {
        set shift [expr {[lindex $candidate 0] - [lindex $own 0 0]}]
        set lands 1
        foreach contact $own {
            lassign $contact cx net
            if {[lsearch -exact $theirs [list [expr {$cx + $shift}] $net]] < 0} {
                set lands 0
            }
        }
        if {$lands && ($best eq "" || abs($shift) < abs($best))} {
            set best $shift
        }
    }
    if {$best eq ""} {
        return 0
    }
    return [expr {[dict get $member side] eq "l" ? -$best : $best}]
}

# Place every row along x, symmetric about x = 0. Aligned partners push
# each other out until they stand over each other, so place the rows
# again until no partner moves. Each half keeps its own anchors, since
# twins of unequal size leave the halves unequal.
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
        set found {}
        set gates_of {}
        set index 0
        foreach row $rows {
            dict set gates_of $index [dict get $row gates]
            foreach member [dict get $row members] {
                if {[dict get $member side] ne "c"} {
                    dict set found [dict get $member name] $member
                }
            }
            incr index
        }

        # Push each member and its partner out until the member stands
        # its offset further out, through every pair that it belongs to
        set pairs {}
        set wanted {}
        foreach {member partner} [dict get $design aligned] {
            foreach pair [list [list $member $partner] [list [mirror_name $member] [mirror_name $partner]]] {
                foreach name $pair {
                    if {![dict exists $found $name]} {
                        error_out "aligned member $name stands in no row, or on the axis"
                    }
                    dict set wanted $name [expr {abs([dict get $found $name x])}]
                }
                lassign $pair first second
                lappend pairs [list $first $second \
                    [alignment [dict get $found $first] [dict get $found $second] $gates_of]]
            }
        }
        set moved 1
        while {$moved} {
            set moved 0
            foreach pair $pairs {
                lassign $pair first second offset
                set near [dict get $wanted $second]
                set far [dict get $wanted $first]
                if {$far < $near + $offset} {
                    dict set wanted $first [expr {$near + $offset}]
                    set moved 1
                } elseif {$near < $far - $offset} {
                    dict set wanted $second [expr {$far - $offset}]
                    set moved 1
                }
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
        lassign $spec kind gates center left options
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
        lappend rows [dict create kind $kind gates $gates members $placed options $options]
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
