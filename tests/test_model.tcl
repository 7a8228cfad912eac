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

proc case_sizing {name} {
    global tests_dir
    return [ilmat::sizing::load [file join $tests_dir cases $name.tcl] comparator]
}

set wiring {clki 3.0 * 1.5}

test "the NOR output stage at ff_hot is its load, its nodes and the inverters' dip, by hand" {
    set sizing [case_sizing sizing_nor_cut]
    set vdd 1.26
    set energy [ilmat::model::energy $model_context ff_hot $sizing $wiring 0.75 mid]
    set caps [ilmat::model::net_caps $model_context ff_hot $sizing $wiring]
    set load [expr {10.0 * $vdd * $vdd}]
    check {abs($load - 15.876) < 1e-9} "load $load fJ"

    # Nodes: s and one output rise once a cycle, the series node of the
    # output that falls drops to a pMOS threshold
    set vth [ilmat::model::threshold $model_context ff_hot [dict get $sizing devices nfp_p]]
    set nodes [expr {([dict get $caps s_p] + [dict get $caps outp]) * $vdd * $vdd \
        + [dict get $caps nm_p] * ($vdd - $vth) * $vdd}]

    # Dip: two triangles peaking at the pMOS current at the winning node's
    # dip, twice the latching time long
    set loaded $caps
    foreach net {outp outn} {
        dict set loaded $net [expr {[dict get $caps $net] + 10.0}]
    }
    set phase [ilmat::model::integration $model_context ff_hot $sizing $loaded 0.75]
    set latch [ilmat::model::regeneration $model_context ff_hot $sizing $loaded $phase]
    set bottom [expr {[dict get $latch level] + $vdd / 4}]
    set peak [ilmat::model::current $model_context ff_hot [dict get $sizing devices s1p_p] [expr {$vdd - $bottom}] $vdd]
    set dip [expr {2 * $peak * ([dict get $latch fall] + [dict get $latch grow]) * 1e-9 * $vdd * 1e15}]

    set hand [expr {$load + $nodes + $dip}]
    set model [dict get $energy latch_fj]
    check {abs($model - $hand) / $hand < 1e-6} "model $model fJ, by hand $hand fJ (load $load, nodes $nodes, dip $dip)"
    check {$load > 0.2 * $model && $load < 0.5 * $model} "the load is [expr {$load / $model}] of the stage"
}

test "every code turns one member of each trim pair on, so the trim charge is the same at every code" {
    set sizing [case_sizing sizing_nor_cut]
    set charges {}
    foreach code {low mid high} {
        lappend charges [dict get [ilmat::model::energy $model_context ff_hot $sizing $wiring 0.75 $code] trim_fj]
    }
    lassign $charges low mid high
    check {$low > 10.0} "trim charge $low fJ"
    check {abs($low - $high) < 1e-9 && abs($low - $mid) < 1e-9} "low $low, middle $mid, high $high fJ"
}

test "a trim member takes its tail's swing when on and the supply through its tie when off, counted by hand" {
    # Two bits of one device a side: code 1 turns ws0_n and ws1_p on
    set sizing [ilmat::trim::with_trim [case_sizing sizing_nor_cut] {kind width bits 2 unit 0.5 l 0.35}]
    set caps [ilmat::model::net_caps $model_context ff_hot $sizing $wiring]
    set vdd 1.26
    set vcm 0.75
    set swing [expr {$vcm - [ilmat::model::threshold $model_context ff_hot [dict get $sizing devices in_p]]}]
    # A pMOS tie passes the whole supply that the integration node holds in reset
    check {[string match *pfet* [dict get $sizing devices tk0_p type]]} "the tie is not a pMOS"
    set held $vdd
    proc on_cap {name gate} {
        global model_context sizing
        set size [dict get $sizing devices $name]
        return [expr {[ilmat::model::device_value $model_context ff_hot $size cgg_ff_per_um $gate 0.05] * [dict get $size w]}]
    }
    set hand 0.0
    foreach {ws on} {ws0_p 0 ws0_n 1 ws1_p 1 ws1_n 0} {
        regexp {ws(\d_[pn])} $ws -> suffix
        set width [on_cap tw$suffix $vcm]
        if {$on} {
            set hand [expr {$hand + ([dict get $caps $ws] + [on_cap ts$suffix $vdd] + $width) * $swing}]
        } else {
            set hand [expr {$hand + ([dict get $caps $ws] + [on_cap tk$suffix $vdd]) * $held + $width * $swing}]
        }
    }
    set model [ilmat::model::trim_charge $model_context ff_hot $sizing $caps $vcm 1 $swing 0.0]
    check {abs($model - $hand) / $hand < 1e-9} "model $model fC, by hand $hand fC"
    set other [ilmat::model::trim_charge $model_context ff_hot $sizing $caps $vcm 2 $swing 0.0]
    check {abs($other - $model) < 1e-9} "code 2 moved $other fC against $model fC"
}

