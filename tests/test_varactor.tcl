# Varactor tables and their look-up

set varactor_corners [ilmat::kit::corners [file join $root signoff comparator.limits.toml]]
set varactor_context [ilmat::model::context [file join $root tables] sky130A $varactor_corners]

# Leading number of one parameter of one model bin in the kit's models_fet.spice
proc card_value {bin name} {
    set text [ilmat::read_file [file join [ilmat::kit::models sky130A] models_fet.spice]]
    set start [string first ".model $bin " $text]
    check {$start >= 0} "the kit has no model $bin"
    set end [string first "\n.model " $text [expr {$start + 1}]]
    set card [string map [list \{ "" \} ""] [string range $text $start $end]]
    check {[regexp "\\m$name\\s*=\\s*(\[-+0-9.eE\]+)" $card -> value]} "$bin has no $name"
    return $value
}

proc varactor_row {corner w line_v vg} {
    set table [committed_table varactor $corner]
    return [dict get [ilmat::tables::row $table [list w_um $w l_um 0.35 line_v $line_v vg_v $vg]] c_ff]
}

# Hand figure from bin nlowvt_model.30 of the nfet_01v8_lvt: Cox = epsrox e0 / toxe
# (4.148 nm, 8.33 fF/um2) over the drawn W and L, plus cgso and cgdo times W.
# Both overlaps divide by sw_func_tox_lv_ratio, which is 1 at tt.
test "on-state capacitance of the 1 um varactor against Cox W L and both overlaps" {
    set bin nlowvt_model.30
    check {[card_value $bin lmin] <= 0.35e-6 && [card_value $bin lmax] > 0.35e-6} "$bin does not bin L 0.35 um"
    check {[card_value $bin wmin] <= 1e-6 && [card_value $bin wmax] > 1e-6} "$bin does not bin W 1 um"
    set cox [expr {[card_value $bin epsrox] * 8.854e-12 / [card_value $bin toxe]}]
    set overlap [expr {[card_value $bin cgso] + [card_value $bin cgdo]}]
    set hand [expr {($cox * 1e-6 * 0.35e-6 + $overlap * 1e-6) * 1e15}]
    set c [varactor_row tt 1 0 1.2]
    puts -nonewline "([format %.3f $c] fF against [format %.3f $hand] fF) "
    check {abs($c / $hand - 1) <= 0.25} "C $c fF, by hand $hand fF"
}

test "off is less than on at every gate voltage at tt" {
    set table [committed_table varactor tt]
    foreach w [ilmat::tables::axis $table w_um] {
        foreach vg [ilmat::tables::axis $table vg_v] {
            set on [varactor_row tt $w 0 $vg]
            set off [varactor_row tt $w 1.2 $vg]
            check {$off < $on} "w $w at vg $vg: off $off fF, on $on fF"
        }
    }
}

test "every corner's table spans vdd less 0.8 V to vdd in 50 mV steps" {
    foreach corner $varactor_corners {
        set name [dict get $corner name]
        set vdd [dict get $corner vdd]
        set table [committed_table varactor $name]
        set gates [ilmat::tables::axis $table vg_v]
        check {[llength $gates] == 17} "$name: [llength $gates] gate voltages"
        check {abs([lindex $gates 0] - ($vdd - 0.8)) < 1e-9 && abs([lindex $gates end] - $vdd) < 1e-9} "$name: $gates"
        check {[ilmat::tables::axis $table line_v] eq [list 0.0 [expr {double($vdd)}]]} "$name lines"
        check {[ilmat::tables::axis $table w_um] eq {0.42 1.0 2.0}} "$name widths"
    }
}

test "the look-up returns the table value at a grid point" {
    set at [ilmat::model::varactor_cap $varactor_context tt 1 on 0.8 0.8]
    check {abs($at - [varactor_row tt 1 0 0.8]) < 1e-9} "on at 0.8 V: $at"
    set at [ilmat::model::varactor_cap $varactor_context ss_cold 2 off 1.14 1.14]
    check {abs($at - [varactor_row ss_cold 2 1.14 1.14]) < 1e-9} "off at ss_cold vdd: $at"
}

