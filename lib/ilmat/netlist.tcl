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

# One instance a finger, since the kit picks its model bin from the instance's W.
# The fingers share the drawn junctions equally.
proc ilmat::netlist::device_lines {sizing name nodes {sized_as ""}} {
    set size [ilmat::sizing::device $sizing [expr {$sized_as eq "" ? $name : $sized_as}]]
    dict with size {}
    set finger [expr {double($w) / $nf}]
    set shares [lmap value [junctions $w $nf] {format %.4g [expr {$value / $nf}]}]
    lassign $shares ad as pd ps
    set lines {}
    for {set index 1} {$index <= $nf} {incr index} {
        set instance [expr {$nf == 1 ? $name : "${name}_$index"}]
        lappend lines [format {X%s %s %s L=%s W=%s nf=1 ad=%s as=%s pd=%s ps=%s} \
            $instance [join $nodes] $type [ilmat::um $l] [ilmat::um $finger] $ad $as $pd $ps]
    }
    return [join $lines \n]
}

# Schematic text of one design. ALLOWANCE maps a net to its wiring capacitance
# in fF for simulation decks, with "*" for every other net of a part; the
# netlist that LVS compares has none.
proc ilmat::netlist::text {design sizing {allowance {}}} {
    set name [dict get $sizing file]
    if {[catch {ilmat::topology::$design [dict get $sizing variant] [dict get $sizing trim]} cells]} {
        ilmat::fail $name $cells
    }

    set used {}
    set counted [concat {vdd vss clk inp inn pd} [lindex [ilmat::topology::trim_ports [dict get $sizing trim]] 0]]
    set text "* $design schematic, written by ilmat netlist from [file tail $name]\n"
    if {[dict size $allowance]} {
        append text "* with a wiring allowance on every net, for simulation only\n"
    }
    foreach {cell ports body} $cells {
        append text "\n.subckt $cell [join $ports]\n"
        set nets {}
        foreach row $body {
            if {[llength $row] == 3} {
                lassign $row instance master nodes
                append text "$instance [join $nodes] $master\n"
                continue
            }
            lassign $row device drain gate source bulk sized_as
            append text [device_lines $sizing $device [list $drain $gate $source $bulk] $sized_as] \n
            lappend used [expr {$sized_as eq "" ? $device : $sized_as}]
            foreach net [lrange $row 1 3] {
                if {$net ni $counted} {
                    lappend nets $net
                    lappend counted $net
                }
            }
        }
        if {[dict size $allowance]} {
            append text [wiring $nets $allowance [terminals $sizing]]
        }
        append text ".ends $cell\n"
    }

    # Every sized device must be placed exactly once
    foreach device [dict keys [dict get $sizing devices]] {
        if {$device ni $used} {
            ilmat::fail $name "device $device is sized but not in the $design schematic"
        }
    }
    return $text
}

# Device terminals on each net of a sizing, a finger counting as one
# terminal for each of its drain, gate and source
proc ilmat::netlist::terminals {sizing} {
    set counts {}
    dict for {part rows} [ilmat::topology::comparator_devices [dict get $sizing variant] [dict get $sizing trim]] {
        foreach row $rows {
            lassign $row device drain gate source bulk sized_as
            set nf [dict get [ilmat::sizing::device $sizing [expr {$sized_as eq "" ? $device : $sized_as}]] nf]
            foreach net [list $drain $gate $source] {
                dict incr counts $net $nf
            }
        }
    }
    return $counts
}

# Wiring allowance of one net in fF. ALLOWANCE holds patterns of net names
# in order, the first that matches giving the net's entry ("*" last, for
# every other net); an entry is a fixed value or {base per-terminal}, since
# a net's wire grows with the devices that it joins.
proc ilmat::netlist::allowance_of {allowance net terminals} {
    set entry ""
    foreach {pattern value} $allowance {
        if {[string match $pattern $net]} {
            set entry $value
            break
        }
    }
    if {$entry eq ""} {
        return ""
    }
    lassign $entry base each
    if {$each eq ""} {
        return $base
    }
    set count [expr {[dict exists $terminals $net] ? [dict get $terminals $net] : 0}]
    return [expr {$base + $each * $count}]
}

# Wiring capacitors on the nets that a cell is the first to name
proc ilmat::netlist::wiring {nets allowance terminals} {
    set text ""
    foreach net $nets {
        set value [allowance_of $allowance $net $terminals]
        if {$value eq ""} {
            continue
        }
        if {$value > 0} {
            append text "Cwire_$net $net vss [format %.4g $value]f\n"
        }
    }
    return $text
}

# Write the subcircuits of one design into OUT_DIR/DESIGN.spice
proc ilmat::netlist::write {design sizing_path out_dir {allowance {}}} {
    set sizing [ilmat::sizing::load $sizing_path $design]
    set path [file join $out_dir $design.spice]
    ilmat::write_file $path [text $design $sizing $allowance]
    return $path
}
