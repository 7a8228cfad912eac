# Comparator layout

set here [file dirname [file normalize [info script]]]
foreach part {rules cells place taps pins columns tracks channels stack draw build} {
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
# beside the input pair in series with a switch to the tail, and a pMOS tie
# on the switch's own line holds the source at the drain while the switch
# is off.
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
                tk$stem [list di_$side $line ws$stem]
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

# Lay out the rows of the block
source [file join $here floorplan.tcl]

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

# Plan and draw the block. clki holds the column on the axis, so go, which
# only ends the tail current once the output stage has decided, may take a
# single column beside it, as may the clock buffer's own nets, which stay
# below the core. The tail and the trim devices' sources pass the tie row
# on straps.
snap internal
drc off
set spec [dict create sizes $sizes devices $devices floorplan $floorplan ports $ports \
    tap_nets {n vss p vdd} mirror $mirror fast $fast swap_drains $swap_drains zones $zones \
    flipped $flipped shared $shared aligned $aligned sided $lines tied $tied lone {go clkb pdb cks} through {tail ws*}]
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
