# Varactor look-up

namespace eval ilmat::model {}

# Mean gate capacitance in fF of an nMOS varactor of width w_um while its
# gate falls from top_v to bottom_v, its line on (0 V) or off (vdd)
proc ilmat::model::varactor_cap {context corner w_um line top_v bottom_v} {
    # Refuse arguments that are not numbers or a rising gate
    foreach {name value} [list width $w_um top $top_v bottom $bottom_v] {
        if {![string is double -strict $value]} {
            error "varactor $name '$value' is not a number"
        }
    }
    if {$top_v < $bottom_v} {
        error "varactor gate falls from $top_v V to $bottom_v V, which is a rise"
    }

    # Choose the line voltage of the state
    switch -- $line {
        on {set line_v 0.0}
        off {set line_v [corner $context $corner vdd]}
        default {error "varactor line '$line' is neither on nor off"}
    }
    set table [table $context varactor $corner]

    # Hold the width inside the table and scale beyond the widest
    set widest [lindex [ilmat::tables::axis $table w_um] end]
    set scale [expr {$w_um > $widest ? $w_um / $widest : 1.0}]
    set point [dict create w_um [expr {min($w_um, $widest)}] \
        l_um [lindex [ilmat::tables::axis $table l_um] 0] line_v $line_v]

    # Take both ends and the grid voltages between them
    set voltages [list $bottom_v]
    foreach vg [ilmat::tables::axis $table vg_v] {
        if {$vg > $bottom_v && $vg < $top_v} {
            lappend voltages $vg
        }
    }
    lappend voltages $top_v
    set caps [lmap vg $voltages {
        ilmat::tables::lookup $table c_ff [dict replace $point vg_v $vg]
    }]
    if {$top_v == $bottom_v} {
        return [expr {[lindex $caps 0] * $scale}]
    }

    # Average by the trapezoid rule
    set area 0.0
    for {set index 1} {$index < [llength $voltages]} {incr index} {
        set step [expr {[lindex $voltages $index] - [lindex $voltages $index-1]}]
        set area [expr {$area + $step * ([lindex $caps $index] + [lindex $caps $index-1]) / 2.0}]
    }
    return [expr {$area / ($top_v - $bottom_v) * $scale}]
}