test "a DAC of more bits carries more trim charge" {
    set six [case_sizing sizing_nor_cut]
    set six [ilmat::trim::with_trim $six {kind width bits 6 unit 0.08 l 0.35}]
    set seven [ilmat::trim::with_trim $six {kind width bits 7 unit 0.08 l 0.35}]
    set small [dict get [ilmat::model::energy $model_context ff_hot $six $wiring 0.75] trim_fj]
    set large [dict get [ilmat::model::energy $model_context ff_hot $seven $wiring 0.75] trim_fj]
    check {$large > 1.2 * $small} "7 bits $large fJ, 6 bits $small fJ"
}

test "the worst code is the one of greatest figure, in either order" {
    foreach {by_code expected} {
        {low {total_fj 1.0} mid {total_fj 3.0} high {total_fj 2.0}} mid
        {high {total_fj 2.0} mid {total_fj 3.0} low {total_fj 1.0}} mid
        {low {total_fj 3.0} mid {total_fj 1.0} high {total_fj 2.0}} low
        {high {total_fj 2.0} mid {total_fj 1.0} low {total_fj 3.0}} low
    } {
        set worst [ilmat::model::worst $by_code total_fj]
        check {[dict get $worst code] eq $expected && [dict get $worst total_fj] == 3.0} "$by_code gave $worst"
    }
    fails_with {ilmat::model::worst {low {total_fj 1.0} mid {total_fj x}} total_fj} "figures of trim code mid have no number total_fj"
    fails_with {ilmat::model::worst {low {time_ns 1.0}} total_fj} "figures of trim code low have no number total_fj"
}

test "energy and decision at worst are the greatest of the three codes" {
    set sizing [case_sizing sizing_nor_cut]
    foreach {proc corner key} {energy ff_hot total_fj decision ss_cold time_ns} {
        set greatest 0.0
        foreach code {low mid high} {
            set greatest [expr {max($greatest, [dict get [ilmat::model::$proc $model_context $corner $sizing $wiring 0.75 $code] $key])}]
        }
        set worst [ilmat::model::$proc $model_context $corner $sizing $wiring 0.75]
        check {[dict get $worst $key] == $greatest} "$proc: worst [dict get $worst $key], greatest $greatest"
    }
}

test "the extreme codes lower the losing node's sink alike, and the middle code hardly" {
    set sizing [case_sizing sizing_nor_cut]
    set times {}
    foreach code {low mid high} {
        set decision [ilmat::model::decision $model_context ss_cold $sizing $wiring 0.65 $code]
        dict set times $code [dict get $decision time_ns]
        dict set ratios $code [dict get $decision sink_ratio]
    }
    check {abs([dict get $times low] - [dict get $times high]) < 1e-9} "low and high differ: $times"
    check {[dict get $times mid] < [dict get $times low]} "middle not faster: $times"
    check {[dict get $ratios mid] > 0.95 && [dict get $ratios low] < 0.95} "sink ratios $ratios"
}

test "a trim code that is not one of the four stops with one line" {
    set sizing [case_sizing sizing_nor_cut]
    fails_with {ilmat::model::energy $model_context ff_hot $sizing $wiring 0.75 median} \
        "trim code 'median' is not one of low, mid, high, worst"
    fails_with {ilmat::model::decision $model_context ss_cold $sizing $wiring 0.65 {}} \
        "trim code '' is not one of low, mid, high, worst"
}

test "a tail in series with an equal cut device passes half of one in triode" {
    set cut [case_sizing sizing_nor_cut]
    set equal [ilmat::model::tail_width $model_context ss_cold $cut 0.01]
    check {abs($equal - 3.0) < 0.3} "equal devices: $equal um"
    dict set cut devices tc w 12
    dict set cut devices tc nf 4
    set wide [ilmat::model::tail_width $model_context ss_cold $cut 0.01]
    check {$wide > $equal && $wide < 6.0} "a cut device twice as wide: $wide um"
    set clocked [case_sizing sizing_model_nor_clocked]
    check {[ilmat::model::tail_width $model_context ss_cold $clocked 0.01] == 6} "clocked tail"
}

