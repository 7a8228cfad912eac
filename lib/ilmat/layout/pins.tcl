# Device pins and net parts

# List the contacts of every member, each with its net and channel
proc rows::collect_pins {} {
    variable rows
    variable pins
    variable design
    variable ties
    set tap_nets [dict get $design tap_nets]
    set pins {}
    set ties {}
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
                set far [expr {[dict get $member height] - $::rows::tap_overlap}]
                set net [dict get $tap_nets [dict get $member type]]
                if {[dict exists $row options taps] && [dict get $row options taps] eq "gate"} {
                    lappend pins [dict create net $net x $x channel $gate_channel row $index depth $far]
                } else {
                    lappend pins [dict create net $net x $x channel $sd_channel row $index \
                        depth $::rows::tap_overlap far $far far_channel $gate_channel]
                }
                continue
            }
            if {[tied [dict get $member name]]} {
                continue
            }
            set geometry [dict get $member geometry]
            lassign [dict get $member nets] - gate
            lassign [drain_source $member] drain source
            if {[dict get $geometry turned]} {
                lappend pins {*}[turned_pins $member $index $gates $sd_channel $gate_channel $drain $gate $source]
                continue
            }
            if {[dict get $member flipped]} {
                lappend pins {*}[flipped_pins $member $index $gates $sd_channel $gate_channel $drain $gate $source]
                continue
            }
            # Tie an end contact on the supply of the tap beside it to that
            # tap inside the row, and send every other contact to the channel
            set k 0
            set contacts [dict get $geometry sd]
            foreach cx $contacts {
                set net [expr {$k % 2 ? $source : $drain}]
                set end [expr {$k == 0 ? -1 : $k == [llength $contacts] - 1 ? 1 : 0}]
                set tap [neighbour_tap $row $member $end]
                if {$tap ne "" && $net eq [dict get $tap_nets [dict get $tap type]]} {
                    lappend ties [list $index [expr {$x + $cx}] [dict get $tap x]]
                } else {
                    lappend pins [dict create net $net x [expr {$x + $cx}] channel $sd_channel \
                        row $index depth $::rows::stub_overlap]
                }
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

# Give the tap that stands right beside a member on one end (-1 left, 1
# right), serving the member's own type, or nothing
proc rows::neighbour_tap {row member end} {
    if {$end == 0} {
        return ""
    }
    set x [dict get $member x]
    set nearest ""
    foreach other [dict get $row members] {
        set distance [expr {$end * ([dict get $other x] - $x)}]
        if {$distance > 0 && ($nearest eq "" || $distance < $best)} {
            set nearest $other
            set best $distance
        }
    }
    if {$nearest ne "" && [dict get $nearest kind] eq "tap" && [dict get $nearest type] eq [dict get $member type]} {
        return $nearest
    }
    return ""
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

# Send a pin that comes down into a channel, on a net that the design
# lets pass rows, on down across the row below to the channel beyond it,
# where the net has pins of its own and that row stands empty at the pin's
# x, so that a straight metal1 strap replaces a track and a column. A pin
# whose strap would pass a stub of another net from that row, or meet one
# coming up into the channel beyond, keeps to its own channel.
proc rows::through_pins {} {
    variable pins
    variable rows
    variable design
    variable stub_conflict
    if {![dict exists $design through]} {
        return
    }
    set channels_of {}
    foreach pin $pins {
        dict set channels_of [dict get $pin net] [dict get $pin channel] 1
    }
    set moved {}
    foreach pin $pins {
        set net [dict get $pin net]
        set channel [dict get $pin channel]
        set x [dict get $pin x]

        # Channel c lies over row c - 1, and channel c - 1 under it
        set below [expr {$channel - 1}]
        set matched 0
        foreach pattern [dict get $design through] {
            if {[string match $pattern $net]} {
                set matched 1
            }
        }
        if {[dict get $pin row] != $channel || !$matched || $below < 0 || ![dict exists $channels_of $net $below]} {
            lappend moved $pin
            continue
        }
        set clear 1
        foreach member [dict get [lindex $rows $below] members] {
            if {abs([dict get $member x] - $x) < [dict get $member half] + $stub_conflict} {
                set clear 0
            }
        }
        foreach other $pins {
            if {[dict get $other net] ne $net && abs([dict get $other x] - $x) < $stub_conflict
                    && ([dict get $other row] == $below && [dict get $other channel] == $channel
                        || [dict get $other row] == $below - 1 && [dict get $other channel] == $below)} {
                set clear 0
            }
        }
        if {$clear} {
            dict set pin channel $below
        }
        lappend moved $pin
    }
    set pins $moved
}
