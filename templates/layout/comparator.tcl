# Comparator layout

set here [file dirname [file normalize [info script]]]
source [file join $here rows.tcl]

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
    rd_p  {di_p clki vdd}
    rd_n  {di_n clki vdd}
    rx_p  {x_p clki vdd}
    rx_n  {x_n clki vdd}
    s1n_p {s_p x_p vss}
    s1p_p {s_p x_p vdd}
    s1n_n {s_n x_n vss}
    s1p_n {s_n x_n vdd}
    s2n_p {sb_p s_p vss}
    s2p_p {sb_p s_p vdd}
    s2n_n {sb_n s_n vss}
    s2p_n {sb_n s_n vdd}
    gin_p {m_p sb_p vss}
    gfn_p {outp outn m_p}
    gip_p {outp sb_p vdd}
    gfp_p {outp outn vdd}
    gin_n {m_n sb_n vss}
    gfn_n {outn outp m_n}
    gip_n {outn sb_n vdd}
    gfp_n {outn outp vdd}
}

# Stack rows from the bottom, each as its well (n, p, or mixed with ptap and
# ntap as its taps), gate side, member on the axis and left half from the
# axis out (the right half is its mirror image). The clock buffer stands on
# the axis below the latch core. The lower core row holds the tail, the
# reset devices and the input pair, so that the clock reaches every gate
# that it drives in one channel. The upper core row faces it with the rest
# of the latch nodes, and the output latch sits above.
set floorplan {
    {n down ck1_n {tap}}
    {p up   ck1_p {tap}}
    {p down ck2_p {tap}}
    {n down ck2_n {tap}}
    {mixed down tail {rx_p rd_p ntap in_p ptap}}
    {mixed up   ptap {xn_p xp_p ntap s1p_p s1n_p ptap}}
    {p up   tap {s2p_p gip_p gfp_p tap}}
    {n down tap {s2n_p gin_p gfn_p tap}}
}

# Keep every drain on the even contacts
set swap_drains {}

# Group nets so that the router keeps a supply track between the latch core
# and the output latch where they share a channel
set zones {
    core  {x_p x_n di_p di_n clki tail inp inn}
    latch {s_p s_n sb_p sb_n m_p m_n outp outn}
}

set ports {vdd vss clk inp inn outp outn}

# Report a problem to ilmat and leave Magic
proc layout_error {message} {
    puts "LAYOUT-ERROR: $message"
    quit -noprompt
}

# Read the sizes that ilmat wrote into the run folder
if {[catch {source sizes.tcl} message]} {
    layout_error "cannot read sizes.tcl: $message"
}
foreach name [dict keys $sizes] {
    if {![dict exists $devices $name]} {
        layout_error "the sizing has device $name, which the layout does not place"
    }
}

# Plan and draw the block
snap internal
drc off
set spec [dict create sizes $sizes devices $devices floorplan $floorplan ports $ports \
    tap_nets {n vss p vdd} mirror {inp inn inn inp outp outn outn outp} \
    fast {x_p x_n di_p di_n clki clkb tail} swap_drains $swap_drains zones $zones]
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
