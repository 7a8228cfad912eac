# Comparator model against hand calculations on the committed tables

set model_context [ilmat::model::context [file join $root tables] sky130A \
    [ilmat::kit::corners [file join $root signoff comparator.limits.toml]]]

proc nmos {w {l 0.35} {nf 1}} {
    return [dict create type sky130_fd_pr__nfet_01v8_lvt w $w l $l nf $nf]
}

proc pmos {w {l 0.35} {nf 1}} {
    return [dict create type sky130_fd_pr__pfet_01v8_lvt w $w l $l nf $nf]
}

test "a stage with a sharp input takes C vdd/2 over its current" {
    set vdd 1.14
    set device [nmos 1]
    set current [ilmat::model::current $model_context ss_cold $device $vdd [expr {$vdd / 2}]]
    set hand [expr {10e-15 * $vdd / 2 / $current * 1e9}]
    lassign [ilmat::model::ramp_stage $model_context ss_cold [list $device n] {} 10.0 $vdd 0.0] time
    check {abs($time - $hand) / $hand < 0.05} "stepped $time ns, by hand $hand ns"
}

test "a keeper slows a stage and one as strong as its driver stops it" {
    set vdd 1.26
    set driver [nmos 1]
    lassign [ilmat::model::ramp_stage $model_context ff_hot [list $driver n] {} 10.0 $vdd 0.0] free
    lassign [ilmat::model::ramp_stage $model_context ff_hot [list $driver n] \
        [list [list [pmos 0.42] p 0.0]] 10.0 $vdd 0.0] held
    check {$held > $free} "keeper made it faster: $held against $free ns"
    lassign [ilmat::model::ramp_stage $model_context ff_hot [list [nmos 0.42] n] \
        [list [list [pmos 4] p 0.0]] 10.0 $vdd 0.0] stuck
    check {$stuck >= 1e3} "a 4 um keeper let a 0.42 um pull-down through in $stuck ns"
}

test "an inverter's trip level balances its two currents" {
    foreach {n p} {0.42 1 1 0.42} {
        set level [ilmat::model::trip_level $model_context tt [nmos $n] [pmos $p]]
        set down [ilmat::model::current $model_context tt [nmos $n] $level 0.6]
        set up [ilmat::model::current $model_context tt [pmos $p] [expr {1.2 - $level}] 0.6]
        check {abs($down - $up) / $up < 0.02} "nMOS $n, pMOS $p: $down against $up A at $level V"
    }
    set low [ilmat::model::trip_level $model_context tt [nmos 1] [pmos 0.42]]
    set high [ilmat::model::trip_level $model_context tt [nmos 0.42] [pmos 1]]
    check {$low < $high} "a stronger nMOS raised the trip level: $low against $high V"
}

test "net capacitance adds the allowance once" {
    set sizing [ilmat::sizing::load [file join $tests_dir cases sizing_pulldown_reset.tcl] comparator]
    set bare [ilmat::model::net_caps $model_context tt $sizing {}]
    set wired [ilmat::model::net_caps $model_context tt $sizing {clki 3.0 * 1.5}]
    check {abs([dict get $wired clki] - [dict get $bare clki] - 3.0) < 1e-9} "clki"
    check {abs([dict get $wired x_p] - [dict get $bare x_p] - 1.5) < 1e-9} "x_p"
    check {![dict exists $wired vdd] || [dict get $wired vdd] == [dict get $bare vdd]} "vdd"
}

test "a drain's capacitance is its table value plus the drawn junction" {
    set device [nmos 2]
    set table [ilmat::model::device_value $model_context tt $device cdd_ff_per_um 0 0.6]
    set junction [ilmat::tables::load [file join $root tables junction_nfet_tt.tsv] sky130A]
    set area [ilmat::tables::lookup $junction cj_area_ff_per_um2 {vr_v 0.6}]
    set side [ilmat::tables::lookup $junction cj_perimeter_ff_per_um {vr_v 0.6}]
    set hand [expr {$table * 2 + $area * 2 * 0.29 + $side * (2 * (2 + 0.29) - 2)}]
    set model [ilmat::model::terminal_cap $model_context tt $device drain]
    check {abs($model - $hand) < 1e-9} "model $model fF, by hand $hand fF"
}

