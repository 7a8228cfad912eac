# Comparator layout

set here [file dirname [file normalize [info script]]]
foreach part {rules cells place taps pins columns tracks channels draw build} {
    source [file join $here $part.tcl]
}

# Report a problem to ilmat and leave Magic
proc layout_error {message} {
    puts "LAYOUT-ERROR: $message"
    quit -noprompt
}

# Read the sizes and the variant that ilmat wrote into the run folder
if {[catch {source sizes.tcl} message]} {
    layout_error "cannot read sizes.tcl: $message"
}
if {![info exists variant]} {
    layout_error "sizes.tcl names no variant"
}
foreach key {output integration_reset helper tail} {
    if {![dict exists $variant $key]} {
        layout_error "the variant has no value for $key"
    }
}
dict with variant {}

# Tell the trim kind and count its bits from the devices that ilmat derived:
# varactors tv* for the capacitance kind, trim devices tw* and their
# switches ts* for the width kind
set trim ""
set bits 0
foreach name [dict keys $sizes] {
    if {![regexp {^t([vws])[ab]?(\d+)_[pn]$} $name -> letter bit]} {
        continue
    }
    set kind [expr {$letter eq "v" ? "capacitance" : "width"}]
    if {$trim ne "" && $trim ne $kind} {
        layout_error "the sizing mixes $trim and $kind trim devices"
    }
    set trim $kind
    set bits [expr {max($bits, $bit + 1)}]
}
set buffer_sizes {bi_n bi_p bo_n bo_p}
if {$bits > 0} {
    foreach name $buffer_sizes {
        if {![dict exists $sizes $name]} {
            layout_error "the sizing has a $trim trim but no size for the bit buffer $name"
        }
    }
}

# List the devices as drain, gate and source. The first buffer stage is a
# NAND of clk and the inverted pd.
set devices {
    pi_n  {pdb pd vss}
    pi_p  {pdb pd vdd}
    ck1_n {clkb clk cks}
    pg_n  {cks pdb vss}
    ck1_p {clkb clk vdd}
    pg_p  {clkb pdb vdd}
    ck2_n {clki clkb vss}
    ck2_p {clki clkb vdd}
    in_p  {di_p inp tail}
    in_n  {di_n inn tail}
    xn_p  {x_p x_n di_p}
    xn_n  {x_n x_p di_n}
    xp_p  {x_p x_n vdd}
    xp_n  {x_n x_p vdd}
    rx_p  {x_p clki vdd}
    rx_n  {x_n clki vdd}
    s1n_p {s_p x_p vss}
    s1p_p {s_p x_p vdd}
    s1n_n {s_n x_n vss}
    s1p_n {s_n x_n vdd}
}
switch -- $tail {
    clocked {
        lappend devices tail {tail clki vss}
    }
    cut {
        lappend devices \
            tail {tail clki tl}   tc {tl go vss} \
            gn_p {go s_p vss}     gn_n {go s_n vss} \
            gp_p {gm s_p vdd}     gp_n {go s_n gm}
    }
    default {
        layout_error "no layout for tail $tail"
    }
}
switch -- $integration_reset {
    reset {
        lappend devices \
            rd_p {di_p clki vdd} \
            rd_n {di_n clki vdd}
    }
    equaliser {
        lappend devices eq {di_p clki di_n}
    }
    default {
        layout_error "no layout for integration_reset $integration_reset"
    }
}
switch -- $output {
    nand {
        lappend devices \
            s2n_p {sb_p s_p vss}  s2p_p {sb_p s_p vdd} \
            s2n_n {sb_n s_n vss}  s2p_n {sb_n s_n vdd} \
            gin_p {m_p sb_p vss}  gfn_p {outp outn m_p} \
            gip_p {outp sb_p vdd} gfp_p {outp outn vdd} \
            gin_n {m_n sb_n vss}  gfn_n {outn outp m_n} \
            gip_n {outn sb_n vdd} gfp_n {outn outp vdd}
        set output_nets {s_p s_n sb_p sb_n m_p m_n outp outn}
    }
    nikolic {
        lappend devices \
            pu_p {outp x_p vdd}   pd_p {outp s_n vss} \
            pu_n {outn x_n vdd}   pd_n {outn s_p vss} \
            kn_p {outp outn vss}  kp_p {outp outn vdd} \
            kn_n {outn outp vss}  kp_n {outn outp vdd}
        set output_nets {s_p s_n outp outn}
    }
    pulldown {
        lappend devices \
            pd_p {outp s_n vss}   pd_n {outn s_p vss} \
            kn_p {outp outn vss}  kp_p {outp outn vdd} \
            kn_n {outn outp vss}  kp_n {outn outp vdd}
        set output_nets {s_p s_n outp outn}
    }
    nor {
        lappend devices \
            nsn_p {outp s_n vss}  nfn_p {outp outn vss} \
            nsp_p {nm_p s_n vdd}  nfp_p {outp outn nm_p} \
            nsn_n {outn s_p vss}  nfn_n {outn outp vss} \
            nsp_n {nm_n s_p vdd}  nfp_n {outn outp nm_n}
        set output_nets {s_p s_n nm_p nm_n outp outn}
    }
    default {
        layout_error "no layout for output $output"
    }
}
switch -- $helper {
    none {}
    feedback {
        lappend devices \
            hx_p {x_p s_p vss} \
            hx_n {x_n s_n vss}
    }
    default {
        layout_error "no layout for helper $helper"
    }
}

