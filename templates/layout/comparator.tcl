# Comparator layout

set here [file dirname [file normalize [info script]]]
source [file join $here rows.tcl]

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
foreach key {output integration_reset helper} {
    if {![dict exists $variant $key]} {
        layout_error "the variant has no value for $key"
    }
}
dict with variant {}

# List the devices as drain, gate and source
set devices {
    ck1_n {clkb clk vss}
    ck1_p {clkb clk vdd}
    ck2_n {clki clkb vss}
    ck2_p {clki clkb vdd}
    tail  {tail clki vss}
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

# Stack rows from the bottom, each as its well (n, p, or mixed with ptap and
# ntap as its taps), gate side, member on the axis and left half from the
# axis out (the right half is its mirror image). The clock buffer stands on
# the axis below the latch core.
set floorplan {
    {n down ck1_n {tap}}
    {p up   ck1_p {tap}}
    {p down ck2_p {tap}}
    {n down ck2_n {tap}}
}

# Face the input pair and the reset devices across one channel from the
# cross-coupled pair, so that di_p and di_n stay in that channel, with the
# clock on the gates of the lower core row. The equaliser takes the axis of
# that row, so the tail moves to a row of its own just below, where its
# gate shares the channel of the buffer's clki drain.
switch -- $integration_reset {
    reset {
        lappend floorplan {mixed down tail {rx_p rd_p ntap in_p ptap}}
    }
    equaliser {
        lappend floorplan {n down tail {tap}} {mixed down eq {rx_p ntap in_p ptap}}
    }
}

# Put the helper between the latch pair, where its drain adds no length to
# x_p, and the Nikolic pull-up beside the latch pMOS, so that its gate sits
# on the x_p gate track
set latch {xn_p}
if {$helper eq "feedback"} {
    lappend latch hx_p
}
lappend latch xp_p
if {$output eq "nikolic"} {
    lappend latch pu_p
}
lappend latch ntap s1p_p s1n_p ptap
lappend floorplan [list mixed up ptap $latch]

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
}

# Keep every drain on the even contacts
set swap_drains {}

# Group nets so that the router keeps a supply track between the latch core
# and the output stage where they share a channel
set zones [list \
    core  {x_p x_n di_p di_n clki tail inp inn} \
    latch $output_nets]
set fast {x_p x_n di_p di_n clki clkb tail}

set ports {vdd vss clk inp inn outp outn}

# Check that the sizing, the device list and the floorplan agree
foreach name [dict keys $sizes] {
    if {![dict exists $devices $name]} {
        layout_error "the sizing has device $name, which the layout does not place"
    }
}
set placed {}
foreach row $floorplan {
    lassign $row kind gates center left
    foreach name [concat $center $left] {
        lappend placed $name [regsub {_p$} $name _n]
    }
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
    tap_nets {n vss p vdd} mirror {inp inn inn inp outp outn outn outp} \
    fast $fast swap_drains $swap_drains zones $zones]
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
