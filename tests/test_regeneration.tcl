# Regeneration sweep: tables, hand check and measurement code

set regeneration_corners {tt 1.2 ss_cold 1.14 ff_hot 1.26}

# Drawn junction capacitance of one device at zero bias, in F, from the
# model card's cjs, cjsws and cjswgs. The kit scales them by a process
# factor, which is 1 for the nfet and 1.004 for the pfet at tt and is left out.
proc regeneration_junction {type w} {
    set body [ilmat::kit::subckt sky130A [ilmat::kit::device $type]]
    foreach name {cjs cjsws cjswgs} {
        if {![regexp "\\m$name\\s*=\\s*\\x7b(\[0-9.eE+-\]+)\\*" $body -> $name]} {
            error "no $name in the $type model card"
        }
    }
    set count [expr {int(ceil($w / 2.0 - 1e-9))}]
    set finger [expr {double($w) / $count}]
    lassign [ilmat::netlist::junctions $finger 1] ad as pd ps
    return [expr {$count * ($cjs * $ad * 1e-12 + $cjsws * ($pd - $finger) * 1e-6 + $cjswgs * $finger * 1e-6)}]
}

# Samples of 1 mV times exp(t / tau) at the given times
proc regeneration_samples {times tau {sign 1}} {
    return [lmap time $times {expr {$sign * 1e-3 * exp($time / $tau)}}]
}

test "regeneration tables: whole grid at every corner, tau grows with the load" {
    dict for {corner vdd} $regeneration_corners {
        set table [committed_table regeneration $corner]
        check {[dict get $table grid] && [llength [dict get $table rows]] == 48} "$corner: not a 48-row grid"
        set missing 0
        set falls 0
        foreach wn {0.42 1 2 4} {
            foreach wp {0.42 1 2} {
                set previous 0
                foreach load {1 3 10} {
                    set row [ilmat::tables::row $table [list wn_um $wn wp_um $wp cload_ff $load]]
                    set vm [dict get $row vm_v]
                    check {$vm > 0.3 * $vdd && $vm < 0.7 * $vdd} "$corner $wn/$wp: metastable point $vm V"
                    set tau [dict get $row tau_ps]
                    if {$tau eq "-"} {
                        incr missing
                        continue
                    }
                    if {$tau <= $previous} {
                        incr falls
                    }
                    set previous $tau
                }
            }
        }
        puts -nonewline "\[$corner: $missing missing, $falls falls with load\] "
        check {$missing == 0 && $falls == 0} "$corner: $missing taus missing, $falls fall as the load grows"
    }
}

# At the metastable point vm both inverters carry the same current, and
# tau = C / (gm_n + gm_p - gds_n - gds_p) with
# C = Wn (cgg + cdd + 2 cgd)_n + Wp (cgg + cdd + 2 cgd)_p + cload + Cj_n + Cj_p.
# Each device's gate-drain capacitance couples the two nodes, which move in
# opposite directions, so it counts twice; cgg and cdd each hold it once.
# The device tables have no junctions, so the drawn drain junctions are
# added at zero bias, which overstates them by about 20 % at vm.
test "hand check: tau at tt, 1 um nMOS and pMOS on 3 fF, against C over gm" {
    set wn 1
    set wp 1
    set load 3
    set vdd 1.2
    set row [ilmat::tables::row [committed_table regeneration tt] [list wn_um $wn wp_um $wp cload_ff $load]]
    set vm [dict get $row vm_v]
    set tau [dict get $row tau_ps]
    set conductance 0.0
    set capacitance [expr {$load * 1e-15}]
    foreach type {nfet pfet} w [list $wn $wp] bias [list $vm [expr {$vdd - $vm}]] {
        set table [committed_table device_$type tt]
        set point [list l_um 0.35 w_um $w vds_v $bias vsb_v 0 vgs_v $bias]
        foreach column {id_ua_per_um gm_id_per_v gds_id_per_v cgg_ff_per_um cgd_ff_per_um cdd_ff_per_um} {
            set $column [ilmat::tables::lookup $table $column $point]
        }
        set current [expr {$id_ua_per_um * 1e-6 * $w}]
        set conductance [expr {$conductance + ($gm_id_per_v - $gds_id_per_v) * $current}]
        set capacitance [expr {$capacitance + $w * 1e-15 * ($cgg_ff_per_um + $cdd_ff_per_um + 2 * $cgd_ff_per_um)
            + [regeneration_junction $type $w]}]
    }
    set hand [expr {$capacitance / $conductance * 1e12}]
    puts -nonewline [format "\[vm %.3f V: table %.1f ps, C %.2f fF over %.1f uS = %.1f ps\] " \
        $vm $tau [expr {$capacitance * 1e15}] [expr {$conductance * 1e6}] $hand]
    check {abs($hand / $tau - 1) <= 0.25} "hand estimate $hand ps against $tau ps"
}

