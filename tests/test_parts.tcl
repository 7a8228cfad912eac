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

# Run the parts bench as signoff would, at tt, on the committed sizing or
# another; returns {status output header}
proc run_parts {dir netlist {sizing ""}} {
    global root
    set header [file join $dir header.spice]
    ilmat::write_file $header ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.2 vcm=0.7\n"
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_DIR) $dir
    set options [expr {$sizing eq "" ? {} : [list -sizing $sizing]}]
    set status [catch {exec tclsh [file join $root bin ilmat] parts comparator {*}$options 2>@1} output]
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

test "a cut tail's s nets belong to the output stage and its NOR to the core" {
    check {[ilmat::parts::net_part s_p] eq "latch" && [ilmat::parts::net_part s_n] eq "latch"} "s nets"
    set text ".subckt comparator vdd vss clk inp inn outp outn
X0 xcore_gm s_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
X1 s_p x_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35
X2 xcore_go s_n xcore_gm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
X3 xlatch_nm_p s_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
.ends comparator
"
    set split [ilmat::parts::split_supply $text]
    check {[regexp -line {^X0 xcore_gm s_p vdd_core vdd_core } $split]} "NOR pMOS to the core"
    check {[regexp -line {^X1 s_p x_p vdd_latch vdd_latch } $split]} "inverter to the output stage"
    check {[regexp -line {^X2 xcore_go s_n xcore_gm vdd } $split]} "series pMOS stays"
    check {[regexp -line {^X3 xlatch_nm_p s_n vdd_latch vdd_latch } $split]} "NOR latch pMOS"
}

test "schematic netlist of a cut tail: the core and the output stage share s_p and s_n" {
    set out [scratch parts_cut]
    lassign [ilmat_cli netlist comparator -sizing [file join $tests_dir cases sizing_nor_cut.tcl] -out $out] status output
    check {$status == 0} $output
    set text [ilmat::parts::split_supply [ilmat::read_file [file join $out netlist comparator.spice]]]
    check {[regexp -line {^xcore vdd_core vss clki inp inn x_p x_n s_p s_n t0n } $text]} "core"
    check {[regexp -line {^xlatch vdd_latch vss x_p x_n outp outn s_p s_n } $text]} "output stage"
}

test "the split deck sets the lowest and highest code and refuses another" {
    set low [ilmat::parts::deck header.spice netlist.spice 3 low]
    check {[string match {*alter @vtrim2\[dc\] = 0*} $low] && [string match "*trip_low_mv*" $low]} "lowest code"
    set high [ilmat::parts::deck header.spice netlist.spice 3 high]
    check {[string match {*alter @vtrim0\[dc\] = $&supply*} $high] && [string match "*trip_high_mv*" $high]} "highest code"
    set middle [ilmat::parts::deck header.spice netlist.spice 3]
    check {[string match {*alter @vtrim2\[dc\] = $&supply*} $middle] && [string match {*alter @vtrim0\[dc\] = 0*} $middle]} "middle code"
    fails_with {ilmat::parts::deck header.spice netlist.spice 3 worst} "no trim code 'worst'; the codes are low, mid, high"
}

# A log with every figure of the split
set parts_log [join {
    "buffer_fj = 66.5" "core_fj = 231.0" "latch_fj = 76.5" "trim_fj = 2.2" "clock_fj = 5.4" "wiring_fj = 0"
    "buffer_leakage_fj = 10.7" "core_leakage_fj = 17.3" "latch_leakage_fj = 26.8" "trim_leakage_fj = -1.6"
    "leakage_fj = 53.3" "total_fj = 434.9"
} \n]\n

test "the split's figures are read by name" {
    set figures [ilmat::parts::figures $parts_log parts.log]
    check {[dict size $figures] == 12 && [dict get $figures core_fj] == 231.0 && [dict get $figures trim_leakage_fj] == -1.6} $figures
}

test "a garbled or missing energy part stops with one line" {
    global parts_log
    fails_with {ilmat::parts::figures [string map {"core_fj = 231.0" "core_fj = nan"} $parts_log] parts.log} \
        "parts.log: core_fj 'nan' is not a number"
    fails_with {ilmat::parts::figures [string map {"latch_fj = 76.5" "latch_fj = 7x6"} $parts_log] parts.log} \
        "parts.log: latch_fj '7x6' is not a number"
    fails_with {ilmat::parts::figures [string map {"trim_leakage_fj = -1.6\n" ""} $parts_log] parts.log} \
        "parts.log: no trim_leakage_fj was printed"
    fails_with {ilmat::parts::figures "" parts.log} "parts.log: no energy figures were printed"
}

test "the split of a cut tail adds up to its total" {
    set dir [scratch parts_cut_total]
    lassign [ilmat_cli netlist comparator -sizing [file join $tests_dir cases sizing_nor_cut.tcl] -out $dir] status output
    check {$status == 0} $output
    set netlist [file join $dir netlist comparator.spice]
    lassign [run_parts $dir $netlist [file join $tests_dir cases sizing_nor_cut.tcl]] status parts
    check {$status == 0} $parts
    set figures [ilmat::parts::figures $parts parts]
    set sum 0.0
    foreach name {buffer_fj core_fj latch_fj trim_fj clock_fj wiring_fj leakage_fj} {
        set sum [expr {$sum + [dict get $figures $name]}]
    }
    check {abs($sum - [dict get $figures total_fj]) < 1e-3 * [dict get $figures total_fj]} "parts $sum fJ, total [dict get $figures total_fj] fJ"
    check {[dict get $figures core_fj] > [dict get $figures latch_fj]} $figures
}
