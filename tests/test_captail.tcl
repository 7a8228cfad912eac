# Capacitive-tail sweep and verdict

set captail_corners [ilmat::kit::corners [file join $root signoff comparator.limits.toml]]
set captail_nfet [ilmat::kit::device nfet]

# A plot of one circuit (pair of two fingers a side) whose nodes fall from
# vdd as straight lines from the midpoint of the clock edge, each finger
# carrying a constant current from then on
proc captail_ramps {vdd rate_p rate_n current_p current_n} {
    global captail_nfet
    set middle [ilmat::sweeps::captail::middle]
    set times {}
    for {set step 0} {$step <= 5100} {incr step} {
        lappend times [expr {$step * 1e-12}]
    }
    set plot [dict create time $times]
    dict set plot v(dp1) [lmap time $times {expr {$vdd - $rate_p * max(0.0, $time - $middle)}}]
    dict set plot v(dn1) [lmap time $times {expr {$vdd - $rate_n * max(0.0, $time - $middle)}}]
    dict set plot v(ct1) [lmap time $times {expr {1e-3 * $time / 1e-9}}]
    dict set plot [ilmat::sweeps::captail::channel ip1 $captail_nfet] [lmap time $times {expr {$time > $middle ? $current_p : 0.0}}]
    dict set plot [ilmat::sweeps::captail::channel in1 $captail_nfet] [lmap time $times {expr {$time > $middle ? $current_n : 0.0}}]
    return $plot
}

# Write made-up tables of both corners into a scratch folder. Each slow row
# is {win wtail cload ctail t_fire} at 0.65 V, each fast row
# {win wtail cload ctail q} at 0.75 V, all at the end of the evaluation.
proc captail_made {name slow fast {kit sky130A}} {
    set dir [scratch captail_$name]
    set columns {win_um wtail_um cload_ff ctail_ff vcm_v t_ns q_fc t_fire_ps}
    set keys {win_um wtail_um cload_ff ctail_ff vcm_v t_ns}
    set rows {}
    foreach row $slow {
        lassign $row win wtail load cap fire
        lappend rows [list $win $wtail $load $cap 0.65 5 1 $fire]
    }
    ilmat::tables::write [file join $dir captail_ss_cold.tsv] "kit $kit (made up), ngspice-45" \
        "made-up capacitive-tail table, corner ss_cold: process ss" $keys $columns $rows
    set rows {}
    foreach row $fast {
        lassign $row win wtail load cap charge
        lappend rows [list $win $wtail $load $cap 0.75 5 $charge 100]
    }
    ilmat::tables::write [file join $dir captail_ff_hot.tsv] "kit $kit (made up), ngspice-45" \
        "made-up capacitive-tail table, corner ff_hot: process ff" $keys $columns $rows
    return $dir
}

proc captail_verdict {dir} {
    global captail_corners
    return [ilmat::captail::verdict [ilmat::model::context $dir sky130A $captail_corners]]
}

test "captail tables: whole grid at ss_cold and ff_hot, none at tt" {
    foreach corner {ss_cold ff_hot} {
        set table [committed_table captail $corner]
        check {[dict get $table grid] && [llength [dict get $table rows]] == 1440} "$corner: not a 1440-row grid"
    }
    check {![file exists [ilmat::tables::path [file join $root tables] captail tt]]} "a tt table"
    check {[ilmat::sweeps::captail::runs sky130A [lindex $captail_corners 0]] eq {}} "a run at tt"
}

test "grounded tail fires everywhere, charge never falls, fire time the same on every row" {
    foreach corner {ss_cold ff_hot} {
        set table [committed_table captail $corner]
        set previous {}
        foreach row [dict get $table rows] {
            lassign $row win wtail load cap common time q_p q_n charge
            set fire [lindex $row end]
            set circuit [list $win $wtail $load $cap $common]
            check {$cap != 0 || $fire ne "-"} "$corner [join $circuit /]: grounded tail does not fire"
            if {[lindex $previous 0] eq $circuit} {
                lassign $previous -> previous_charge previous_fire
                check {$charge >= $previous_charge && $fire eq $previous_fire} \
                    "$corner [join $circuit /] at $time ns: $charge fC, $fire ps after $previous_charge fC, $previous_fire ps"
            }
            set previous [list $circuit $charge $fire]
        }
    }
}