test "StrongARM table: decision after the growth, missing figures only at ss_cold" {
    dict for {corner vdd} $regeneration_corners {
        set table [committed_table regeneration_strongarm $corner]
        check {[dict get $table grid] && [llength [dict get $table rows]] == 144} "$corner: not a 144-row grid"
        set missing {}
        foreach row [dict get $table rows] {
            lassign $row wn wp load source tau decision common
            if {$tau eq "-" || $decision eq "-"} {
                lappend missing $source
                continue
            }
            check {$decision > $tau} "$corner $wn/$wp/$load at $source V: decision at $decision ps, tau $tau ps"
            check {$common > 0 && $common < $vdd} "$corner $wn/$wp/$load at $source V: common mode $common V"
        }
        puts -nonewline "\[$corner: [llength $missing] missing\] "
        if {$corner eq "ss_cold"} {
            check {[lsort -unique $missing] eq "0.5"} "$corner: missing at sources [lsort -unique $missing]"
        } else {
            check {[llength $missing] == 0} "$corner: missing at sources $missing"
        }
    }
}

test "growth of a sampled exponential gives its time constant" {
    set times {}
    for {set step 0} {$step <= 400} {incr step} {
        lappend times [expr {$step * 1e-12}]
    }
    set tau [ilmat::sweeps::regeneration::growth_tau $times [regeneration_samples $times 50e-12] 0]
    check {abs($tau - 50.0) < 0.01} "tau $tau ps, not 50"
    set early [ilmat::sweeps::regeneration::crossing $times [regeneration_samples $times 50e-12] 0 0.004 log]
    check {abs($early - 50e-12 * log(4)) < 1e-15} "4 mV crossed at $early s"
}

test "growth with 20 points inside passes, with 19 fails" {
    set low [expr {log(4)}]
    set high [expr {log(40)}]
    foreach inside {20 19} {
        set times [list 0 0.5]
        for {set step 1} {$step <= $inside} {incr step} {
            lappend times [expr {$low + ($high - $low) * $step / ($inside + 1.0)}]
        }
        lappend times [expr {$high + 0.1}] [expr {$high + 0.2}]
        set status [catch {ilmat::sweeps::regeneration::growth_tau $times [regeneration_samples $times 1.0] 0} result]
        if {$inside == 20} {
            check {$status == 0 && abs($result - 1e12) < 1} "20 points: $result"
        } else {
            check {$status == 1 && [string match "only 19 time points*" $result]} "19 points: $result"
        }
    }
}

test "growth that never reaches 40 mV is missing, one the wrong way fails" {
    set times {0 1 2 3 4}
    set flat {0.001 0.002 0.005 0.01 0.02}
    check {[ilmat::sweeps::regeneration::growth_tau $times $flat 0] eq "-"} "not missing"
    fails_with {ilmat::sweeps::regeneration::growth_tau $times [regeneration_samples $times 1.0 -1] 0} "*against the imbalance*"
    fails_with {ilmat::sweeps::regeneration::crossing $times {0.005 0.01 0.02 0.03 0.05} 0 0.004 log} "*already*"
}