test "leakage energy is the off current times the supply and the off time" {
    set sizing [ilmat::sizing::load [file join $tests_dir cases sizing_pulldown_reset.tcl] comparator]
    set energy [ilmat::model::energy $model_context ff_hot $sizing {* 1.5} 0.75]
    set hand 0.0
    # Half the cycle for the clocked devices and pg_p, the whole cycle for
    # pi_n, whose gate pd stays low; pi_p and pg_n stay on
    foreach {name time} {ck1_n 5e-9 ck1_p 5e-9 ck2_n 5e-9 ck2_p 5e-9 pg_p 5e-9 pi_n 10e-9} {
        set off [ilmat::model::current $model_context ff_hot [dict get $sizing devices $name] 0 1.26]
        set hand [expr {$hand + $off * 1.26 * $time * 1e15}]
    }
    set model [dict get $energy buffer_leakage_fj]
    check {abs($model - $hand) / $hand < 1e-6} "model $model fJ, by hand $hand fJ"
}

test "noise follows S ID / (gm^2 Q) and kT/C over the gain squared" {
    set sizing [ilmat::sizing::load [file join $tests_dir cases sizing_pulldown_reset.tcl] comparator]
    set noise [ilmat::model::noise $model_context tt $sizing {* 1.5} 0.75]
    set caps [ilmat::model::net_caps $model_context tt $sizing {* 1.5}]
    set phase [ilmat::model::integration $model_context tt $sizing $caps 0.75]
    set table [ilmat::tables::load [file join $root tables noise_nfet_tt.tsv] sky130A]
    set point [dict create l_um 0.35 vds_v 0.6 vgs_v [expr {0.75 - [dict get $phase source]}]]
    set w [dict get $sizing devices in_p w]
    set sid [expr {[ilmat::tables::lookup $table sid_per_um $point] * $w}]
    set gm [expr {[ilmat::tables::lookup $table gm_us_per_um $point] * 1e-6 * $w}]
    set id [expr {[ilmat::tables::lookup $table id_ua_per_um $point] * 1e-6 * $w}]
    set charge [expr {[dict get $noise charge_fc] * 1e-15}]
    set pair [expr {sqrt($sid * $id / ($gm * $gm * $charge)) * 1e3}]
    check {abs($pair - [dict get $noise pair_mv]) / $pair < 1e-6} "pair share [dict get $noise pair_mv], by hand $pair mV"
    set latch [expr {sqrt(2 * 1.380649e-23 * 300.15 / ([dict get $caps x_p] * 1e-15)) / [dict get $phase gain] * 1e3}]
    check {abs($latch - [dict get $noise latch_mv]) / $latch < 1e-6} "latch share [dict get $noise latch_mv], by hand $latch mV"
}

test "a keeper as strong as half its pull-down breaks the rule" {
    set sizing [ilmat::sizing::load [file join $tests_dir cases sizing_pulldown_reset.tcl] comparator]
    set rules [ilmat::model::rules $model_context $sizing {}]
    set worst 0.0
    foreach corner {ss_cold ff_hot} {
        set vdd [ilmat::model::corner $model_context $corner vdd]
        set keeper [ilmat::model::current $model_context $corner [dict get $sizing devices kp_n] $vdd [expr {$vdd / 2}]]
        set strong [ilmat::model::current $model_context $corner [dict get $sizing devices pd_n] $vdd [expr {$vdd / 2}]]
        set worst [expr {max($worst, 2 * $keeper / $strong)}]
    }
    check {abs([dict get $rules keeper] - $worst) < 1e-9} "keeper rule [dict get $rules keeper], by hand $worst"
}