# Below threshold each side's current falls as exp(-V/Ut) with the
# capacitor's voltage V, so the capacitor holds C Ut ln(1 + I0 t / (C Ut)).
# I0 is the pair's current with its sources at ground from the device table.
# The estimate leaves out the tail switch's own drop and the charge that the
# switch's channel and the pair's floating sources give the capacitor as the
# clock rises, all of which make the table lower.
test "hand check: charge at ss_cold by 2 ns against C Ut ln(1 + I0 t / (C Ut))" {
    set win 2
    set cap 1000
    set time 2
    set row [ilmat::tables::row [committed_table captail ss_cold] \
        [list win_um $win wtail_um 2 cload_ff 5 ctail_ff $cap vcm_v 0.65 t_ns $time]]
    set device [committed_table device_nfet ss_cold]
    set point [list l_um 0.35 w_um 2 vds_v 1.14 vsb_v 0 vgs_v 0.65]
    set current [expr {[ilmat::tables::lookup $device id_ua_per_um $point] * 1e-6 * 2 * $win}]
    set thermal [expr {1.380649e-23 * (273.15 - 40) / 1.602176634e-19}]
    set held [expr {$cap * 1e-15 * $thermal}]
    set hand [expr {$held * log(1 + $current * $time * 1e-9 / $held) * 1e15}]
    set charge [dict get $row q_fc]
    puts -nonewline [format "\[table %.2f fC, by hand %.2f fC with I0 %.2f uA, %.2f fC at I0 t\] " \
        $charge $hand [expr {$current * 1e6}] [expr {$current * $time * 1e-9 * 1e15}]]
    check {abs($charge / $hand - 1) <= 0.3} "table $charge fC, by hand $hand fC"
}

# With a grounded tail each node falls to ground, and the pair's channel
# passes the charge of the load, the drain junctions at zero bias and the
# drain capacitance of the device table integrated over the fall by the
# trapezoid rule at its VDS points. An 8 um pair is four fingers a side.
test "hand check: grounded tail at ff_hot against the nodes' C dV" {
    set win 8
    set load 5
    set vdd 1.26
    set row [ilmat::tables::row [committed_table captail ff_hot] \
        [list win_um $win wtail_um 2 cload_ff $load ctail_ff 0 vcm_v 0.75 t_ns 5]]
    check {abs([dict get $row fall_p_v] - $vdd) < 0.01} "the node fell by [dict get $row fall_p_v] V"
    set device [committed_table device_nfet ff_hot]
    set drains [ilmat::tables::axis $device vds_v]
    set cdd [lmap vds $drains {
        ilmat::tables::lookup $device cdd_ff_per_um [list l_um 0.35 w_um 2 vds_v $vds vsb_v 0 vgs_v 0.75]
    }]
    set drain [expr {[lindex $cdd 0] * [lindex $drains 0]}]
    for {set index 1} {$index < [llength $drains]} {incr index} {
        set drain [expr {$drain + ([lindex $cdd $index] + [lindex $cdd $index-1]) / 2.0 * ([lindex $drains $index] - [lindex $drains $index-1])}]
    }
    set body [ilmat::kit::subckt sky130A [ilmat::kit::device nfet]]
    foreach name {cjs cjsws} {
        if {![regexp "\\m$name\\s*=\\s*\\x7b(\[0-9.eE+-\]+)\\*" $body -> $name]} {
            error "no $name in the nfet model card"
        }
    }
    lassign [ilmat::netlist::junctions 2 1] ad as pd ps
    set junction [expr {($cjs * $ad * 1e-12 + $cjsws * ($pd - 2) * 1e-6) * 1e15}]
    set hand [expr {($load + 4 * $junction) * $vdd + $win * $drain}]
    set charge [dict get $row q_p_fc]
    puts -nonewline [format "\[table %.2f fC, by hand %.2f fC\] " $charge $hand]
    check {abs($charge / $hand - 1) <= 0.25} "table $charge fC, by hand $hand fC"
}

test "straight ramps give their charges, falls and fire time" {
    set plot [captail_ramps 1.2 1.0e9 0.8e9 2e-6 1.5e-6]
    set rows [ilmat::sweeps::captail::measure {4 2 5 100} 0.7 $plot 1 1.2]
    check {[llength $rows] == 5} "[llength $rows] rows"
    foreach row $rows time {0.5 1 2 3 5} {
        lassign $row win wtail load cap common t_ns q_p q_n charge difference fall_p fall_n tail fire
        set expected_p [expr {2 * 2e-6 * $time * 1e-9 * 1e15}]
        set expected_n [expr {2 * 1.5e-6 * $time * 1e-9 * 1e15}]
        check {abs($q_p / $expected_p - 1) < 1e-3 && abs($q_n / $expected_n - 1) < 1e-3} "$time ns: $q_p and $q_n fC"
        check {abs($charge - $q_p - $q_n) < 1e-9 && abs($difference - $q_p + $q_n) < 1e-9} "$time ns: sum and difference"
        check {abs($fall_p - $time) < 1e-6 && abs($fall_n - 0.8 * $time) < 1e-6} "$time ns: falls $fall_p, $fall_n"
        check {abs($tail - 1e-3 * ($time + 0.045)) < 1e-9} "$time ns: capacitor at $tail V"
        check {abs($fire - 300) < 1e-3} "$time ns: fired at $fire ps"
    }
}