test "a cut tail decides later than the same core on a clocked tail" {
    set cut [ilmat::model::decision $model_context ss_cold [case_sizing sizing_nor_cut] $wiring 0.65]
    set clocked [ilmat::model::decision $model_context ss_cold [case_sizing sizing_model_nor_clocked] $wiring 0.65]
    check {[dict get $cut integration_ns] > [dict get $clocked integration_ns]} "integration $cut against $clocked"
}

test "the cut tail's core pays go every cycle and saves no more than its floor" {
    set sizing [case_sizing sizing_nor_cut]
    set energy [ilmat::model::energy $model_context ff_hot $sizing $wiring 0.75 mid]
    set floor [dict get $energy cut_floor_v]
    check {$floor >= 0.0 && $floor < 0.3} "floor $floor V"
    check {abs([dict get $energy core_with_trim_fj] - [dict get $energy core_fj] - [dict get $energy trim_fj]) < 1e-9} \
        "core with trim"
    set parts [expr {[dict get $energy clock_fj] + [dict get $energy buffer_fj] + [dict get $energy core_fj] \
        + [dict get $energy trim_fj] + [dict get $energy latch_fj] + [dict get $energy leakage_fj]}]
    check {abs($parts - [dict get $energy total_fj]) < 1e-9} "parts $parts fJ, total [dict get $energy total_fj] fJ"
}

test "the integration table is scaled up to three times its widest pair and not beyond" {
    set table [ilmat::model::table $model_context integration ss_cold]
    set point {win_um 8 wtail_um 4 cint_ff 10 vcm_v 0.65 drop_v 0.6}
    set at_end [ilmat::model::integration_value $table t_drop_ps $point]
    set before [ilmat::model::integration_value $table t_drop_ps [dict replace $point win_um 4]]
    set beyond [ilmat::model::integration_value $table t_drop_ps [dict replace $point win_um 12]]
    set hand [expr {$at_end * pow(1.5, log($at_end / $before) / log(2.0))}]
    check {abs($beyond - $hand) < 1e-9} "scaled $beyond ps, by hand $hand ps"
    check {[ilmat::model::integration_value $table gain [dict replace $point win_um 12]] \
        == [ilmat::model::integration_value $table gain $point]} "gain held"
    fails_with {ilmat::model::integration_value $table t_drop_ps [dict replace $point win_um 24.1]} \
        "*integration_ss_cold.tsv: look-up of t_drop_ps: win_um 24.1 is outside the table's 1.0 to 8.0"
}

test "the cut rule is the losing node's level over half its inverter's trip level at the worse corner" {
    set sizing [case_sizing sizing_nor_cut]
    set rules [ilmat::model::rules $model_context $sizing $wiring]
    set worst 0.0
    foreach corner {ss_cold ff_hot} {
        set trip [ilmat::model::trip_level $model_context $corner [dict get $sizing devices s1n_p] [dict get $sizing devices s1p_p]]
        set left [ilmat::model::cut_level $model_context $corner $sizing $wiring]
        set worst [expr {max($worst, $left / ($trip / 2))}]
    }
    check {abs([dict get $rules cut] - $worst) < 1e-12} "rule [dict get $rules cut], by hand $worst"
    check {[dict get $rules keeper] == 0.0} "a NOR latch has no keeper: [dict get $rules keeper]"
    set clocked [ilmat::model::rules $model_context [case_sizing sizing_model_nor_clocked] $wiring]
    check {![dict exists $clocked cut] && ![dict exists $clocked reset_cut]} "clocked tail: $clocked"
}

test "noise runs at every corner at 0.75 V and is least at ss_cold" {
    set sizing [case_sizing sizing_nor_cut]
    foreach corner {tt ss_cold ff_hot} {
        dict set sigma $corner [dict get [ilmat::model::noise $model_context $corner $sizing $wiring 0.75] sigma_mv]
    }
    check {[dict get $sigma ss_cold] < [dict get $sigma tt] && [dict get $sigma tt] < [dict get $sigma ff_hot]} "$sigma"
}
