# Channel noise tables, flicker check and the gm/ID hand check

set noise_corners [ilmat::kit::corners [file join $root signoff comparator.limits.toml]]
set boltzmann 1.380649e-23
set charge 1.602176634e-19

proc noise_corner {name} {
    global noise_corners
    foreach corner $noise_corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name in the limits"
}

# Write an ASCII raw file of one noise point with the given vectors
proc noise_raw {dir vectors} {
    set text "Title: * flicker check\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
    append text "No. Variables: [expr {[llength $vectors] / 2 + 1}]\nNo. Points: 1\nVariables:\n"
    append text "\t0\tfrequency\tfrequency\n"
    set index 0
    foreach {name value} $vectors {
        append text "\t[incr index]\t$name\tvoltage-density\n"
    }
    append text "Values:\n 0\t1.0e+09\n"
    foreach {name value} $vectors {
        append text "\t$value\n"
    }
    ilmat::write_file [file join $dir flicker.raw] $text
    return [dict create check [dict create dir $dir log ""]]
}

# Flicker share of a synthetic point whose flicker power is the given part
proc noise_share {name part} {
    set dir [scratch $name]
    set device sky130_fd_pr__pfet_01v8_lvt
    set total 1.0e-12
    set logs [noise_raw $dir [list onoise.m.xm3.m$device.1overf [expr {$total * sqrt($part)}] \
        onoise_spectrum $total]]
    return [ilmat::sweeps::noise::flicker_share $logs check $device 3]
}

test "flicker check passes a share just inside the limit" {
    set share [noise_share flicker_inside 0.049]
    check {abs($share - 0.049) < 1e-9} "share $share"
}

test "flicker check stops a share just past the limit" {
    check {[catch {noise_share flicker_past 0.051} message]} "accepted 5.1 % flicker"
    check {[string match "flicker noise is 5.1 %*" $message]} "unexpected message: $message"
}

test "flicker check stops a run without the flicker vector" {
    set dir [scratch flicker_missing]
    set logs [noise_raw $dir {onoise_spectrum 1e-12}]
    check {[catch {ilmat::sweeps::noise::flicker_share $logs check sky130_fd_pr__nfet_01v8_lvt 3}]} "accepted"
}

test "flicker check stops a garbled value" {
    set dir [scratch flicker_garbled]
    set logs [noise_raw $dir {onoise.m.xm3.msky130_fd_pr__nfet_01v8_lvt.1overf 1e-13 onoise_spectrum n/a}]
    check {[catch {ilmat::sweeps::noise::flicker_share $logs check sky130_fd_pr__nfet_01v8_lvt 3}]} "accepted"
}

test "noise tables cover the grid at every corner" {
    foreach corner $noise_corners {
        set name [dict get $corner name]
        set vdd [dict get $corner vdd]
        foreach type {nfet pfet} {
            set table [committed_table noise_$type $name]
            check {[dict get $table grid]} "$type at $name: the rows do not fill a grid"
            check {[ilmat::tables::axis $table l_um] eq {0.35 0.5 1.0 2.0}} "$type at $name: lengths"
            set gates [ilmat::tables::axis $table vgs_v]
            check {[lindex $gates 0] == 0 && abs([lindex $gates end] - $vdd) < 1e-3} "$type at $name: vgs range"
            foreach low [lrange $gates 0 end-1] high [lrange $gates 1 end] {
                check {$high - $low <= 0.0501} "$type at $name: vgs step from $low to $high"
            }
        }
    }
}

test "gamma is not defined at vds 0 and defined elsewhere" {
    foreach type {nfet pfet} {
        set table [committed_table noise_$type tt]
        set position [lsearch -exact [dict get $table columns] gamma]
        foreach row [dict get $table rows] {
            set vds [lindex $row 1]
            set gamma [lindex $row $position]
            if {$vds == 0} {
                check {$gamma eq "-"} "$type: gamma $gamma at vds 0"
            } else {
                check {$gamma ne "-" && $gamma > 0} "$type: gamma $gamma at vds $vds"
            }
        }
    }
}

test "noise at vds 0 is the thermal noise of gds" {
    set kelvin [expr {[dict get [noise_corner tt] temp] + 273.15}]
    set outside {}
    foreach type {nfet pfet} {
        set table [committed_table noise_$type tt]
        foreach l {0.35 0.5 1 2} {
            foreach vgs {0.6 0.8 1.0 1.2} {
                set row [ilmat::tables::row $table [list l_um $l vds_v 0 vgs_v $vgs]]
                set ratio [expr {[dict get $row sid_per_um] / (4 * $boltzmann * $kelvin * [dict get $row gds_us_per_um] * 1e-6)}]
                if {$ratio < 0.7 || $ratio > 1.3} {
                    lappend outside "$type l $l vgs $vgs: [format %.3f $ratio]"
                }
            }
        }
    }
    check {[llength $outside] == 0} "outside 0.7 to 1.3: [join $outside {, }]"
}

# Slope factor from two weak-inversion rows of the device table against gm/ID
# of the row between them
test "gm/ID in weak inversion is 1 / (n Ut)" {
    set kelvin [expr {[dict get [noise_corner tt] temp] + 273.15}]
    set thermal [expr {$boltzmann * $kelvin / $charge}]
    foreach type {nfet pfet} {
        set table [committed_table device_$type tt]
        set point {l_um 1 w_um 1 vds_v 0.6 vsb_v 0}
        set low [ilmat::tables::row $table [dict merge $point {vgs_v 0.04}]]
        set high [ilmat::tables::row $table [dict merge $point {vgs_v 0.08}]]
        set middle [ilmat::tables::row $table [dict merge $point {vgs_v 0.06}]]
        set slope [expr {log([dict get $high id_ua_per_um] / [dict get $low id_ua_per_um]) / 0.04}]
        set n [expr {1.0 / ($thermal * $slope)}]
        set gm_id [dict get $middle gm_id_per_v]
        set predicted [expr {1.0 / ($n * $thermal)}]
        check {$n > 1 && $n < 2} "$type: n $n"
        check {abs($gm_id / $predicted - 1) < 0.03} "$type: gm/ID $gm_id against 1/(n Ut) $predicted, n $n"
    }
}