test "fire time is the faster node's, whichever side it is" {
    foreach rates {{1.0e9 0.8e9} {0.8e9 1.0e9}} {
        set plot [captail_ramps 1.2 {*}$rates 2e-6 2e-6]
        set fire [lindex [ilmat::sweeps::captail::measure {4 2 5 100} 0.7 $plot 1 1.2] 0 end]
        check {abs($fire - 300) < 1e-3} "rates $rates: fired at $fire ps"
    }
}

test "fall of 0.299 V by 5 ns is written -, 0.301 V fires, a grounded tail needs no capacitor" {
    set plot [captail_ramps 1.2 0.0598e9 0.04e9 1e-7 1e-7]
    check {[lindex [ilmat::sweeps::captail::measure {4 2 5 100} 0.7 $plot 1 1.2] 0 end] eq "-"} "fired"
    set fire [lindex [ilmat::sweeps::captail::measure {4 2 5 100} 0.7 [captail_ramps 1.2 0.0602e9 0.04e9 1e-7 1e-7] 1 1.2] 0 end]
    check {abs($fire - 4983.4) < 0.1} "fired at $fire ps"
    set rows [ilmat::sweeps::captail::measure {4 2 5 0} 0.7 [dict remove $plot v(ct1)] 1 1.2]
    check {[lindex $rows 0 12] == 0} "capacitor of a grounded tail at [lindex $rows 0 12] V"
}

test "missing vector, wrong plot count and garbled raw file fail" {
    set plot [captail_ramps 1.2 1.0e9 0.8e9 2e-6 1.5e-6]
    fails_with {ilmat::sweeps::captail::measure {4 2 5 100} 0.7 [dict remove $plot v(ct1)] 1 1.2} "*no vector v(ct1)*"
    fails_with {ilmat::sweeps::captail::measure {4 2 5 100} 0.7 $plot 2 1.2} "*no vector v(dp2)*"
    set corner {name ss_cold process ss vdd 1.14 temp -40 res high cap high}
    fails_with {ilmat::sweeps::captail::tables sky130A $corner {}} "no run captail"
    set dir [scratch captail_raw]
    set header "Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(dp1)\tvoltage\nValues:\n"
    set logs [dict create captail [dict create log "" dir $dir]]
    ilmat::write_file [file join $dir tran.raw] "$header 0\t0\n\t1.14\n"
    fails_with {ilmat::sweeps::captail::tables sky130A $corner $logs} "*wrote 1 plots, not one a common mode*"
    ilmat::write_file [file join $dir tran.raw] "$header 0\t0\n\t1.x4\n"
    fails_with {ilmat::sweeps::captail::tables sky130A $corner $logs} "*'1.x4' is not a number*"
}

test "deck: title line, fingers of at most 2 um, one run a common mode, kit nokit refused" {
    set corner {name ss_cold process ss vdd 1.14 temp -40 res high cap high}
    set deck [dict get [ilmat::sweeps::captail::runs sky130A $corner] captail]
    check {[string match "\\* *" $deck]} "no title line"
    set widths [lmap {line width} [regexp -all -inline -line {^X\S* .* W=([0-9.]+) } $deck] {set width}]
    check {[tcl::mathfunc::max {*}$widths] <= 2.0} "a finger wider than 2 um"
    check {[regexp -all -line {^Ct\d+ } $deck] == 126} "[regexp -all -line {^Ct\d+ } $deck] tail capacitors"
    check {[regexp -line {^set num_threads=1$} $deck] && [regexp -all -line {^tran } $deck] == 2} "control block"
    fails_with {ilmat::sweeps::captail::runs nokit $corner} "*nokit*"
}

test "verdict: a capacitor that fires and saves is counted" {
    set dir [captail_made counted {{2 2 5 100 1500}} {{2 2 5 0 20} {2 2 5 100 10}}]
    set verdict [captail_verdict $dir]
    puts -nonewline "\[[dict get $verdict line]\] "
    check {[dict get $verdict counted] && [dict get $verdict ctail_ff] == 100} "not counted"
    check {[string match "tail capacitor counted: 100 fF fires *50.0 %*" [dict get $verdict line]]} [dict get $verdict line]
}

