# Taps and wells

# Give the device type that a tap serves: n for a substrate tap, p for a
# well tap, or nothing for a device
proc rows::tap_type {name kind} {
    switch -- $name {
        tap {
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

# Number the runs of members of one type from left to right, so that a
# run of pMOS devices shares one well. A gap wide enough for two wells
# with the well spacing between them also ends a run, so that no well
# spreads under the wiring of an empty stretch of the row.
proc rows::type_runs {members} {
    variable well_spacing
    variable well_margin
    set ordered [lsort -integer -index 1 [lmap member $members {list $member [dict get $member x]}]]
    set runs {}
    set run 0
    set previous ""
    foreach item $ordered {
        set member [lindex $item 0]
        set type [dict get $member type]
        set left [expr {[dict get $member x] - [dict get $member half]}]
        if {$previous ne "" && ($type ne $previous || $left - $edge > $well_spacing + 2 * $well_margin)} {
            incr run
        }
        set previous $type
        set edge [expr {[dict get $member x] + [dict get $member half]}]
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
# to put there, or nothing. A pMOS device needs a tap in its own well.
proc rows::missing_tap {members kind} {
    variable tap_reach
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
            return [list [expr {$step > 0 ? $position : $position - 1}] $tap]
        }
    }
    return {}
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

# Draw a substrate or well tap as a column of contacts up to metal1
proc rows::draw_tap {kind x y0 y1} {
    variable tap_inset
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
    paint_box m1 [expr {$x - 23}] [expr {$y0 + $tap_inset}] [expr {$x + 23}] [expr {$y1 - $tap_inset}]
}

# Tell whether a member is a dummy tied to the tap beyond it
proc rows::tied {name} {
    variable design
    if {![dict exists $design tied]} {
        return 0
    }
    return [expr {$name in [dict get $design tied] || [mirror_name $name] in [dict get $design tied]}]
}

# Tie each supply contact that stands next to a tap to that tap, and each
# dummy's contacts and gate to the tap beyond it, in metal1 inside the row,
# so that none of those pins reaches a channel
proc rows::draw_ties {} {
    variable rows
    variable stub_width
    variable ties
    variable pad_near
    variable pad_far
    variable tap_inset
    set half [expr {$stub_width / 2}]

    # Tie supply contacts to the tap beside them
    foreach tie $ties {
        lassign $tie index x tx
        set row [lindex $rows $index]
        set sd_y [dict get $row sd_y]
        set sign [expr {[dict get $row gates] eq "up" ? 1 : -1}]
        set y0 [expr {$sd_y + $sign * $pad_near}]
        set y1 [expr {$sd_y + $sign * $pad_far}]
        paint_box m1 [expr {min($x, $tx) - $half}] [expr {min($y0, $y1)}] [expr {max($x, $tx) + $half}] [expr {max($y0, $y1)}]
    }

    foreach row $rows {
        set sd_y [dict get $row sd_y]
        set sign [expr {[dict get $row gates] eq "up" ? 1 : -1}]
        set members [dict get $row members]
        foreach member $members {
            if {[dict get $member kind] ne "device" || ![tied [dict get $member name]]} {
                continue
            }
            set x [dict get $member x]
            set out [expr {$x < 0 ? -1 : 1}]
            set tap ""
            foreach other $members {
                set ox [dict get $other x]
                if {[dict get $other kind] eq "tap" && [dict get $other type] eq [dict get $member type]
                        && $out * ($ox - $x) > 0 && ($tap eq "" || abs($ox - $x) < abs([dict get $tap x] - $x))} {
                    set tap $other
                }
            }
            if {$tap eq ""} {
                error_out "dummy [dict get $member name] has no tap of its own type beyond it"
            }
            set tx [dict get $tap x]
            set geometry [dict get $member geometry]
            set xs [concat $tx [lmap cx [dict get $geometry sd] {expr {$x + $cx}}]]
            set y0 [expr {$sd_y + $sign * $pad_near}]
            set y1 [expr {$sd_y + $sign * $pad_far}]
            paint_box m1 [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {min($y0, $y1)}] \
                [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {max($y0, $y1)}]

            # Take the gate across to the tap and down its metal1
            lassign [dict get $geometry body] bx0 by0 bx1 by1
            set gy [dict get $geometry gate_y]
            set depth [expr {[dict get $row gates] eq "up" ? $gy - $by0 : $by1 - $gy}]
            set y [expr {$sd_y + $sign * $depth}]
            set gxs [concat $tx [lmap gx [dict get $geometry gates] {expr {$x + $gx}}]]
            paint_box m1 [expr {[tcl::mathfunc::min {*}$gxs] - $half}] [expr {$y - $half}] \
                [expr {[tcl::mathfunc::max {*}$gxs] + $half}] [expr {$y + $half}]
            set end [expr {$sd_y + $sign * ([dict get $tap height] - $tap_inset)}]
            paint_box m1 [expr {$tx - $half}] [expr {min($y, $end)}] [expr {$tx + $half}] [expr {max($y, $end)}]
        }
    }
}
