# Junction sweep: drain junction capacitance per area and perimeter

namespace eval ilmat::sweeps::junction {
    variable frequency 1e6
    variable width 1.0
    variable length 0.35
    variable geometries {
        base {0.5 1.0}
        area {1.5 1.0}
        perimeter {0.5 3.0}
    }
}

proc ilmat::sweeps::junction::biases {corner} {
    set vdd [dict get $corner vdd]
    return [list 0 [expr {$vdd / 2.0}] $vdd]
}

proc ilmat::sweeps::junction::runs {kit corner} {
    return [list junction [deck $kit $corner]]
}

# One deck for both types, with the drain area and the drain perimeter
# beyond W of each geometry. Every device is off (gate, source and bulk at 0)
# and its drain carries the reverse bias with the small signal, so the drain
# current gives Cdd of each geometry at each bias in one AC run.
proc ilmat::sweeps::junction::deck {kit corner} {
    variable frequency
    variable width
    variable length
    variable geometries
    set text "* drain junction capacitance sweep\n[ilmat::kit::header $kit $corner]"
    set currents {}
    foreach type {nfet pfet} {
        set device [ilmat::kit::device $type]
        set sign [expr {$type eq "nfet" ? 1 : -1}]
        set bias 0
        foreach vr [biases $corner] {
            incr bias
            dict for {geometry size} $geometries {
                lassign $size ad beyond
                set pd [expr {$width + $beyond}]
                set name ${type}_${geometry}_$bias
                append text [format "Vd%s d%s 0 dc %.6g ac 1\n" $name $name [expr {$sign * $vr}]]
                append text [format "X%s d%s 0 0 0 %s W=%s L=%s nf=1 ad=%.4g as=0 pd=%.4g ps=0\n" \
                    $name $name $device [ilmat::um $width] [ilmat::um $length] $ad $pd]
                lappend currents vd$name#branch
            }
        }
    }
    append text ".control\nset num_threads=1\nset filetype=ascii\n"
    append text "save [join $currents]\n"
    append text "ac lin 1 $frequency $frequency\n"
    append text "write ac.raw\n"
    append text "echo sweep finished\n.endc\n.end\n"
    return $text
}

proc ilmat::sweeps::junction::tables {kit corner logs} {
    variable frequency
    variable width
    variable length
    variable geometries
    set omega [expr {2 * acos(-1) * $frequency}]
    set plots [ilmat::characterise::raw $logs junction ac.raw]
    if {[llength $plots] != 1} {
        error "[llength $plots] AC runs, expected 1"
    }
    set plot [lindex $plots 0]
    lassign [dict get $geometries base] ad_base beyond_base
    lassign [dict get $geometries area] ad_area
    lassign [dict get $geometries perimeter] -> beyond_perimeter

    set tables {}
    foreach type {nfet pfet} {
        set device [ilmat::kit::device $type]
        set rows {}
        set bias 0
        foreach vr [biases $corner] {
            incr bias

            # Read Cdd of each geometry in fF
            set cdd {}
            foreach geometry [dict keys $geometries] {
                set vector i(vd${type}_${geometry}_$bias)
                if {![dict exists $plot $vector]} {
                    error "the AC run has no $vector"
                }
                set value [expr {-[lindex [dict get $plot $vector] 0 1] / $omega * 1e15}]
                if {$value <= 0} {
                    error "$type at vr $vr: Cdd of the $geometry geometry is not positive"
                }
                dict set cdd $geometry $value
            }

            set area [expr {([dict get $cdd area] - [dict get $cdd base]) / ($ad_area - $ad_base)}]
            set perimeter [expr {([dict get $cdd perimeter] - [dict get $cdd base]) / ($beyond_perimeter - $beyond_base)}]
            if {$area <= 0 || $perimeter <= 0} {
                error "$type at vr $vr: a junction coefficient is not positive"
            }
            lappend rows [list $vr $area $perimeter]
        }
        lappend tables junction_$type \
            "drain junction capacitance of $device by AC at [format %g [expr {$frequency / 1e6}]] MHz on an off device\
            of W [ilmat::um $width] um and L [ilmat::um $length] um at reverse bias vr_v (a magnitude).\
            Add cj_area x ad + cj_perimeter x (pd - W), since the model counts no sidewall along the gate edge\
            and that edge is already in the device table's Cdd" \
            {vr_v} {vr_v cj_area_ff_per_um2 cj_perimeter_ff_per_um} $rows
    }
    return $tables
}