# Hand mean over 0.62 V to 0.7 V: the end at 0.62 V lies 0.4 of the way from
# 0.6 V to 0.65 V, then two trapezoids
test "the look-up averages by the trapezoid rule between interpolated ends" {
    set c60 [varactor_row tt 1 0 0.6]
    set c65 [varactor_row tt 1 0 0.65]
    set c70 [varactor_row tt 1 0 0.7]
    set c62 [expr {$c60 + 0.4 * ($c65 - $c60)}]
    set hand [expr {(0.03 * ($c62 + $c65) / 2 + 0.05 * ($c65 + $c70) / 2) / 0.08}]
    set mean [ilmat::model::varactor_cap $varactor_context tt 1 on 0.7 0.62]
    check {abs($mean - $hand) < 1e-9} "mean $mean fF, by hand $hand fF"
}

test "the look-up grows with width and scales beyond 2 um" {
    foreach line {on off} {
        set previous 0.0
        foreach w {0.42 0.7 1 1.5 2 3 4} {
            set c [ilmat::model::varactor_cap $varactor_context tt $w $line 1.2 0.6]
            check {$c > $previous} "$line at $w um: $c fF after $previous fF"
            set previous $c
        }
        set two [ilmat::model::varactor_cap $varactor_context ff_hot 2 $line 1.26 0.46]
        set four [ilmat::model::varactor_cap $varactor_context ff_hot 4 $line 1.26 0.46]
        check {abs($four - 2 * $two) < 1e-9} "$line: 4 um $four fF, 2 um $two fF"
    }
}

test "a varactor outside the table or in no known state is refused" {
    fails_with {ilmat::model::varactor_cap $varactor_context tt 0.3 on 1.2 0.6} "*varactor_tt.tsv: look-up of c_ff: w_um 0.3 is outside*"
    fails_with {ilmat::model::varactor_cap $varactor_context ss_cold 1 on 1.2 0.6} "*varactor_ss_cold.tsv: look-up of c_ff: vg_v 1.2 is outside*"
    fails_with {ilmat::model::varactor_cap $varactor_context tt 1 half 1.2 0.6} "varactor line 'half' is neither on nor off"
    fails_with {ilmat::model::varactor_cap $varactor_context tt 1 on 0.6 1.2} "varactor gate falls from 0.6 V to 1.2 V*"
}

test "a missing varactor table fails in one line" {
    set context [ilmat::model::context [scratch varactor_missing] sky130A $varactor_corners]
    fails_with {ilmat::model::varactor_cap $context tt 1 on 1.2 0.6} "*varactor_tt.tsv: no varactor table for corner tt; run ilmat characterise"
}

test "a garbled varactor row fails in one line" {
    set dir [scratch varactor_garbled]
    set path [ilmat::tables::path $dir varactor tt]
    set lines [split [ilmat::read_file [ilmat::tables::path [file join $root tables] varactor tt]] \n]
    lset lines 6 [string map {. ,} [lindex $lines 6]]
    ilmat::write_file $path [join $lines \n]
    set context [ilmat::model::context $dir sky130A $varactor_corners]
    fails_with {ilmat::model::varactor_cap $context tt 1 on 1.2 0.6} "*varactor_tt.tsv: line 7: * is not a number"
}

# The model caches tables by folder, not by kit, so the table is read from
# a folder of its own
test "a wrong kit fails" {
    set dir [scratch varactor_kit]
    file copy [ilmat::tables::path [file join $root tables] varactor tt] $dir
    set context [ilmat::model::context $dir nokit $varactor_corners]
    fails_with {ilmat::model::varactor_cap $context tt 1 on 1.2 0.6} "*varactor_tt.tsv: made from kit sky130A, not nokit"
    fails_with {ilmat::sweeps::varactor::runs nokit [lindex $varactor_corners 0]} "kit nokit is not one that Ilmat characterises"
}

test "the deck draws one instance a point with the netlist writer's junctions" {
    set deck [ilmat::sweeps::varactor::deck sky130A [lindex $varactor_corners 0]]
    set instances [regexp -all -line -inline {^Xv\d+_\d+ .*$} $deck]
    check {[llength $instances] == 3 * 2 * 17} "[llength $instances] instances"
    # A 1 um finger: ad = 1 x 0.29, pd = 2 (1 + 0.29)
    set first [lsearch -inline -regexp $instances {W=1 }]
    check {[regexp {^Xv\d+_1 line1 g\d+ line1 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58$} $first]} $first
    check {[regexp -line {^Vline2 line2 0 dc 1.2$} $deck]} "no line at vdd"
}
