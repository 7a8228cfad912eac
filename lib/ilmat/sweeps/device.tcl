# Device sweep: gm/ID tables of both device types

namespace eval ilmat::sweeps::device {
    variable lengths {0.35 0.5 0.75 1.0 1.5 2.0}
    variable widths {0.42 1 2 4}
    variable bodies {0 0.2}
    variable frequency 1e6
    variable scaling_from 0.3
    variable columns {
        l_um w_um vds_v vsb_v vgs_v id_ua_per_um gm_id_per_v gds_id_per_v gmb_gm
        cgg_ff_per_um cgd_ff_per_um cdd_ff_per_um vth_v ft_ghz
    }
}

# Bias points of one corner, each {l w vds vsb}
proc ilmat::sweeps::device::configs {corner} {
    variable lengths
    variable widths
    variable bodies
    set vdd [dict get $corner vdd]
    return [ilmat::characterise::product [list $lengths $widths [list 0.05 [expr {$vdd / 2.0}] $vdd] $bodies]]
}

proc ilmat::sweeps::device::runs {kit corner} {
    set runs {}
    foreach type {nfet pfet} {
        lappend runs device_$type [deck $kit $corner $type]
    }
    return $runs
}

# One deck a device type. Each bias point has two copies of the device: the
# first takes the small signal on its gate, the second on its drain, so one
# AC run gives Cgg, Cgd and Cdd with the overlap and fringe capacitances that
# the operating-point values leave out.
proc ilmat::sweeps::device::deck {kit corner type} {
    variable frequency
    set device [ilmat::kit::device $type]
    set sign [expr {$type eq "nfet" ? 1 : -1}]
    set vdd [dict get $corner vdd]
    set steps [ilmat::characterise::gate_steps $vdd]

    set text "* $type gm/ID sweep\n[ilmat::kit::header $kit $corner]"
    append text "Vg g 0 dc 0\n"
    set index 0
    foreach config [configs $corner] {
        lassign $config l w vds vsb
        incr index
        set drain [expr {$sign * $vds}]
        set body [expr {-$sign * $vsb}]
        append text "Vb$index b$index 0 dc $body\n"
        append text "Vga$index ga$index g dc 0 ac 1\n"
        append text "Vda$index da$index 0 dc $drain\n"
        append text "Xa$index da$index ga$index 0 b$index $device W=$w L=$l nf=1 ad=0 as=0 pd=0 ps=0\n"
        append text "Vgb$index gb$index g dc 0\n"
        append text "Vdb$index db$index 0 dc $drain ac 1\n"
        append text "Xb$index db$index gb$index 0 b$index $device W=$w L=$l nf=1 ad=0 as=0 pd=0 ps=0\n"
    }

    set step [expr {$sign * $vdd / ([llength $steps] - 1)}]
    set currents {}
    set saved {}
    for {set config 1} {$config <= $index} {incr config} {
        lappend currents vga$config#branch vgb$config#branch vdb$config#branch
        foreach quantity {id gm gds gmbs vth} {
            lappend saved "@m.xa$config.m$device\[$quantity\]"
        }
    }

    # Capacitances by one AC run at each gate voltage, then the operating
    # point of every bias point in one DC sweep
    append text ".control\nset num_threads=1\nset filetype=ascii\nset appendwrite\n"
    append text "save [join $currents]\n"
    append text "compose steps values [join [lmap vgs $steps {format %.6g $vgs}]]\n"
    append text "let gates = $sign * steps\nlet step = 0\nwhile step < length(gates)\n"
    append text "  let gate = gates\[step\]\n  alter vg dc = gate\n"
    append text "  ac lin 1 $frequency $frequency\n"
    append text "  write ac.raw\n"
    append text "  destroy all\n  let step = step + 1\nend\n"
    append text "save [join $saved]\n"
    append text "dc vg 0 [format %.6g [expr {$sign * $vdd}]] [format %.6g $step]\n"
    append text "write dc.raw\n"
    append text "echo sweep finished\n.endc\n.end\n"
    return $text
}

