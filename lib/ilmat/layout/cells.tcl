# Device cells from the kit's generators

proc rows::error_out {message} {
    return -code error -errorcode {LAYOUT} $message
}

# Read the rectangles of a saved cell, by layer, in internal units.
# Magic saves a cell at the coarsest grid that holds it, with a magscale
# line only where that grid is finer than lambda, so scale every cell.
proc rows::read_mag {path} {
    set in [open $path r]
    set text [read $in]
    close $in
    lassign [tech lambda] lambda_units internal_units
    set numerator $internal_units
    set denominator $lambda_units
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> file_units file_per]} {
        set numerator [expr {$internal_units * $file_units}]
        set denominator [expr {$lambda_units * $file_per}]
    }
    set layers {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            set rect {}
            foreach value [list $x0 $y0 $x1 $y1] {
                if {$value * $numerator % $denominator} {
                    error_out "cell [file rootname [file tail $path]] lies off the internal grid"
                }
                lappend rect [expr {$value * $numerator / $denominator}]
            }
            dict lappend layers $layer $rect
        }
    }
    return $layers
}

# Find the bounding box of a list of rectangles
proc rows::extent {rects} {
    set x0 ""
    foreach rect $rects {
        lassign $rect a b c d
        if {$x0 eq ""} {
            lassign $rect x0 y0 x1 y1
            continue
        }
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Draw one transistor with the kit's generator and measure it
proc rows::device_cell {model w l nf gates {turned 0}} {
    variable cells
    variable prefix
    set finger [format %.3f [expr {double($w) / $nf}]]
    set top [expr {$gates eq "up"}]
    set bottom [expr {!$top}]
    if {$turned} {
        set gates turned_$gates
        set top 1
        set bottom 1
    }

    # Name the cell here, because the generator's own short hash of the
    # parameters can give two different devices the same name
    set short [string map {sky130_fd_pr__ "" _01v8 ""} $model]
    set name [format {%s_%s_w%d_l%d_f%d_%s} $prefix $short \
        [expr {round($finger * 1000)}] [expr {round($l * 1000)}] $nf $gates]
    if {[dict exists $cells $name]} {
        return [dict get $cells $name]
    }
    set parameters [magic::gencell_defaults $model sky130 \
        [dict create w $finger l $l nf $nf m 1 guard 0 topc $top botc $bottom]]

    # Cover only the channel end of each diffusion contact in metal1, where
    # the stub lands. Full-length strips add side coupling between source
    # and drain on wide fingers, and the local interconnect below carries
    # the current along the finger.
    if {!$turned} {
        set anchor [expr {$gates eq "up" ? "+" : "-"}]
        dict set parameters viasrc ${anchor}1
        dict set parameters viadrn ${anchor}1
    }
    load $name
    sky130::${model}_draw $parameters
    property library sky130
    property gencell $model
    property parameters $parameters

    # Read the contacts back from the saved cell
    save
    set layers [read_mag $name.mag]

    set contacts {}
    set gate_x {}
    set gate_y {}
    set gate_ys {}
    set body {}
    set all {}
    dict for {layer rects} $layers {
        if {$layer eq "checkpaint"} {
            continue
        }
        lappend all {*}$rects
        switch -- $layer {
            ndiffc - pdiffc {
                foreach rect $rects {
                    lassign $rect x0 y0 x1 y1
                    lappend contacts [expr {($x0 + $x1) / 2}]
                }
                lappend body {*}$rects
            }
            polycont {
                foreach rect $rects {
                    lassign $rect x0 y0 x1 y1
                    lappend gate_x [expr {($x0 + $x1) / 2}]
                    lappend gate_ys [expr {($y0 + $y1) / 2}]
                    set gate_y [expr {($y0 + $y1) / 2}]
                }
            }
            ndiff - pdiff - nmoslvt - pmoslvt {
                lappend body {*}$rects
            }
        }
    }

    # Merge contact columns that Magic stores in pieces
    set contacts [lsort -unique -integer $contacts]
    set gate_x [lsort -unique -integer $gate_x]
    if {[llength $contacts] != $nf + 1 || [llength $gate_x] != $nf} {
        error_out "the generator drew $model w $finger l $l nf $nf with [llength $contacts] diffusion contacts and [llength $gate_x] gate contacts"
    }
    lassign [extent $body] bx0 by0 bx1 by1
    set geometry [dict create cell $name turned 0 \
        sd $contacts gates $gate_x gate_y $gate_y \
        body [list $bx0 $by0 $bx1 $by1] bbox [extent $all] finger $finger]

    # A turned device stands a quarter turn round, with its gate contacts
    # left and right and its diffusion contacts above and below. Its drain
    # faces the source and drain channel unless the device is swapped.
    if {$turned} {
        lassign [extent $all] ax0 ay0 ax1 ay1
        if {$gates eq "turned_down"} {
            set geometry [dict create cell $name turned 90 \
                sd [lmap x $contacts {expr {-$x}}] gates [lsort -unique -integer $gate_ys] \
                body [list $by0 [expr {-$bx1}] $by1 [expr {-$bx0}]] \
                bbox [list $ay0 [expr {-$ax1}] $ay1 [expr {-$ax0}]] finger $finger]
        } else {
            set geometry [dict create cell $name turned 270 \
                sd $contacts gates [lsort -unique -integer [lmap y $gate_ys {expr {-$y}}]] \
                body [list [expr {-$by1}] $bx0 [expr {-$by0}] $bx1] \
                bbox [list [expr {-$ay1}] $ax0 [expr {-$ay0}] $ax1] finger $finger]
        }
    }
    dict set cells $name $geometry
    return $geometry
}