# Add the trim DAC: each bit drives an inverted line t<k>n and a buffered
# line t<k>b. A step under the narrowest device is the difference of two
# devices a side, driven in opposite senses. A width step is a trim device
# beside the input pair in series with a switch to the tail, and a tie on
# the other line holds the source at the drain while the switch is off.
set prefixes [dict create capacitance tv width tw]
set trims {}
for {set bit 0} {$bit < $bits} {incr bit} {
    set prefix [dict get $prefixes $trim]
    set stacks {}
    if {[dict exists $sizes $prefix${bit}_p]} {
        set members [list "" p t${bit}n "" n t${bit}b]
    } elseif {[dict exists $sizes ${prefix}a${bit}_p]} {
        set members [list a p t${bit}n b p t${bit}b a n t${bit}b b n t${bit}n]
    } else {
        layout_error "the sizing has no $trim trim device for bit $bit"
    }
    set other [dict create t${bit}n t${bit}b t${bit}b t${bit}n]
    foreach {suffix side line} $members {
        set stem $suffix${bit}_$side
        if {$trim eq "capacitance"} {
            lappend devices tv$stem [list $line di_$side $line]
            set stack [list tv$stem]
        } else {
            set input [expr {$side eq "p" ? "inp" : "inn"}]
            lappend devices \
                tw$stem [list di_$side $input ws$stem] \
                ts$stem [list ws$stem $line tail] \
                tk$stem [list di_$side [dict get $other $line] ws$stem]
            set stack [list tw$stem ts$stem tk$stem]
        }
        if {$side eq "p"} {
            lappend stacks $stack
        }
    }
    set trims [concat $stacks $trims]
    lappend devices \
        bi${bit}_n [list t${bit}n trim$bit vss] \
        bi${bit}_p [list t${bit}n trim$bit vdd] \
        bo${bit}_n [list t${bit}b t${bit}n vss] \
        bo${bit}_p [list t${bit}b t${bit}n vdd]
    foreach stage {bi bo} {
        foreach type {n p} {
            dict set sizes $stage${bit}_$type [dict get $sizes ${stage}_$type]
        }
    }
}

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
# ntap as its taps), gate side, member on the axis ("-" for none) and left
# half from the axis out (the right half is its mirror image, with twins
# named in the mirror list or by their _p and _n ends). The bit buffers
# take the two lowest rows, away from the clock, and their lines climb to
# the trim devices in columns. The first buffer stage and the pd inverter
# share one row, each split across the axis, and the second stage stands
# on the axis of the two rows above.
set floorplan {}
if {$bits > 0} {
    foreach row_bits $buffer_bits {
        lappend floorplan [list mixed down - [buffer_members $row_bits n]]
    }
}
lappend floorplan {mixed down - {ck1_p pg_p ntap pi_n ptap}} {p down ck2_p {tap}} {n down ck2_n {tap}}

# Stand the tail cut on the axis right under the tail. tl takes the middle
# contact of tc and of the tail, so that it runs straight up past the
# tail's gates.
if {$tail eq "cut"} {
    lappend floorplan {n down tc {tap}}
}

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
set swap_drains {}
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

# Give the tail its drain in the middle, so that its sources stand next
# to the taps beside it
if {$tail eq "clocked"} {
    lappend swap_drains tail
}