proc ilmat::sweeps::device::tables {kit corner logs} {
    variable columns
    variable scaling_from
    variable frequency
    set omega [expr {2 * acos(-1) * $frequency}]
    set gates [ilmat::characterise::gate_steps [dict get $corner vdd]]
    set tables {}
    foreach type {nfet pfet} {
        set device [ilmat::kit::device $type]
        set configs [configs $corner]
        set ac [ilmat::characterise::raw $logs device_$type ac.raw]
        set dc [ilmat::characterise::raw $logs device_$type dc.raw]
        if {[llength $ac] != [llength $gates] || [llength $dc] != 1} {
            error "$type: [llength $ac] AC runs and [llength $dc] DC sweeps, expected [llength $gates] and 1"
        }
        set dc [lindex $dc 0]
        set rows {}
        set index 0
        foreach config $configs {
            lassign $config l w vds vsb
            incr index
            set m "@m.xa$index.m$device"
            set values {}
            foreach quantity {id gm gds gmbs vth} {
                set vector [dict get $dc "$m\[$quantity\]"]
                if {[llength $vector] != [llength $gates]} {
                    error "$type: the DC sweep has [llength $vector] points, not [llength $gates]"
                }
                dict set values $quantity $vector
            }
            foreach gate $gates plot $ac id [dict get $values id] gm [dict get $values gm] \
                    gds [dict get $values gds] gmb [dict get $values gmbs] vth [dict get $values vth] {
                set cgg [expr {-[lindex [dict get $plot i(vga$index)] 0 1] / $omega}]
                set cgd [expr {[lindex [dict get $plot i(vgb$index)] 0 1] / $omega}]
                set cdd [expr {-[lindex [dict get $plot i(vdb$index)] 0 1] / $omega}]
                set id [expr {abs($id)}]
                set gm [expr {abs($gm)}]
                if {$id <= 0 || $gm <= 0 || $cgg <= 0} {
                    error "$type at l $l w $w vds $vds vgs $gate: no current or no gate capacitance"
                }
                lappend rows [list $l $w $vds $vsb $gate \
                    [expr {$id / $w * 1e6}] [expr {$gm / $id}] [expr {abs($gds) / $id}] \
                    [expr {abs($gmb) / $gm}] [expr {$cgg / $w * 1e15}] [expr {$cgd / $w * 1e15}] \
                    [expr {$cdd / $w * 1e15}] [expr {abs($vth)}] [expr {$gm / (2 * acos(-1) * $cgg) * 1e-9}]]
            }
        }
        lappend tables device_$type "device table of $device, one finger, drain and source junctions not drawn" \
            {l_um w_um vds_v vsb_v vgs_v} $columns $rows
        lappend tables scaling_$type "scaling of $device with finger width: worst deviation of the figures per um from the 1 um finger, VGS from $scaling_from V, VSB 0, every VDS" \
            {l_um w_um} {l_um w_um id_pct cgg_pct cdd_pct} [scaling $rows]
    }
    return $tables
}

# Worst relative deviation of ID, Cgg and Cdd per um from the 1 um finger
proc ilmat::sweeps::device::scaling {rows} {
    variable lengths
    variable widths
    variable scaling_from
    set reference [dict create]
    foreach row $rows {
        lassign $row l w vds vsb vgs id
        if {$w == 1 && $vsb == 0} {
            dict set reference [list $l $vds $vgs] [list $id [lindex $row 9] [lindex $row 11]]
        }
    }
    set worst [dict create]
    foreach row $rows {
        lassign $row l w vds vsb vgs id
        if {$vsb != 0 || $vgs < $scaling_from - 1e-9} {
            continue
        }
        set figures [list $id [lindex $row 9] [lindex $row 11]]
        set deviations [lmap value $figures base [dict get $reference [list $l $vds $vgs]] {
            expr {100.0 * abs($value / $base - 1.0)}
        }]
        set key [list $l $w]
        if {[dict exists $worst $key]} {
            set deviations [lmap new $deviations old [dict get $worst $key] {expr {max($new, $old)}}]
        }
        dict set worst $key $deviations
    }
    set table {}
    foreach l $lengths {
        foreach w $widths {
            lappend table [list $l $w {*}[dict get $worst [list $l $w]]]
        }
    }
    return $table
}