test "verdict: a capacitor that fires but saves little is left out" {
    set dir [captail_made little {{2 2 5 100 1500}} {{2 2 5 0 20} {2 2 5 100 18}}]
    set verdict [captail_verdict $dir]
    check {![dict get $verdict counted]} "counted"
    check {[string match "tail capacitor left out: 100 fF fires *10.0 %, below the 30 %*" [dict get $verdict line]]} [dict get $verdict line]
}

test "verdict: no capacitor fires within 2 ns" {
    set dir [captail_made none {{2 2 5 100 -} {2 2 5 200 2500}} {{2 2 5 0 20} {2 2 5 100 5} {2 2 5 200 6}}]
    set verdict [captail_verdict $dir]
    check {![dict get $verdict counted]} "counted"
    check {[dict get $verdict line] eq "tail capacitor left out: none up to 200 fF fires within 2.0 ns at ss_cold and 0.65 V"} [dict get $verdict line]
}

test "verdict: smallest firing capacitor in both orders" {
    set fast {{2 2 5 0 20} {2 2 5 100 10} {2 2 5 200 15}}
    foreach slow [list {{2 2 5 100 1900} {2 2 5 200 1200}} {{2 2 5 200 1200} {2 2 5 100 1900}}] {
        set verdict [captail_verdict [captail_made order $slow $fast]]
        check {[dict get $verdict ctail_ff] == 100 && [dict get $verdict q_fc] == 10} "picked [dict get $verdict ctail_ff] fF"
    }
}

test "verdict: circuit of the larger saving in both orders" {
    set fast {{2 2 5 0 20} {2 2 5 100 12} {4 2 5 0 30} {4 2 5 100 15}}
    foreach slow [list {{2 2 5 100 1000} {4 2 5 100 1000}} {{4 2 5 100 1000} {2 2 5 100 1000}}] {
        set verdict [captail_verdict [captail_made circuits $slow $fast]]
        check {[dict get $verdict win_um] == 4 && abs([dict get $verdict saving] - 0.5) < 1e-9} "picked pair [dict get $verdict win_um] um"
    }
}

test "verdict: 2000 ps fires and 2001 ps does not, 30.05 % counts and 29.95 % does not" {
    set verdict [captail_verdict [captail_made budget {{2 2 5 100 2001} {2 2 5 200 2000}} \
        {{2 2 5 0 20} {2 2 5 100 10} {2 2 5 200 15}}]]
    check {[dict get $verdict ctail_ff] == 200} "picked [dict get $verdict ctail_ff] fF"
    foreach charge {13.99 14.01} counted {1 0} {
        set verdict [captail_verdict [captail_made share {{2 2 5 100 1500}} [list {2 2 5 0 20} [list 2 2 5 100 $charge]]]]
        check {[dict get $verdict counted] == $counted} "$charge fC of 20: counted [dict get $verdict counted]"
    }
}

test "verdict: missing, garbled, wrong-kit and short tables name the file" {
    set slow {{2 2 5 100 1500}}
    set fast {{2 2 5 0 20} {2 2 5 100 10}}
    set dir [captail_made missing $slow $fast]
    file delete [file join $dir captail_ff_hot.tsv]
    fails_with {captail_verdict $dir} "*captail_ff_hot.tsv: no captail table for corner ff_hot"

    set dir [captail_made garbled $slow $fast]
    set path [file join $dir captail_ss_cold.tsv]
    ilmat::write_file $path [string map {1500 15x0} [ilmat::read_file $path]]
    fails_with {captail_verdict $dir} "*captail_ss_cold.tsv: line 5: t_fire_ps '15x0' is not a number"

    set dir [captail_made nokit $slow $fast nokit]
    fails_with {captail_verdict $dir} "*captail_ss_cold.tsv: made from kit nokit, not sky130A"

    set dir [captail_made grounded $slow {{2 2 5 100 10}}]
    fails_with {captail_verdict $dir} "*captail_ff_hot.tsv: no row at *ctail_ff 0.0*"

    set dir [captail_made column $slow $fast]
    set path [file join $dir captail_ff_hot.tsv]
    ilmat::write_file $path [string map {q_fc q_x_fc} [ilmat::read_file $path]]
    fails_with {captail_verdict $dir} "*captail_ff_hot.tsv: no column q_fc"
}

test "verdict on the committed tables" {
    set verdict [ilmat::captail::verdict [ilmat::model::context [file join $root tables] sky130A $captail_corners]]
    puts -nonewline "\[[dict get $verdict line]\] "
    check {![dict get $verdict counted]} "counted"
    check {[dict get $verdict ctail_ff] == 200 && [dict get $verdict win_um] == 8 && [dict get $verdict wtail_um] == 2} \
        "not the guide's 200 fF on the 8 um pair and 2 um tail"
}