test "metastable check: 4.9 uV before the kick passes, 5.1 uV fails" {
    set times {0 5e-12 10e-12 19e-12 25e-12 30e-12}
    foreach sign {1 -1} {
        ilmat::sweeps::regeneration::still $times [list 0 1e-9 [expr {$sign * 4.9e-6}] 0 1e-3 2e-3]
        fails_with {ilmat::sweeps::regeneration::still $times [list 0 [expr {$sign * 5.1e-6}] 0 0 1e-3 2e-3]} "not metastable*"
    }
    fails_with {ilmat::sweeps::regeneration::still {25e-12 30e-12} {0 0}} "the run does not span the kick"
    fails_with {ilmat::sweeps::regeneration::still {0 10e-12} {0 0}} "the run does not span the kick"
}

test "release check: 1 mV at vdd passes, 1.02 mV or a low start fails" {
    ilmat::sweeps::regeneration::released {1.2 0.5} {1.199 0.6} 1.2
    fails_with {ilmat::sweeps::regeneration::released {1.2} {1.19898} 1.2} "did not start*"
    fails_with {ilmat::sweeps::regeneration::released {1.1985} {1.1975} 1.2} "did not start*"
}

test "missing vector, lost run and garbled raw file fail" {
    set plot [dict create time {0 1} v(xp1) {0.6 0.6} v(xn1) {0.6 0.6}]
    fails_with {ilmat::sweeps::regeneration::waveforms $plot 2} "*no vector v(xp2)*"
    dict set plot v(xn1) {0.6}
    fails_with {ilmat::sweeps::regeneration::waveforms $plot 1} "*unequal length*"
    set corner {name tt process tt vdd 1.2 temp 27 res nom cap nom}
    fails_with {ilmat::sweeps::regeneration::tables sky130A $corner {}} "no run regeneration_metastable"
    set dir [scratch regeneration_garbled]
    ilmat::write_file [file join $dir tran.raw] "Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(xp1)\tvoltage\nValues:\n 0\t0\n\tabc\n"
    set logs [dict create regeneration_metastable [dict create log "" dir $dir]]
    fails_with {ilmat::sweeps::regeneration::tables sky130A $corner $logs} "*'abc' is not a number*"
}

test "decks: fingers of at most 2 um, under 500 instances, one thread" {
    set corner {name tt process tt vdd 1.2 temp 27 res nom cap nom}
    set runs [ilmat::sweeps::regeneration::runs sky130A $corner]
    check {[dict keys $runs] eq {regeneration_metastable regeneration_strongarm}} "runs [dict keys $runs]"
    dict for {id deck} $runs {
        set widths [lmap {line width} [regexp -all -inline -line {^X\S* .* W=([0-9.]+) } $deck] {set width}]
        check {[llength $widths] == 216} "$id: [llength $widths] instances"
        check {[tcl::mathfunc::max {*}$widths] <= 2.0} "$id: a finger wider than 2 um"
        check {[regexp -line {^set num_threads=1$} $deck] && [regexp -line {^echo sweep finished$} $deck]} "$id: control block"
        check {[regexp -all -line {^Xnp48_\d} $deck] == 2 && [regexp {Xnp48_2 \S+ \S+ \S+ \S+ \S+ W=2 } $deck]} "$id: 4 um not drawn as two 2 um fingers"
    }
    check {[regexp -all -line {^tran } [dict get $runs regeneration_strongarm]] == 3} "StrongARM runs"
}

test "corner without stop times and kit nokit are refused" {
    fails_with {ilmat::sweeps::regeneration::runs sky130A {name sf_hot process sf vdd 1.2 temp 125 res nom cap nom}} "no regeneration stop times for corner sf_hot"
    fails_with {ilmat::sweeps::regeneration::runs nokit {name tt process tt vdd 1.2 temp 27 res nom cap nom}} "*nokit*"
}
