# Channel noise sweep: drain current noise density of one device

namespace eval ilmat::sweeps::noise {
    variable lengths {0.35 0.5 1 2}
    variable width 1.0
    variable frequency 1e9
    variable largest_step 0.05
    variable flicker_limit 0.05
    variable boltzmann 1.380649e-23
    variable columns {
        l_um vds_v vgs_v id_ua_per_um gm_us_per_um gds_us_per_um sid_per_um gamma
    }
}

# Bias points of one corner, each {l vds}
proc ilmat::sweeps::noise::configs {corner} {
    variable lengths
    set vdd [dict get $corner vdd]
    return [ilmat::characterise::product [list $lengths [list 0 [expr {$vdd / 2.0}] $vdd]]]
}

# Gate voltages from 0 to vdd in equal steps no larger than largest_step
proc ilmat::sweeps::noise::gates {corner} {
    variable largest_step
    return [ilmat::characterise::gate_steps [dict get $corner vdd] $largest_step]
}

proc ilmat::sweeps::noise::runs {kit corner} {
    set runs {}
    foreach type {nfet pfet} {
        lappend runs noise_$type [deck $kit $corner $type]
    }
    return $runs
}

# Index of the bias point where flicker noise is checked: shortest L, vds at vdd
proc ilmat::sweeps::noise::flicker_config {corner} {
    variable lengths
    set vdd [dict get $corner vdd]
    return [expr {[lsearch -exact [configs $corner] [list [lindex $lengths 0] $vdd]] + 1}]
}

# One deck a device type with one device a bias point, all on one gate
# source. The drain supply of each device is the sense source of a unit
# transresistance, so the output noise of a .noise run is the drain current
# noise in A/sqrt(Hz). The control block runs one .noise a bias point and
# gate voltage, then one DC sweep for the operating points.
proc ilmat::sweeps::noise::deck {kit corner type} {
    variable width
    variable frequency
    set device [ilmat::kit::device $type]
    set sign [expr {$type eq "nfet" ? 1 : -1}]
    set vdd [dict get $corner vdd]
    set gates [gates $corner]

    set text "* $type channel noise sweep\n[ilmat::kit::header $kit $corner]"
    append text "Vg g 0 dc 0 ac 1\n"
    set index 0
    set outputs {}
    set saved {}
    foreach config [configs $corner] {
        lassign $config l vds
        incr index
        append text [format "Vd%d d%d 0 dc %.6g\n" $index $index [expr {$sign * $vds}]]
        append text "Xm$index d$index g 0 0 $device W=[ilmat::um $width] L=[ilmat::um $l] nf=1 ad=0 as=0 pd=0 ps=0\n"
        append text "H$index out$index 0 Vd$index 1\n"
        lappend outputs out$index
        foreach quantity {id gm gds} {
            lappend saved "@m.xm$index.m$device\[$quantity\]"
        }
    }

    set values [lmap gate $gates {format %.6g [expr {$sign * $gate}]}]
    append text ".control\nset num_threads=1\nset filetype=ascii\nset appendwrite\n"
    append text "foreach out [join $outputs]\n"
    append text "  foreach gate [join $values]\n"
    append text "    alter vg dc = \$gate\n"
    append text "    noise v(\$out) vg lin 1 $frequency $frequency\n"
    append text "    write noise.raw onoise_spectrum\n"
    append text "    destroy all\n"
    append text "  end\nend\n"

    # Noise by generator at the flicker check point
    append text "alter vg dc = [lindex $values end]\n"
    append text "noise v(out[flicker_config $corner]) vg lin 1 $frequency $frequency 1\n"
    append text "write flicker.raw\ndestroy all\n"

    set step [format %.6g [expr {$sign * $vdd / ([llength $gates] - 1)}]]
    append text "save [join $saved]\n"
    append text "dc vg 0 [lindex $values end] $step\n"
    append text "write dc.raw\n"
    append text "echo sweep finished\n.endc\n.end\n"
    return $text
}

