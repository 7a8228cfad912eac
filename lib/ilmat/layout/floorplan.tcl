# Comparator floorplan

# Mirror each bit's first inverter on the left into its second inverter on
# the right, so that t<k>n lies left and t<k>b right wherever the drains
# land, as the trim devices have them
set mirror {inp inn inn inp outp outn outn outp}
set lines {}
for {set bit 0} {$bit < $bits} {incr bit} {
    lappend mirror t${bit}n t${bit}b t${bit}b t${bit}n
    lappend lines t${bit}n t${bit}b
    foreach type {n p} {
        lappend mirror bi${bit}_$type bo${bit}_$type bo${bit}_$type bi${bit}_$type
    }
}

# Give the bits with two trim devices a side, both of whose lines cross the
# axis, to the lower buffer row. Walk out from the axis in runs of two
# devices of one type around a tap, each bit's pMOS and nMOS side by side
# or a tap apart.
proc buffer_members {bits type} {
    set other [dict create p n n p]
    set taps [dict create p ntap n ptap]
    set members {}
    foreach bit $bits {
        lappend members bi${bit}_$type [dict get $taps $type] bi${bit}_[dict get $other $type]
        set type [dict get $other $type]
    }
    return [lappend members [dict get $taps $type]]
}
set ordered {}
for {set bit 0} {$bit < $bits} {incr bit} {
    lappend ordered [list [dict exists $sizes [dict get $prefixes $trim]${bit}_p] $bit]
}
set ordered [lmap entry [lsort -integer -index 0 $ordered] {lindex $entry 1}]
set half_bits [expr {($bits + 1) / 2}]
set buffer_bits [list [lrange $ordered 0 $half_bits-1] [lrange $ordered $half_bits end]]

# Stack rows from the bottom, each as its well (n, p, or mixed with ptap and
# ntap as its taps, or tap for a tap of the type of the device inside it),
# gate side, member on the axis ("-" for none), left half from the axis
# out (the right half is its mirror image, with twins named in the mirror
# list or by their _p and _n ends) and options, where {taps gate} joins
# the row's taps to the supply in its gate channel. The
# bit buffers take the two lowest rows, away from the clock, and their
# lines climb to the trim devices in columns. The pd inverter takes a row
# of its own, so that pdb is made in the channel of the NAND's gates. The
# first buffer stage, the NAND, stands over it, split across the axis, and
# the second stage takes the row above, its pMOS left and its nMOS right,
# with its gates in the channel where clkb is made and its drains in the
# channel of the tail's gates, so that neither clkb nor pdb needs a column
# and clki none below the tail.
set floorplan {}
set swap_drains {}
if {$bits > 0} {
    foreach row_bits $buffer_bits {
        lappend floorplan [list mixed down - [buffer_members $row_bits n]]
    }
}
lappend floorplan {mixed down - {pi_n tap}} {mixed down - {ck1_p pg_p tap}} {mixed down - {ck2_p tap}}
lappend mirror ck2_p ck2_n ck2_n ck2_p

# Add a dummy of one finger of a device, or of the size given, and its
# mirror image. Every terminal of a dummy is tied to the tap beyond it.
set tied {}
proc dummy {name {size ""}} {
    global sizes devices tied
    if {$size eq ""} {
        set size [dict get $sizes $name]
        set size [dict replace $size nf 1 w [expr {double([dict get $size w]) / [dict get $size nf]}]]
    }
    set supply [expr {[string match "*_pfet_*" [dict get $size type]] ? "vdd" : "vss"}]
    regsub {_p$} $name {} stem
    foreach side {p n} {
        dict set sizes dummy_${stem}_$side $size
        dict set devices dummy_${stem}_$side [list $supply $supply $supply]
    }
    lappend tied dummy_${stem}_p
    return dummy_${stem}_p
}

