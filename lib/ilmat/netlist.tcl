# Schematic netlist writer

namespace eval ilmat::netlist {}

# Drain and source area and perimeter of one device, as a sky130 multi-finger device draws them
proc ilmat::netlist::junctions {w nf} {
    set finger [expr {double($w) / $nf}]
    set ends 0.29
    set drains [expr {($nf + 1) / 2}]
    set sources [expr {($nf + 2) / 2}]
    set ad [expr {$drains * $finger * $ends}]
    set pd [expr {2.0 * $drains * ($finger + $ends)}]
    set as [expr {$sources * $finger * $ends}]
    set ps [expr {2.0 * $sources * ($finger + $ends)}]
    return [list $ad $as $pd $ps]
}

proc ilmat::netlist::device_line {sizing name nodes} {
    set size [ilmat::sizing::device $sizing $name]
    dict with size {}
    lassign [junctions $w $nf] ad as pd ps
    set fmt {X%s %s %s L=%s W=%s nf=%d ad=%s as=%s pd=%s ps=%s}
    return [format $fmt $name [join $nodes] $type \
        [ilmat::um $l] [ilmat::um $w] $nf \
        [format %.4g $ad] [format %.4g $as] [format %.4g $pd] [format %.4g $ps]]
}

# Write the subcircuits of one design into build/DESIGN/netlist/DESIGN.spice
proc ilmat::netlist::write {design sizing_path out_dir} {
    set sizing [ilmat::sizing::load $sizing_path $design]
    if {[info commands ::ilmat::topology::$design] eq ""} {
        ilmat::fail $sizing_path "Ilmat has no schematic for design $design"
    }

    set used {}
    set text "* $design schematic, written by ilmat netlist from [file tail $sizing_path]\n"
    foreach {cell ports body} [ilmat::topology::$design] {
        append text "\n.subckt $cell [join $ports]\n"
        foreach row $body {
            if {[llength $row] == 3} {
                lassign $row instance master nodes
                append text "$instance [join $nodes] $master\n"
            } else {
                set name [lindex $row 0]
                append text [device_line $sizing $name [lrange $row 1 end]] \n
                lappend used $name
            }
        }
        append text ".ends $cell\n"
    }

    # Every sized device must be placed exactly once
    foreach name [dict keys [dict get $sizing devices]] {
        if {$name ni $used} {
            ilmat::fail $sizing_path "device $name is sized but not in the $design schematic"
        }
    }

    set path [file join $out_dir $design.spice]
    ilmat::write_file $path $text
    return $path
}
