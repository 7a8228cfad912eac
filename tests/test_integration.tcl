# Integration sweep: tables, hand check and measurement code

set integration_corners {tt ss_cold ff_hot}

# A plot of one circuit whose nodes fall from vdd as straight lines from the
# midpoint of the clock edge, the node on the higher input at rate_p
proc integration_ramps {vdd rate_p rate_n current} {
    set times {}
    for {set step 0} {$step <= 2000} {incr step} {
        lappend times [expr {$step * 1e-12}]
    }
    set plot [dict create time $times]
    dict set plot v(dp1) [lmap time $times {expr {$vdd - $rate_p * max(0.0, $time - 45e-12)}}]
    dict set plot v(dn1) [lmap time $times {expr {$vdd - $rate_n * max(0.0, $time - 45e-12)}}]
    dict set plot v(tail1) [lmap time $times {expr {0.01}}]
    dict set plot i(vt1) [lmap time $times {expr {$time < 45e-12 ? 0.0 : $current}}]
    return $plot
}

test "integration tables: whole grid at every corner, every drop reached" {
    foreach corner $integration_corners {
        set table [committed_table integration $corner]
        check {[dict get $table grid] && [llength [dict get $table rows]] == 960} "$corner: not a 960-row grid"
        set missing [llength [lsearch -all -index 5 [dict get $table rows] -]]
        puts -nonewline "\[$corner: $missing missing\] "
        check {$missing == 0} "$corner: $missing drops not reached"
    }
}

test "gain is positive and grows with the drop, and so does the time" {
    foreach corner $integration_corners {
        set table [committed_table integration $corner]
        set previous {}
        set least ""
        foreach row [dict get $table rows] {
            lassign $row win wtail load common drop time gain
            set circuit [list $win $wtail $load $common]
            check {$gain > 0} "$corner [join $circuit /]: gain $gain at $drop V"
            if {$least eq "" || $gain < $least} {
                set least $gain
            }
            if {[lindex $previous 0] eq $circuit} {
                lassign $previous -> previous_time previous_gain
                check {$time > $previous_time && $gain > $previous_gain} \
                    "$corner [join $circuit /]: at $drop V time $time ps and gain $gain after $previous_time ps and $previous_gain"
            }
            set previous [list $circuit $time $gain]
        }
        puts -nonewline "\[$corner: least gain $least\] "
    }
}

# With a tail 8 times the pair's width, the tail is a closed switch and the
# pair's sources sit near ground (5 mV in the table). Each node then falls
# by drop in t = C drop / I with I = win * id(VGS = vcm, VDS = vdd - drop/2)
# and C = cint + win * cdd at the same bias + the drawn drain junction at
# zero bias from the model card. The estimate leaves out the clock edge and
# the discharge of the tail node, both of which make the table slower.
test "hand check: time to a 0.4 V drop at tt against C dV / I" {
    set win 1
    set load 20
    set common 0.70
    set drop 0.4
    set vdd 1.2
    set row [ilmat::tables::row [committed_table integration tt] \
        [list win_um $win wtail_um 8 cint_ff $load vcm_v $common drop_v $drop]]
    set device [committed_table device_nfet tt]
    set point [list l_um 0.35 w_um $win vds_v [expr {$vdd - $drop / 2.0}] vsb_v 0 vgs_v $common]
    set current [expr {[ilmat::tables::lookup $device id_ua_per_um $point] * 1e-6 * $win}]
    set body [ilmat::kit::subckt sky130A [ilmat::kit::device nfet]]
    foreach name {cjs cjsws cjswgs} {
        if {![regexp "\\m$name\\s*=\\s*\\x7b(\[0-9.eE+-\]+)\\*" $body -> $name]} {
            error "no $name in the nfet model card"
        }
    }
    lassign [ilmat::netlist::junctions $win 1] ad as pd ps
    set junction [expr {$cjs * $ad * 1e-12 + $cjsws * ($pd - $win) * 1e-6 + $cjswgs * $win * 1e-6}]
    set capacitance [expr {$load * 1e-15 + [ilmat::tables::lookup $device cdd_ff_per_um $point] * 1e-15 * $win + $junction}]
    set hand [expr {$capacitance * $drop / $current * 1e12}]
    set time [dict get $row t_drop_ps]
    puts -nonewline [format "\[table %.1f ps, %.2f fF x %.1f V / %.2f uA = %.1f ps\] " \
        $time [expr {$capacitance * 1e15}] $drop [expr {$current * 1e6}] $hand]
    check {abs($hand / $time - 1) <= 0.25} "hand estimate $hand ps against $time ps"
}

test "straight falling ramps give their crossing time, gain and current" {
    set plot [integration_ramps 1.2 1.1e9 0.9e9 20e-6]
    set rows [ilmat::sweeps::integration::measure {1 1 2} 0.7 $plot 1 1.2]
    check {[llength $rows] == 4} "[llength $rows] rows"
    foreach row $rows drop {0.1 0.2 0.4 0.6} {
        lassign $row win wtail load common drop_v time gain mean_current current tail
        set expected [expr {$drop / 1.0e9 * 1e12}]
        check {abs($time - $expected) < 1e-6} "$drop V: $time ps, not $expected"
        check {abs($gain - 0.2e9 * $expected * 1e-12 / 1e-3) < 1e-6} "$drop V: gain $gain"
        check {abs($mean_current - 20.0) < 1e-6 && abs($current - 20.0) < 1e-9 && $tail == 0.01} "$drop V: currents $mean_current, $current"
    }
}