proc ilmat::sweeps::noise::tables {kit corner logs} {
    variable columns
    variable width
    variable frequency
    variable boltzmann
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    set gates [gates $corner]
    set configs [configs $corner]
    set tables {}
    foreach type {nfet pfet} {
        set device [ilmat::kit::device $type]
        set run noise_$type
        set spectra [ilmat::characterise::raw $logs $run noise.raw]
        set expected [expr {[llength $configs] * [llength $gates]}]
        if {[llength $spectra] != $expected} {
            error "$type: [llength $spectra] noise runs, expected $expected"
        }
        set dc [ilmat::characterise::raw $logs $run dc.raw]
        if {[llength $dc] != 1} {
            error "$type: [llength $dc] DC sweeps, expected 1"
        }
        set dc [lindex $dc 0]
        set flicker [flicker_share $logs $run $device [flicker_config $corner]]

        set rows {}
        set index 0
        set plot 0
        foreach config $configs {
            lassign $config l vds
            incr index
            set m "@m.xm$index.m$device"
            set bias {}
            foreach quantity {id gm gds} {
                set vector [dict get $dc "$m\[$quantity\]"]
                if {[llength $vector] != [llength $gates]} {
                    error "$type: the DC sweep has [llength $vector] points, not [llength $gates]"
                }
                dict set bias $quantity $vector
            }
            foreach gate $gates id [dict get $bias id] gm [dict get $bias gm] gds [dict get $bias gds] {
                set density [lindex [dict get [lindex $spectra $plot] onoise_spectrum] 0]
                incr plot
                set id [expr {abs($id)}]
                set gm [expr {abs($gm)}]
                set gds [expr {abs($gds)}]
                set sid [expr {$density * $density}]
                if {$sid <= 0} {
                    error "$type at l $l vds $vds vgs $gate: no drain current noise"
                }

                # gm vanishes at vds 0, so gamma is not defined there
                if {$vds == 0} {
                    set gamma -
                } elseif {$gm > 0} {
                    set gamma [expr {$sid / (4 * $boltzmann * $kelvin * $gm)}]
                } else {
                    error "$type at l $l vds $vds vgs $gate: no gm"
                }
                lappend rows [list $l $vds $gate [expr {$id / $width * 1e6}] \
                    [expr {$gm / $width * 1e6}] [expr {$gds / $width * 1e6}] \
                    [expr {$sid / $width}] $gamma]
            }
        }
        set vdd [dict get $corner vdd]
        lappend tables noise_$type \
            "drain current noise of $device in one finger of W [ilmat::um $width] um, junctions not drawn,\
            by .noise at [format %g [expr {$frequency / 1e9}]] GHz, where the noise is white\
            (flicker noise is [format %.1f [expr {100 * $flicker}]] % of the noise power at l [lindex $configs 0 0] um\
            and vds = vgs = [format %g $vdd] V, the highest current density). sid_per_um in A^2/Hz per um of width,\
            gamma = sid / (4 k T gm) at [format %.2f $kelvin] K, not defined at vds 0" \
            {l_um vds_v vgs_v} $columns $rows
    }
    return $tables
}

# Share of the flicker noise in the noise power at the check point; a share
# above flicker_limit fails the sweep, because the table is taken as white
proc ilmat::sweeps::noise::flicker_share {logs run device index} {
    variable flicker_limit
    set plots [ilmat::characterise::raw $logs $run flicker.raw]
    set plot [lindex $plots 0]
    set vector onoise.m.xm$index.m$device.1overf
    if {[llength $plots] != 1 || ![dict exists $plot $vector] || ![dict exists $plot onoise_spectrum]} {
        error "the flicker check run gave no flicker noise of device $index"
    }
    set flicker [lindex [dict get $plot $vector] 0]
    set total [lindex [dict get $plot onoise_spectrum] 0]
    if {$total <= 0} {
        error "the flicker check run gave no output noise"
    }
    set share [expr {($flicker * $flicker) / ($total * $total)}]
    if {$share > $flicker_limit} {
        error "flicker noise is [format %.1f [expr {100 * $share}]] % of the noise power at device $index,\
            more than [format %g [expr {100 * $flicker_limit}]] %, so the table would not be white noise"
    }
    return $share
}
