# Wiring report of an extracted layout

set ports {vdd vss clk inp inn pd trim0}

# An extracted netlist with the given capacitors, {a b fF ...}
proc extracted {name caps} {
    set dir [scratch wiring_$name]
    set text "* comparator, extracted by Magic\n.subckt comparator vdd vss clk inp inn outp outn pd trim0\n"
    set index 0
    foreach {a b value} $caps {
        append text "Cw$index $a $b [format %.6g [expr {$value * 1e-15}]]\n"
        incr index
    }
    append text ".ends comparator\n"
    set path [file join $dir comparator.spice]
    ilmat::write_file $path $text
    return $path
}

test "a net over its allowance is named, one just under it is not" {
    set path [extracted over {xcore_di_p vss 1.51 xcore_di_n vss 1.49 clki vdd 2.9}]
    set rows [ilmat::wiring::compare [ilmat::wiring::read $path] {clki 3.0 * 1.5} $ports]
    set text [ilmat::wiring::text $rows]
    check {[string match "*1 nets over their allowance, worst first: di_p (1.51 fF against 1.50)*" $text]} $text
    check {![string match "*di_n (*" $text] && ![string match "*clki (*" $text]} $text
}

test "a capacitor between two nets counts on both, and the prefix of the part goes" {
    set caps [ilmat::wiring::read [extracted coupled {xcore_di_p x_p 0.4 x_p vss 0.3}]]
    check {abs([dict get $caps di_p] - 0.4) < 1e-9 && abs([dict get $caps x_p] - 0.7) < 1e-9} $caps
}

test "the worst net comes first, in both orders" {
    foreach caps [list {xcore_tail vss 6.0 xcore_di_p vss 3.0} {xcore_di_p vss 3.0 xcore_tail vss 6.0}] {
        set rows [ilmat::wiring::compare [ilmat::wiring::read [extracted order $caps]] {* 1.5} $ports]
        check {[lindex $rows 0 0] eq "tail" && [lindex $rows 1 0] eq "di_p"} $rows
    }
    # The ratio to the allowance orders them, not the capacitance
    set rows [ilmat::wiring::compare [ilmat::wiring::read [extracted ratio {clki vss 4.0 xcore_tail vss 2.4}]] {clki 3.0 * 1.5} $ports]
    check {[lindex $rows 0 0] eq "tail"} $rows
}

test "ports and supplies are not reported" {
    set rows [ilmat::wiring::compare [ilmat::wiring::read [extracted ports {inp vss 9.0 clk vss 9.0 trim0 vss 9.0 x_p vss 0.1}]] {* 1.5} $ports]
    check {[lmap row $rows {lindex $row 0}] eq {x_p}} $rows
}

test "a missing or garbled extracted netlist stops the report" {
    fails_with {ilmat::wiring::read [file join [scratch wiring_missing] comparator.spice]} "*comparator.spice: no extracted netlist*"
    set path [extracted garbled {x_p vss 1.0}]
    ilmat::write_file $path [string map {"Cw0 x_p vss 1e-15" "Cw0 x_p vss 1e-1x"} [ilmat::read_file $path]]
    fails_with {ilmat::wiring::read $path} "*line 3: not a capacitor*"
    set path [extracted empty {}]
    fails_with {ilmat::wiring::read $path} "*no capacitor in the extracted netlist*"
}