# Split the input pair into single fingers, interleaved from the axis out.
# With an even finger count each half holds half the fingers of both
# devices, the n finger nearest the axis, so that the row reads p n n p and
# each device has its centroid on the axis. With an odd count the fingers
# alternate across the axis too, each finger's twin standing mirrored,
# which leaves the centroids two thirds of a finger apart at three fingers.
# The finger nearest the axis turns its tail contact to the axis, and from
# there each drain faces a drain of the other side across the gap between
# fingers and each tail contact a tail contact, so that di_p and di_n see
# the same neighbours. A dummy of one finger ends the row on each side.
set pair_nf [dict get $sizes in_p nf]
set finger [dict replace [dict get $sizes in_p] nf 1 w [expr {double([dict get $sizes in_p w]) / $pair_nf}]]
set pair {}
set split_devices {}
if {$pair_nf > 1 && [dict get $sizes in_p] eq [dict get $sizes in_n]} {
    set split_devices {in_p in_n}
    if {$pair_nf % 2 == 0} {
        for {set index 1} {$index <= $pair_nf} {incr index 2} {
            foreach side {n p} {
                lappend pair in_${side}_$index
                set twin in_${side}_[expr {$index + 1}]
                lappend mirror in_${side}_$index $twin $twin in_${side}_$index
            }
        }
    } else {
        set count [dict create p 0 n 0]
        foreach side [lrange [lrepeat $pair_nf p n] 0 $pair_nf-1] {
            set other [expr {$side eq "p" ? "n" : "p"}]
            dict incr count $side
            set name in_${side}_[dict get $count $side]
            set twin in_${other}_[expr {$pair_nf + 1 - [dict get $count $side]}]
            lappend pair $name
            lappend mirror $name $twin $twin $name
        }
    }
    foreach side {p n} {
        for {set index 1} {$index <= $pair_nf} {incr index} {
            dict set sizes in_${side}_$index $finger
            dict set devices in_${side}_$index [dict get $devices in_$side]
        }
        dict unset devices in_$side
    }
    foreach {inner outer} $pair {
        lappend swap_drains $outer
    }
} else {
    set pair {in_p}
}
lappend pair [dummy in_p $finger]

# Split a device of two fingers into one finger on each side of the axis,
# named <name>_1 on the left and <name>_2 on the right
proc split_pair {name role} {
    global sizes devices split_devices mirror
    if {![dict exists $sizes $name]} {
        layout_error "no size for device $name"
    }
    set size [dict get $sizes $name]
    if {[dict get $size nf] != 2} {
        layout_error "$role $name must have two fingers, one on each side of the axis, not [dict get $size nf]"
    }
    set finger [dict replace $size nf 1 w [expr {[dict get $size w] / 2.0}]]
    foreach index {1 2} {
        dict set sizes ${name}_$index $finger
        dict set devices ${name}_$index [dict get $devices $name]
    }
    dict unset devices $name
    lappend split_devices $name
    lappend mirror ${name}_1 ${name}_2 ${name}_2 ${name}_1
    return ${name}_1
}

# Give a clocked tail its drain in the middle, so that its sources stand
# next to the taps beside it. A cut tail stands as one finger on each side
# of the axis, its drain turned to the axis under the pair's own tail
# contacts, and beyond each finger stands a finger of the cut device with
# its drain turned to the tail's source, so that tl stays short and the
# cut's gates on go share the channel of the tail's gates.
if {$tail eq "cut"} {
    set tail_center -
    set tail_members [list [split_pair tail "the cut tail"] [split_pair tc "the tail cut"] tap]
    lappend swap_drains tail_1 tc_1
} else {
    set tail_center tail
    set tail_members {tap}
    lappend swap_drains tail
}

# Core rows: the tail row and the pair row face the channels between them,
# which hold only the tail, the integration nodes, the trim's switch nodes
# and, with a tail cut, tl. Their taps reach their gate channels instead.
# A width trim puts its pMOS ties in a row of their own between the two,
# gates down, so that each tie's gate meets its switch's line under it and
# its drain and source reach the di and ws tracks over it. The pair's tail
# contacts and the trim devices' sources pass that row on straps where it
# stands empty.
lappend floorplan [list n down $tail_center $tail_members {taps gate}]
set tail_row [expr {[llength $floorplan] - 1}]
if {$trim eq "width"} {
    lappend floorplan {p down - {} {taps gate}}
    set tie_row [expr {[llength $floorplan] - 1}]
}
lappend floorplan [list n up - [concat $pair tap] {taps gate}]
set input_row [expr {[llength $floorplan] - 1}]