test "node on the lower input falling faster or as fast fails" {
    fails_with {ilmat::sweeps::integration::measure {1 1 2} 0.7 [integration_ramps 1.2 0.9e9 1.1e9 20e-6] 1 1.2} "*lower input fell faster*"
    fails_with {ilmat::sweeps::integration::measure {1 1 2} 0.7 [integration_ramps 1.2 1.0e9 1.0e9 20e-6] 1 1.2} "*lower input fell faster*"
}

test "drop not reached is missing, a start below the level fails" {
    check {[ilmat::sweeps::integration::crossing {0 1 2} {1.2 1.15 1.12} 1.1 0] eq "-"} "not missing"
    fails_with {ilmat::sweeps::integration::crossing {0 1 2} {1.05 1.0 0.9} 1.1 0} "*already below*"
}

test "time step across a crossing: 0.29 of the time passes, 0.31 fails" {
    # Level crossed at 10 after a reference of 0, between samples a step apart
    foreach step {2.9 3.1} {
        set times [list 0 [expr {10 - $step / 2}] [expr {10 + $step / 2}]]
        set values [list 1.0 [expr {0.5 + $step / 2}] [expr {0.5 - $step / 2}]]
        set status [catch {ilmat::sweeps::integration::crossing $times $values 0.5 0} result]
        if {$step < 3} {
            check {$status == 0 && abs($result - 10) < 1e-9} "step $step: $result"
        } else {
            check {$status == 1 && [string match "*too coarse*" $result]} "step $step: $result"
        }
    }
}

test "droop before the clock: 0.99 mV passes, 1.01 mV fails" {
    set times {0 10e-12 20e-12 30e-12}
    ilmat::sweeps::integration::settled $times {1.2 1.2 1.19901 1.1} 1.2
    fails_with {ilmat::sweeps::integration::settled $times {1.2 1.2 1.19899 1.1} 1.2} "*not at vdd*"
    fails_with {ilmat::sweeps::integration::settled $times {1.2 1.2 1.20101 1.1} 1.2} "*not at vdd*"
}

test "missing vector, wrong plot count, lost run and garbled raw file fail" {
    set plot [integration_ramps 1.2 1.1e9 0.9e9 20e-6]
    fails_with {ilmat::sweeps::integration::waveforms [dict remove $plot i(vt1)] 1} "*no vector i(vt1)*"
    fails_with {ilmat::sweeps::integration::waveforms $plot 2} "*no vector v(dp2)*"
    set corner {name tt process tt vdd 1.2 temp 27 res nom cap nom}
    fails_with {ilmat::sweeps::integration::tables sky130A $corner {}} "no run integration"
    set dir [scratch integration_raw]
    set header "Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(dp1)\tvoltage\nValues:\n"
    set logs [dict create integration [dict create log "" dir $dir]]
    ilmat::write_file [file join $dir tran.raw] "$header 0\t0\n\t1.2\n"
    fails_with {ilmat::sweeps::integration::tables sky130A $corner $logs} "*wrote 1 plots, not one a common mode*"
    ilmat::write_file [file join $dir tran.raw] "$header 0\t0\n\t1.x2\n"
    fails_with {ilmat::sweeps::integration::tables sky130A $corner $logs} "*'1.x2' is not a number*"
}

test "deck: fingers of at most 2 um, under 500 instances, one run a common mode" {
    set corner {name tt process tt vdd 1.2 temp 27 res nom cap nom}
    set runs [ilmat::sweeps::integration::runs sky130A $corner]
    check {[dict keys $runs] eq "integration"} "runs [dict keys $runs]"
    set deck [dict get $runs integration]
    set widths [lmap {line width} [regexp -all -inline -line {^X\S* .* W=([0-9.]+) } $deck] {set width}]
    check {[llength $widths] == 480} "[llength $widths] instances"
    check {[tcl::mathfunc::max {*}$widths] <= 2.0} "a finger wider than 2 um"
    check {[regexp -line {^set num_threads=1$} $deck] && [regexp -line {^echo sweep finished$} $deck]} "control block"
    check {[regexp -all -line {^tran } $deck] == 3 && [regexp -all -line {^alter vinp dc = 0\.7005$} $deck] == 1} "runs by common mode"
    check {[regexp -all -line {^Xt80_\d} $deck] == 4} "8 um tail not drawn as four fingers"
}

test "corner without a stop time and kit nokit are refused" {
    fails_with {ilmat::sweeps::integration::runs sky130A {name sf_hot process sf vdd 1.2 temp 125 res nom cap nom}} "no integration stop time for corner sf_hot"
    fails_with {ilmat::sweeps::integration::runs nokit {name tt process tt vdd 1.2 temp 27 res nom cap nom}} "*nokit*"
}
