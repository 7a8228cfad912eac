# Layout driver

namespace eval ilmat::layout {}

# Write the sizes as a Tcl dict for the Magic script
proc ilmat::layout::sizes_text {sizing} {
    set text "# Sizes from [file tail [dict get $sizing file]]\n"
    append text "[list set variant [dict get $sizing variant]]\nset sizes {\n"
    dict for {name size} [dict get $sizing devices] {
        append text "    [list $name $size]\n"
    }
    append text "}\n"
    return $text
}

# Show a path from the project root where it lies inside the project
proc ilmat::layout::shown {path} {
    set root [ilmat::project_path]/
    set path [file normalize $path]
    if {[string first $root $path] == 0} {
        return [string range $path [string length $root] end]
    }
    return $path
}

# Draw DESIGN with Magic into OUT_DIR/DESIGN.gds
proc ilmat::layout::write {design sizing_path out_dir} {
    set sizing [ilmat::sizing::load $sizing_path $design]
    set script [ilmat::project_path lib ilmat layout $design.tcl]
    if {![file exists $script]} {
        ilmat::fail $sizing_path "Ilmat has no layout script for design $design"
    }
    set kit [dict get $sizing kit]
    set rcfile [file normalize [file join $::env(PDK_ROOT) $kit libs.tech magic $kit.magicrc]]
    if {![file exists $rcfile]} {
        ilmat::fail $rcfile "no such file, so Magic cannot load kit $kit"
    }
    set magic [auto_execok magic]
    if {$magic eq ""} {
        ilmat::fail [shown $script] "Magic is not on PATH"
    }

    # Remove the old result first, so a failed run leaves no GDS behind
    set target [file join $out_dir $design.gds]
    file delete -force $target
    set run [file join [file dirname $out_dir] layout_run]
    file delete -force $run
    file mkdir $run
    ilmat::write_file [file join $run sizes.tcl] [sizes_text $sizing]

    # Run Magic in the run folder
    set log [file join $run magic.log]
    set here [pwd]
    cd $run
    set status [catch {
        exec {*}$magic -dnull -noconsole -rcfile $rcfile $script < /dev/null >& magic.log
    } message options]
    cd $here

    # Judge the run by its log
    set text ""
    if {[file exists $log]} {
        set text [ilmat::read_file $log]
    }
    set where "see [shown $log]"
    if {[regexp -line {^LAYOUT-ERROR: (.*)$} $text -> problem]} {
        ilmat::fail $sizing_path "layout failed: $problem; $where"
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            ilmat::fail [shown $script] "Magic exited with status [lindex $code 2]; $where"
        }
        ilmat::fail [shown $script] "Magic did not run: [lindex [split $message \n] 0]"
    }
    set drawn [file join $run $design.gds]
    if {![string match "*LAYOUT-DONE*" $text] || ![file exists $drawn] || [file size $drawn] == 0} {
        ilmat::fail [shown $script] "Magic stopped before writing $design.gds; $where"
    }

    file mkdir $out_dir
    file rename -force $drawn $target
    if {[regexp -line {^LAYOUT-SIZE: (\S+) (\S+)$} $text -> width height]} {
        puts "ilmat layout $design: block $width um x $height um, no Magic DRC errors"
    }
    return $target
}

# Wiring of every net of an extracted netlist in fF, as the sum of the
# capacitors that touch it. A net keeps the schematic's name without the
# part instance that flattening puts in front (xcore_di_p is di_p).
proc ilmat::layout::wiring {path} {
    set text [ilmat::read_file $path]
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set wiring {}
    set count 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match {[Cc]*} $line]} {
            continue
        }
        if {![regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([afpnum]?)\s*$} $line -> first second value unit]
                || ![string is double -strict $value] || $value < 0} {
            ilmat::fail $path "line $number is not a capacitor with two nets and a value: [string range $line 0 59]"
        }
        set femtofarads [expr {$value * ($unit eq "" ? 1.0 : [dict get $scales $unit]) * 1e15}]
        incr count
        if {$first eq $second} {
            continue
        }
        foreach net [list $first $second] {
            regsub {^x[a-z]+_} $net {} net
            dict set wiring $net [expr {([dict exists $wiring $net] ? [dict get $wiring $net] : 0.0) + $femtofarads}]
        }
    }
    if {$count == 0} {
        ilmat::fail $path "holds no capacitors, so it is no extraction with wiring"
    }
    return $wiring
}

# Set each net's wiring against its allowance, the largest excess first:
# rows of net, wiring and allowance in fF. ALLOWANCE maps a net to fF with
# "*" for every other net; the nets in SKIP, such as ports, have none.
proc ilmat::layout::wiring_rows {wiring allowance {skip {}} {terminals {}}} {
    set rows {}
    dict for {net value} $wiring {
        if {$net in $skip} {
            continue
        }
        set limit [ilmat::netlist::allowance_of $allowance $net $terminals]
        if {$limit eq ""} {
            continue
        }
        lappend rows [list $net $value $limit [expr {$value - $limit}]]
    }
    return [lmap row [lsort -real -decreasing -index 3 [lsort -index 0 $rows]] {lrange $row 0 2}]
}

# Print each net's wiring in an extracted netlist of DESIGN against the
# sizing's allowance, ports left out, the largest excess first
proc ilmat::layout::wiring_table {design sizing_path extracted} {
    set sizing [ilmat::sizing::load $sizing_path $design]
    set rows [wiring_rows [wiring $extracted] $ilmat::size::allowance \
        [ilmat::topology::ports [dict get $sizing trim]] [ilmat::netlist::terminals $sizing]]
    set text [format "%-10s %8s %10s\n" net "wiring" "allowance"]
    set over {}
    foreach row $rows {
        lassign $row net value limit
        set verdict [expr {$value > $limit + 1e-9 ? "over" : "within"}]
        append text [format "%-10s %8.2f %10.2f  %s\n" $net $value $limit $verdict]
        if {$verdict eq "over"} {
            lappend over $net
        }
    }
    if {[llength $over]} {
        append text "[llength $over] nets over their allowance: [join $over {, }]\n"
    } else {
        append text "every net within its allowance\n"
    }
    return $text
}

# Extract the layout that sign-off reads and print its wiring report. The
# extraction reads the configured GDS and schematic, so a layout drawn into
# another folder gets no report, and says so.
proc ilmat::layout::report {design sizing_path out} {
    set config [ilmat::project_path signoff $design.toml]
    if {[file normalize $out] ne [file normalize [ilmat::project_path build $design]]} {
        puts "ilmat layout $design: no wiring report, since signoff extract reads build/$design alone"
        return
    }
    if {[auto_execok signoff] eq ""} {
        ilmat::fail $config "signoff is not on PATH, so the layout cannot be extracted for its wiring report"
    }
    set here [pwd]
    cd [ilmat::project_path]
    set status [catch {exec signoff extract [shown $config] $design 2>@1} log]
    cd $here
    set extracted [ilmat::project_path build extracted $design.spice]
    if {$status || ![file exists $extracted]} {
        ilmat::fail $config "signoff extract failed, so there is no wiring report: [lindex [split [string trim $log] \n] end]"
    }
    puts "ilmat layout $design: wiring of each net in fF against the sizing's allowance"
    puts -nonewline [wiring_table $design $sizing_path $extracted]
}