# Core rows: the tail row and the pair row face one channel, which holds
# only the tail, the integration nodes and the trim's switch nodes. Their
# taps reach their gate channels instead.
switch -- $integration_reset {
    reset {
        lappend floorplan {n down tail {tap} {taps gate}}
    }
    equaliser {
        lappend floorplan {n down tail {tap} {taps gate}}
    }
}
set tail_row [expr {[llength $floorplan] - 1}]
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

# Width trim: each device in the pair row beyond the pair with its tie
# beside it, so that both reach the di track from above, and its switch
# straight under it in the tail row. The ties of two neighbouring members
# stand together in one gap.
set switches {}
set additions {}
set aligned {}
set beside {}
set index 0
foreach stack [expr {$trim eq "width" ? $trims : {}}] {
    lassign $stack device switch tie
    if {$index % 2 == 0} {
        lappend additions $device $tie
        lappend beside $device $tie
    } else {
        lappend additions $tie $device
        lappend beside $tie $device
    }
    lappend switches $switch
    lappend aligned $switch $device
    lappend swap_drains $device
    incr index
}
lset floorplan $input_row 3 [concat [lindex $floorplan $input_row 3] $additions]
lset floorplan $tail_row 3 [concat [lindex $floorplan $tail_row 3] $switches]

# Latch: the resets nearest the axis, where clki comes up, then the pMOS
# pair and the nMOS pair, each with a dummy beyond it, face the channel
# over the pair row, where di and x are made, and take x and clki on their
# gates in the channel above, which the inverters face too
set latch {rx_p}
if {$integration_reset eq "reset"} {
    lappend latch rd_p
}
lappend latch xp_p
if {$output eq "nikolic"} {
    lappend latch pu_p
}
lappend latch [dummy xp_p] ntap xn_p
if {$helper eq "feedback"} {
    lappend latch hx_p
}
lappend latch [dummy xn_p] ptap
if {$integration_reset eq "equaliser"} {
    lappend floorplan [list mixed up eq $latch]
} else {
    lappend floorplan [list mixed up - $latch]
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
    nikolic - pulldown {
        lappend floorplan \
            {p up   tap {kp_p tap}} \
            {n down tap {kn_p pd_p tap}}
    }
    nor {
        # Put the devices driven by s_p on the left, where s_p is made, so
        # that only outp and outn cross the axis
        lappend floorplan \
            {p up   tap {nsp_n nfp_n tap}} \
            {n down tap {nsn_n nfn_n tap}}
    }
}
if {$tail eq "cut"} {
    lappend swap_drains tc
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

# Check that the sizing, the device list and the floorplan agree
foreach name [dict keys $sizes] {
    if {![dict exists $devices $name] && $name ni $buffer_sizes && $name ni $split_devices} {
        layout_error "the sizing has device $name, which the layout does not place"
    }
}
set placed {}
set halves [lindex $shared 1]
foreach row $floorplan {
    lassign $row kind gates center left
    if {$center ne "-"} {
        lappend placed $center
    }
    lappend halves {*}$left
}
foreach name $halves {
    if {[dict exists $mirror $name]} {
        set twin [dict get $mirror $name]
    } elseif {![regsub {_p$} $name _n twin]} {
        regsub {_n$} $name _p twin
    }
    lappend placed $name $twin
}
foreach name [dict keys $devices] {
    if {$name ni $placed} {
        layout_error "the floorplan has no place for device $name"
    }
}

# Plan and draw the block
snap internal
drc off
set spec [dict create sizes $sizes devices $devices floorplan $floorplan ports $ports \
    tap_nets {n vss p vdd} mirror $mirror fast $fast swap_drains $swap_drains zones $zones \
    flipped $flipped shared $shared aligned $aligned beside $beside sided $lines tied $tied lone {go}]
if {[catch {rows::build comparator $spec} message]} {
    layout_error $message
}

# Write the GDS first, so that a failed check leaves it in the run folder
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "LAYOUT-SIZE: %.3f %.3f" [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]
gds write comparator

# Check the drawing with the full rule set
drc style drc(full)
drc on
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    incr errors [llength $boxes]
    puts "DRC: $why ([llength $boxes]) [lrange $boxes 0 3]"
}
puts "LAYOUT-DRC: $errors"
if {$errors > 0} {
    layout_error "Magic finds $errors DRC errors"
}
puts "LAYOUT-DONE"
quit -noprompt
