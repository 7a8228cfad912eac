# Layout: every variant draws, and the drawing keeps its rules

set good_sizing [file join $tests_dir cases sizing_small.tcl]

test "layout of the small case writes a GDS" {
    set out [file join [scratch cli_layout] out]
    lassign [ilmat_cli layout comparator -sizing $good_sizing -out $out] status output
    check {$status == 0} $output
    check {[file size [file join $out gds comparator.gds]] > 0} "no GDS"
}

test "layout of every variant case writes a GDS" {
    foreach name {pulldown nikolic nand_equaliser pulldown_reset nor_cut} {
        set out [file join [scratch cli_layout_$name] out]
        set sizing [file join $tests_dir cases sizing_$name.tcl]
        lassign [ilmat_cli layout comparator -sizing $sizing -out $out] status output
        check {$status == 0} "$name: $output"
        check {[file size [file join $out gds comparator.gds]] > 0} "$name: no GDS"
    }
}

# Read the records of a GDS file as a list of record type and body
proc gds_records {path} {
    set in [open $path rb]
    set data [read $in]
    close $in
    set records {}
    set offset 0
    while {$offset + 4 <= [string length $data]} {
        binary scan $data @${offset}Sucu length type
        if {$length < 4} {
            break
        }
        lappend records $type [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        incr offset $length
    }
    return $records
}

# List the label texts of one cell in a GDS file
proc gds_labels {path cell} {
    set labels {}
    set current ""
    foreach {type body} [gds_records $path] {
        switch -- $type {
            6 {
                set current [string trimright $body \0]
            }
            25 {
                if {$current eq $cell} {
                    lappend labels [string trimright $body \0]
                }
            }
        }
    }
    return $labels
}

# Map the instance names of one cell in a GDS file to their x and y, which
# Magic writes as a property of each reference after its place
proc gds_instances {path cell} {
    set instances {}
    set current ""
    set place {}
    foreach {type body} [gds_records $path] {
        switch -- $type {
            6 {
                set current [string trimright $body \0]
            }
            16 {
                binary scan $body I2 place
            }
            44 {
                if {$current eq $cell} {
                    dict set instances [string trimright $body \0] $place
                }
            }
        }
    }
    return $instances
}

# Draw a sizing and return the labels of the top cell
proc layout_labels {name sizing} {
    set out [file join [scratch cli_$name] out]
    lassign [ilmat_cli layout comparator -sizing $sizing -out $out] status output
    check {$status == 0} $output
    return [gds_labels [file join $out gds comparator.gds] comparator]
}

# Draw a sizing and return the instances of the top cell
proc layout_instances {name sizing} {
    set out [file join [scratch cli_$name] out]
    lassign [ilmat_cli layout comparator -sizing $sizing -out $out] status output
    check {$status == 0} $output
    return [gds_instances [file join $out gds comparator.gds] comparator]
}

# Write a copy of a sizing with another trim line
proc retrimmed {name sizing line} {
    set path [file join [scratch cli_$name] sizing.tcl]
    ilmat::write_file $path [regsub -line {^trim .*$} [ilmat::read_file $sizing] $line]
    return $path
}

test "layout labels a trim port for each bit of the sizing" {
    set labels [layout_labels ports $good_sizing]
    foreach port {vdd vss clk inp inn outp outn pd trim0 trim1 trim2} {
        check {$port in $labels} "no label for port $port"
    }
    check {"trim3" ni $labels} "a label for trim3, past the 3 bits of the sizing"
}

test "layout without a trim line draws no trim port" {
    set path [retrimmed untrimmed $good_sizing ""]
    set labels [layout_labels untrimmed_out $path]
    check {"pd" in $labels} "no label for port pd"
    check {[llength [lsearch -all -glob $labels trim*]] == 0} "trim labels: $labels"
}

# Map each width trim switch of a drawn sizing to its trim device
proc width_stacks {instances} {
    set stacks {}
    foreach name [dict keys $instances] {
        if {[regsub {^ts([ab]?\d+_[pn])$} $name {tw\1} device]} {
            dict set stacks $name $device
        }
    }
    return $stacks
}

test "layout stands each width trim switch straight over its device" {
    foreach name {small pulldown} {
        set instances [layout_instances width_$name [file join $tests_dir cases sizing_$name.tcl]]
        set stacks [width_stacks $instances]
        check {[dict size $stacks] > 0} "$name: no width trim switches among [dict keys $instances]"
        dict for {switch device} $stacks {
            lassign [dict get $instances $switch] switch_x switch_y
            lassign [dict get $instances $device] device_x device_y
            check {$switch_x == $device_x && $switch_y > $device_y} \
                "$name: $switch at $switch_x $switch_y, $device at $device_x $device_y"
        }
    }
}

test "layout mirrors the width trim where the twins are equal" {
    set instances [layout_instances width_mirror [file join $tests_dir cases sizing_pulldown.tcl]]
    dict for {switch device} [width_stacks $instances] {
        regsub {^ts} $switch tk tie
        check {[dict exists $instances $tie]} "no tie $tie beside $switch"
        foreach left [list $switch $device $tie] {
            if {![regsub {_p$} $left _n right]} {
                continue
            }
            lassign [dict get $instances $left] left_x left_y
            lassign [dict get $instances $right] right_x right_y
            check {$left_x == -$right_x && $left_y == $right_y} \
                "$left at $left_x $left_y, $right at $right_x $right_y"
        }
    }
}

test "layout draws the small case with a capacitance trim too" {
    set path [retrimmed capacitance $good_sizing "trim capacitance bits 3 unit 0.3"]
    set instances [layout_instances capacitance_out $path]
    foreach name {tva0_p tvb0_n tv1_p tv2_n bi2_p bo2_n} {
        check {[dict exists $instances $name]} "no instance $name"
    }
    check {[llength [lsearch -all -glob [dict keys $instances] tw*]] == 0} "width trim devices in a capacitance trim"
}

# Read the rows of a layout run's log, each as its members from left to right
proc layout_rows {out} {
    set rows {}
    set log [file join $out layout_run magic.log]
    foreach line [split [ilmat::read_file $log] \n] {
        if {[regexp {^row \d+: \S+ um wide: (.*)$} $line -> names]} {
            lappend rows $names
        }
    }
    return $rows
}

test "layout of each new circuit choice writes a GDS free of Magic DRC errors" {
    foreach name {nor_cut nor_clocked pulldown_cut nand_cut} {
        set out [file join [scratch cli_choice_$name] out]
        set sizing [file join $tests_dir cases sizing_layout_$name.tcl]
        puts -nonewline "$name "
        flush stdout
        lassign [ilmat_cli layout comparator -sizing $sizing -out $out] status output
        check {$status == 0} "$name: $output"
        check {[string match "*no Magic DRC errors*" $output]} "$name: $output"
        check {[file size [file join $out gds comparator.gds]] > 0} "$name: no GDS"
    }
}

test "layout draws the devices and nets of the schematic for a NOR case with a tail cut" {
    set path [file join $tests_dir cases sizing_layout_nor_cut.tcl]
    set sizing [ilmat::sizing::load $path comparator]
    set devices {}
    set nets {}
    dict for {part members} [ilmat::topology::comparator_devices [dict get $sizing variant] [dict get $sizing trim]] {
        foreach member $members {
            lassign $member name drain gate source
            lappend devices $name
            lappend nets $drain $gate $source
        }
    }
    set devices [lsort $devices]
    set nets [lsort -unique $nets]

    set out [file join [scratch cli_nor_cut_devices] out]
    lassign [ilmat_cli layout comparator -sizing $path -out $out] status output
    check {$status == 0} $output
    set gds [file join $out gds comparator.gds]
    set drawn [lsort [dict keys [gds_instances $gds comparator]]]
    set labels [lsort -unique [gds_labels $gds comparator]]
    foreach {what schematic layout} [list devices $devices $drawn nets $nets $labels] {
        set missing [lmap name $schematic {expr {$name in $layout ? [continue] : $name}}]
        set extra [lmap name $layout {expr {$name in $schematic ? [continue] : $name}}]
        check {$missing eq "" && $extra eq ""} "$what missing from the layout: $missing; not in the schematic: $extra"
    }
}

test "layout stands the tail cut on the axis right under the tail" {
    set out [file join [scratch cli_tail_cut] out]
    set sizing [file join $tests_dir cases sizing_layout_pulldown_cut.tcl]
    lassign [ilmat_cli layout comparator -sizing $sizing -out $out] status output
    check {$status == 0} $output
    set instances [gds_instances [file join $out gds comparator.gds] comparator]
    lassign [dict get $instances tail] tail_x tail_y
    lassign [dict get $instances tc] cut_x cut_y
    check {$tail_x == 0 && $cut_x == 0 && $cut_y < $tail_y} "tail at $tail_x $tail_y, tc at $cut_x $cut_y"
    dict for {name place} $instances {
        lassign $place x y
        check {$x != 0 || $y <= $cut_y || $y >= $tail_y} "$name stands on the axis between tc and the tail"
    }
    foreach row [layout_rows $out] {
        if {"tc" in $row} {
            foreach name {gn_p gn_n gp_p gp_n} {
                check {$name in $row} "$name is not in the row of tc: $row"
            }
        }
    }
}

test "layout stands each width trim tie beside its switch or its device" {
    foreach name {nor_clocked nand_cut} {
        set out [file join [scratch cli_ties_$name] out]
        set sizing [file join $tests_dir cases sizing_layout_$name.tcl]
        lassign [ilmat_cli layout comparator -sizing $sizing -out $out] status output
        check {$status == 0} "$name: $output"
        set ties 0
        foreach row [layout_rows $out] {
            set index 0
            foreach member $row {
                if {[regsub {^tk} $member {} stem]} {
                    incr ties
                    set neighbours [list [lindex $row $index-1] [lindex $row $index+1]]
                    check {"ts$stem" in $neighbours || "tw$stem" in $neighbours} \
                        "$name: $member stands between [join $neighbours { and }]"
                }
                incr index
            }
        }
        # Seven bits on each side, the three lowest as two members
        check {$ties == 20} "$name: $ties ties drawn, not 20"
    }
}

test "layout refuses a tail-cut sizing without the cut device" {
    set path [file join [scratch cli_no_cut] sizing.tcl]
    ilmat::write_file $path [regsub -line {^device tc .*$} \
        [ilmat::read_file [file join $tests_dir cases sizing_layout_nor_cut.tcl]] ""]
    set out [file join [file dirname $path] out]
    lassign [ilmat_cli layout comparator -sizing $path -out $out] status output
    check {$status != 0} "accepted: $output"
    check {[llength [split [string trim $output] \n]] == 1} "not one line: $output"
    check {[string match "*layout failed: no size for device tc;*" $output]} "unexpected message: $output"
    check {![file exists [file join $out gds comparator.gds]]} "GDS written"
}

test "layout without Magic leaves no GDS" {
    set out [file join [scratch cli_nomagic] out]
    set saved $::env(PATH)
    set ::env(PATH) [join [lsearch -all -inline -not -glob [split $saved :] */local/*] :]
    set missing [expr {[auto_execok magic] eq ""}]
    lassign [ilmat_cli layout comparator -sizing $good_sizing -out $out] status output
    set ::env(PATH) $saved
    check {$missing} "magic is still on the reduced PATH"
    check {$status != 0 && [string match "*Magic is not on PATH*" $output]} $output
    check {![file exists [file join $out gds comparator.gds]]} "GDS written"
}
