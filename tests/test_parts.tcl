# Supply split of the energy bench by part

set flat [ilmat::read_file [file join $tests_dir cases parts_flat.spice]]

test "flat netlist: each vdd device moves to its part" {
    set text [ilmat::parts::split_supply $flat]
    check {[regexp -line {^\.subckt comparator .* vdd_buffer vdd_core vdd_latch vdd_trim$} $text]} "ports"
    check {[regexp -line {^X0 xbuffer_clkb clk vdd_buffer vdd_buffer } $text]} "buffer device"
    check {[regexp -line {^X1 vdd_core clki xcore_di_p vdd_core } $text]} "reset device, gate on clki"
    check {[regexp -line {^X2 x_n x_p vdd_core vdd_core } $text]} "latch pMOS"
    check {[regexp -line {^X3 outp xlatch_sb_p vdd_latch vdd_latch } $text]} "output latch device"
    check {[regexp -line {^X4 xcore_di_p inp xcore_tail vss .* l=0.35$} $text]} "continued line joined"
    check {[regexp -line {^X5 vdd vdd vdd vdd } $text]} "device with both sides on vdd stays"
    check {[regexp -line {^C0 x_p vdd 1f$} $text]} "capacitor stays on vdd"
    check {[regexp -line {^X6 t3n trim3 vdd_trim vdd_trim } $text]} "trim bit buffer"
    check {[regexp -line {^X7 vdd_buffer xbuffer_pdb xbuffer_clkb vdd_buffer } $text]} "power-down gate"
}

test "schematic netlist: each part instance gets its own supply" {
    set out [scratch parts_schematic]
    lassign [ilmat_cli netlist comparator -sizing [file join $tests_dir cases sizing_small.tcl] -out $out] status output
    check {$status == 0} $output
    set text [ilmat::parts::split_supply [ilmat::read_file [file join $out netlist comparator.spice]]]
    check {[regexp -line {^xbuffer vdd_buffer vss clk pd clki comparator_clock_buffer$} $text]} "buffer"
    check {[regexp -line {^xcore vdd_core vss } $text]} "core"
    check {[regexp -line {^xlatch vdd_latch vss } $text]} "latch"
    check {[regexp -line {^xtrim vdd_trim vss trim0 } $text]} "trim buffers"
}

test "net of no part is refused" {
    set text [string map {xlatch_sb_p spare_net outp spare_out} $flat]
    set status [catch {ilmat::parts::split_supply $text} message]
    check {$status == 1 && [string match "*X3*spare_out*no part*" $message]} $message
}

test "missing comparator subcircuit is refused" {
    set status [catch {ilmat::parts::split_supply "* empty\n.subckt other a b\n.ends\n"} message]
    check {$status == 1 && [string match "*no complete subcircuit comparator*" $message]} $message
}

test "parts bench outside signoff is refused" {
    lassign [ilmat_cli parts comparator] status output
    check {$status != 0 && [string match "*SIGNOFF_NETLIST is not set*" $output]} $output
}

# Run the parts bench as signoff would, at tt; returns {status output header}
proc run_parts {dir netlist} {
    global root
    set header [file join $dir header.spice]
    ilmat::write_file $header ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.2 vcm=0.7\n"
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_DIR) $dir
    set status [catch {exec tclsh [file join $root bin ilmat] parts comparator 2>@1} output]
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        unset ::env($name)
    }
    return [list $status $output $header]
}

test "parts add up to the energy bench on the schematic" {
    set dir [scratch parts_total]
    lassign [ilmat_cli netlist comparator -out $dir] status output
    check {$status == 0} $output
    lassign [ilmat_cli benches comparator -out $dir] status output
    check {$status == 0} $output
    set netlist [file join $dir netlist comparator.spice]
    lassign [run_parts $dir $netlist] status parts header

    # Energy bench with the same header and netlist
    set deck "* energy bench on the schematic\n.include $header\n.include $netlist\n"
    append deck [ilmat::read_file [file join $dir benches energy.sp]]
    ilmat::write_file [file join $dir energy.sp] $deck
    catch {exec ngspice -b [file join $dir energy.sp] 2>@1} log
    check {[regexp -line {^per_decision_fj = (\S+)$} $log -> bench]} "energy bench printed no figure"

    check {$status == 0} $parts
    check {[regexp -line {^total_fj = (\S+)$} $parts -> total]} "parts printed no total"
    check {abs($total - $bench) < 0.02 * $bench} "parts $total fJ, energy bench $bench fJ"
    regexp -line {^leakage_fj = (\S+)$} $parts -> leakage
    check {$leakage > 0 && $leakage < $total} "leakage $leakage fJ"
}

test "energy split of a comparator that decides against its input fails" {
    set dir [scratch parts_inverted]
    lassign [ilmat_cli netlist comparator -out $dir] status output
    check {$status == 0} $output
    set netlist [file join $dir netlist comparator.spice]
    set text [ilmat::read_file $netlist]
    set swapped [string map {"xlatch vdd vss x_p x_n outp outn" "xlatch vdd vss x_p x_n outn outp"} $text]
    check {$swapped ne $text} "outputs not swapped"
    ilmat::write_file $netlist $swapped
    lassign [run_parts $dir $netlist] status parts
    check {$status != 0 && [string match "*failed in*" $parts]} $parts
}