# Stand the varactors beyond the input pair, flipped so that their gates
# also reach that channel. Each goes to whichever of the two rows is
# narrower without growing taller, the widest first.
set flipped {}
set shared {}
if {$trim eq "capacitance"} {
    set flipped [concat {*}$trims]
    set ranked [lsort -real -decreasing -index 1 [lmap name $flipped {list $name [dict get $sizes $name w]}]]
    set shared [list [list $tail_row $input_row] [lmap entry $ranked {lindex $entry 0}]]
}

# Width trim: each device in the pair row beyond the pair, with its tie
# and its switch straight under it. The tie turns its source outwards as
# the device does, so that its two contacts stand under two of the
# device's on the same nets.
set aligned {}
foreach stack [expr {$trim eq "width" ? $trims : {}}] {
    lassign $stack device switch tie
    lset floorplan $input_row 3 [concat [lindex $floorplan $input_row 3] [list $device]]
    lset floorplan $tie_row 3 [concat [lindex $floorplan $tie_row 3] [list $tie]]
    lset floorplan $tail_row 3 [concat [lindex $floorplan $tail_row 3] [list $switch]]
    lappend aligned $switch $device $tie $device
    lappend swap_drains $device $tie
}

# Latch: the resets nearest the axis, where clki comes up, with their
# well tap on the axis, then the nMOS pair, whose sources on di stand by
# the resets' drains, and the pMOS pair, each with a dummy beyond it, face
# the channel over the pair row, where di and x are made, and take x and
# clki on their gates in the channel above, which the inverters face too
set latch {rx_p}
if {$integration_reset eq "reset"} {
    lappend latch rd_p
}
lappend latch xn_p
if {$helper eq "feedback"} {
    lappend latch hx_p
}
lappend latch [dummy xn_p] ptap xp_p
if {$output eq "nikolic"} {
    lappend latch pu_p
}
lappend latch [dummy xp_p] ntap
if {$integration_reset eq "equaliser"} {
    lappend floorplan [list mixed up eq [linsert $latch 1 ntap]]
} else {
    lappend floorplan [list mixed up ntap $latch]
}
lappend floorplan {mixed down - {ptap s1n_p ntap s1p_p}}

# Stand the NOR gate of the tail cut over the inverters, where s_p and s_n
# are made, the half driven by s_p on the left, so that only go runs down
# to the cut
if {$tail eq "cut"} {
    lappend floorplan {mixed down - {ptap gn_p ntap gp_p}}
}

# Stack the output stage above the latch core, its pMOS row first
switch -- $output {
    nand {
        lappend floorplan \
            {p up   tap {s2p_p gip_p gfp_p tap}} \
            {n down tap {s2n_p gin_p gfn_p tap}}
    }
    nikolic {
        lappend floorplan \
            {p up   tap {kp_p tap}} \
            {n down tap {kn_p pd_p tap}}
    }
    pulldown {
        # Put the pull-down driven by s_p on the left, where s_p is made,
        # with the latch devices that share its drain, so that only outp
        # and outn cross the axis, each once
        lappend floorplan \
            {p up   tap {kp_n tap}} \
            {n down tap {kn_n pd_n tap}}
    }
    nor {
        # Put the devices driven by s_p on the left, where s_p is made, so
        # that only outp and outn cross the axis
        lappend floorplan \
            {p up   tap {nsp_n nfp_n tap}} \
            {n down tap {nsn_n nfn_n tap}}
    }
}
# Group nets so that the router keeps a supply track between the latch core
# and the output stage where they share a channel. The fast nets come in
# the order in which they take the columns nearest the axis.
set zones [list \
    core  {x_p x_n di_p di_n clki tail tl inp inn} \
    latch [concat $output_nets go gm]]
set fast {clki x_p x_n di_p di_n s_p s_n tail clkb tl go}

set ports {vdd vss clk inp inn outp outn pd}
for {set bit 0} {$bit < $bits} {incr bit} {
    lappend ports trim$bit
}
