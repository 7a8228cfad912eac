# Layout: every variant draws, and the drawing keeps its rules

set good_sizing [file join $tests_dir cases sizing_small.tcl]
set seven_bits [file join $tests_dir cases sizing_layout_nor_cut.tcl]
set drawn_cases {}

# Draw a sizing once and return {status output folder}
proc drawn {name sizing} {
    global drawn_cases
    if {![dict exists $drawn_cases $name]} {
        set out [file join [scratch layout_$name] out]
        puts -nonewline "$name "
        flush stdout
        lassign [ilmat_cli layout comparator -sizing $sizing -out $out] status output
        dict set drawn_cases $name [list $status $output $out]
    }
    return [dict get $drawn_cases $name]
}

# Draw a sizing that must draw and return its output folder
proc drawn_ok {name sizing} {
    lassign [drawn $name $sizing] status output out
    check {$status == 0} "$name: $output"
    return $out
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

# Map the instance names of one cell in a GDS file to the centre of each
# instance's cell in nanometres. Magic writes the name as a property of
# each reference after its place, and may shift a cell's origin.
proc gds_instances {path cell} {
    set boxes {}
    set instances {}
    set current ""
    set element ""
    set scale 1.0
    foreach {type body} [gds_records $path] {
        switch -- $type {
            3 {
                set scale [expr {[gds_real [string range $body 8 15]] * 1e9}]
            }
            6 {
                set current [string trimright $body \0]
            }
            8 - 10 {
                set element $type
                set angle 0
                set mirrored 0
            }
            18 {
                set child [string trimright $body \0]
            }
            26 {
                binary scan $body Su flags
                set mirrored [expr {$flags >> 15}]
            }
            28 {
                set angle [gds_real $body]
            }
            16 {
                set count [expr {[string length $body] / 4}]
                binary scan $body I$count values
                if {$element == 8} {
                    foreach {x y} $values {
                        gds_grow boxes $current $x $y
                    }
                } else {
                    set place $values
                }
            }
            44 {
                if {$current eq $cell && $element == 10} {
                    lassign [dict get $boxes $child] x0 y0 x1 y1
                    set cx [expr {($x0 + $x1) / 2.0}]
                    set cy [expr {($y0 + $y1) / 2.0}]
                    if {$mirrored} {
                        set cy [expr {-$cy}]
                    }
                    set turn [expr {$angle * acos(-1) / 180}]
                    lassign $place px py
                    set x [expr {$px + $cx * cos($turn) - $cy * sin($turn)}]
                    set y [expr {$py + $cx * sin($turn) + $cy * cos($turn)}]
                    dict set instances [string trimright $body \0] \
                        [list [expr {round($x * $scale)}] [expr {round($y * $scale)}]]
                }
            }
        }
    }
    return $instances
}

proc gds_grow {name cell x y} {
    upvar 1 $name boxes
    if {![dict exists $boxes $cell]} {
        dict set boxes $cell [list $x $y $x $y]
        return
    }
    lassign [dict get $boxes $cell] x0 y0 x1 y1
    dict set boxes $cell [list [expr {min($x0, $x)}] [expr {min($y0, $y)}] [expr {max($x1, $x)}] [expr {max($y1, $y)}]]
}

# Decode an eight-byte GDS real: sign, excess-64 exponent of 16, mantissa
proc gds_real {bytes} {
    binary scan $bytes Wu whole
    set first [expr {$whole >> 56}]
    set sign [expr {$first & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    set mantissa [expr {$whole & 0x00ffffffffffffff}]
    return [expr {$sign * $mantissa / pow(2, 56) * pow(16, $exponent)}]
}

proc layout_gds {out} {
    return [file join $out gds comparator.gds]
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

# Write a copy of a sizing with another trim line
proc retrimmed {name sizing line} {
    set path [file join [scratch sizing_$name] sizing.tcl]
    ilmat::write_file $path [regsub -line {^trim .*$} [ilmat::read_file $sizing] $line]
    return $path
}

test "layout draws every case free of Magic DRC errors" {
    foreach sizing [lsort [glob -directory [file join $tests_dir cases] sizing_*.tcl]] {
        set name [string range [file rootname [file tail $sizing]] 7 end]
        lassign [drawn $name $sizing] status output out
        check {$status == 0} "$name: $output"
        check {[string match "*no Magic DRC errors*" $output]} "$name: $output"
        check {[file size [layout_gds $out]] > 0} "$name: no GDS"
    }
}

test "layout labels a trim port for each bit of the sizing" {
    set labels [gds_labels [layout_gds [drawn_ok small $good_sizing]] comparator]
    foreach port {vdd vss clk inp inn outp outn pd trim0 trim1 trim2} {
        check {$port in $labels} "no label for port $port"
    }
    check {"trim3" ni $labels} "a label for trim3, past the 3 bits of the sizing"
}

test "layout without a trim line draws no trim port" {
    set path [retrimmed untrimmed $good_sizing ""]
    set labels [gds_labels [layout_gds [drawn_ok untrimmed $path]] comparator]
    check {"pd" in $labels} "no label for port pd"
    check {[llength [lsearch -all -glob $labels trim*]] == 0} "trim labels: $labels"
}

# Give the fingers of the input pair as {x device}, left to right
proc pair_fingers {instances} {
    set fingers {}
    dict for {name place} $instances {
        if {[regexp {^(in_[pn])(_\d+)?$} $name -> device]} {
            lappend fingers [list [lindex $place 0] $device]
        }
    }
    return [lsort -real -index 0 $fingers]
}

# With an even finger count both centroids lie on the axis within a grid
# step; with an odd one they mirror each other within one finger pitch
test "layout interleaves the input pair fingers about the axis" {
    set cases [list layout_nor_cut $seven_bits comparator [file join $root designs comparator sizing.tcl] \
        pulldown [file join $tests_dir cases sizing_pulldown.tcl]]
    foreach {name sizing} $cases {
        set fingers [pair_fingers [gds_instances [layout_gds [drawn_ok $name $sizing]] comparator]]
        check {[llength $fingers] >= 4} "$name: fingers $fingers"
        set sums {}
        set counts {}
        foreach finger $fingers {
            lassign $finger x device
            dict incr counts $device
            dict set sums $device [expr {[dict exists $sums $device] ? [dict get $sums $device] + $x : $x}]
        }
        set centroids [lmap device {in_p in_n} {expr {[dict get $sums $device] / [dict get $counts $device]}}]
        lassign $centroids p n
        set pitch [expr {[lindex $fingers 1 0] - [lindex $fingers 0 0]}]
        if {[dict get $counts in_p] % 2 == 0} {
            check {abs($p) <= 5 && abs($n) <= 5} "$name: centroids at $centroids nm"
        } else {
            check {abs($p + $n) <= 5 && abs($p) < $pitch} "$name: centroids at $centroids nm, fingers $pitch nm apart"
        }

        # Each half holds both devices, alternating from the axis out
        set half [lmap finger $fingers {expr {[lindex $finger 0] < 0 ? [lindex $finger 1] : [continue]}}]
        check {[llength [lsort -unique $half]] == 2} "$name: left half $half"
        foreach first [lrange $half 0 end-1] second [lrange $half 1 end] {
            check {$first ne $second} "$name: fingers of $first side by side in $half"
        }
    }
}

test "layout ends the input pair row and the latch row with dummies" {
    set rows [layout_rows [drawn_ok layout_nor_cut $seven_bits]]
    set found 0
    foreach row $rows {
        set devices [lmap name $row {expr {$name in {tap ptap ntap} ? [continue] : $name}}]
        if {[lsearch -regexp $devices {^in_[pn]}] >= 0} {
            set first [lsearch -regexp $row {^in_[pn]}]
            set last [lindex [lsearch -all -regexp $row {^in_[pn]}] end]
            check {[lindex $row $first-1] eq "dummy_in_p" && [lindex $row $last+1] eq "dummy_in_n"} \
                "the pair row does not end in dummies: $row"
            incr found
        }
        if {"xn_p" in $devices} {
            check {[string match dummy_* [lindex $devices 0]] && [string match dummy_* [lindex $devices end]]} \
                "the latch row does not end in dummies: $row"
            foreach pair {xn xp} {
                set left [lsearch $devices ${pair}_p]
                set right [lsearch $devices ${pair}_n]
                check {[lindex $devices $left-1] eq "dummy_${pair}_p" && [lindex $devices $right+1] eq "dummy_${pair}_n"} \
                    "no dummy beyond ${pair}_p or ${pair}_n: $row"
            }
            incr found
        }
    }
    check {$found == 2} "found $found of the pair row and the latch row"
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

test "layout stands each width trim switch straight under its device" {
    foreach {name sizing} [list small $good_sizing layout_nor_cut $seven_bits] {
        set instances [gds_instances [layout_gds [drawn_ok $name $sizing]] comparator]
        set stacks [width_stacks $instances]
        check {[dict size $stacks] > 0} "$name: no width trim switches among [dict keys $instances]"
        dict for {switch device} $stacks {
            lassign [dict get $instances $switch] switch_x switch_y
            lassign [dict get $instances $device] device_x device_y
            check {$switch_x == $device_x && $switch_y < $device_y} \
                "$name: $switch at $switch_x $switch_y, $device at $device_x $device_y"
        }
    }
}

test "layout draws the two halves of the trim DAC as mirror images" {
    foreach {name sizing pattern} [list layout_nor_cut $seven_bits {^t[wsk]} pulldown \
            [file join $tests_dir cases sizing_pulldown.tcl] {^t[wsk]} nikolic \
            [file join $tests_dir cases sizing_nikolic.tcl] {^tv}] {
        set instances [gds_instances [layout_gds [drawn_ok $name $sizing]] comparator]
        set count 0
        dict for {left place} $instances {
            if {![regexp $pattern $left] || ![regsub {_p$} $left _n right]} {
                continue
            }
            check {[dict exists $instances $right]} "$name: no $right for $left"
            lassign $place left_x left_y
            lassign [dict get $instances $right] right_x right_y
            check {$left_x == -$right_x && $left_y == $right_y} \
                "$name: $left at $left_x $left_y, $right at $right_x $right_y"
            incr count
        }
        check {$count > 0} "$name: no trim devices drawn"
    }
}

test "layout draws the small case with a capacitance trim too" {
    set path [retrimmed capacitance $good_sizing "trim capacitance bits 3 unit 0.3"]
    set instances [gds_instances [layout_gds [drawn_ok capacitance $path]] comparator]
    foreach name {tva0_p tvb0_n tv1_p tv2_n bi2_p bo2_n} {
        check {[dict exists $instances $name]} "no instance $name"
    }
    check {[llength [lsearch -all -glob [dict keys $instances] tw*]] == 0} "width trim devices in a capacitance trim"
}

test "layout draws the devices and nets of the schematic for a NOR case with a tail cut" {
    set sizing [ilmat::sizing::load $seven_bits comparator]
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

    # A device drawn finger by finger counts once; dummies stand apart
    set gds [layout_gds [drawn_ok layout_nor_cut $seven_bits]]
    set drawn {}
    foreach name [dict keys [gds_instances $gds comparator]] {
        if {[string match dummy_* $name]} {
            continue
        }
        if {$name ni $devices && [regsub {_\d+$} $name {} device] && $device in $devices} {
            set name $device
        }
        lappend drawn $name
    }
    set drawn [lsort -unique $drawn]
    set labels [lsort -unique [gds_labels $gds comparator]]
    foreach {what schematic layout} [list devices $devices $drawn nets $nets $labels] {
        set missing [lmap name $schematic {expr {$name in $layout ? [continue] : $name}}]
        set extra [lmap name $layout {expr {$name in $schematic ? [continue] : $name}}]
        check {$missing eq "" && $extra eq ""} "$what missing from the layout: $missing; not in the schematic: $extra"
    }
}

test "layout stands a cut tail's fingers on each side of the axis, the cut's beyond them, and its NOR gate over the inverters" {
    set out [drawn_ok layout_pulldown_cut [file join $tests_dir cases sizing_layout_pulldown_cut.tcl]]
    set instances [gds_instances [layout_gds $out] comparator]
    foreach name {tail tc} {
        lassign [dict get $instances ${name}_1] left_x left_y
        lassign [dict get $instances ${name}_2] right_x right_y
        check {$left_x == -$right_x && $left_x < 0 && $left_y == $right_y} \
            "${name}_1 at $left_x $left_y, ${name}_2 at $right_x $right_y"
        dict set xs $name $left_x
        dict set ys $name $left_y
    }
    check {[dict get $xs tc] < [dict get $xs tail] && [dict get $ys tc] == [dict get $ys tail]} \
        "tc_1 at [dict get $xs tc] [dict get $ys tc], tail_1 at [dict get $xs tail] [dict get $ys tail]"
    set rows [layout_rows $out]
    set row [lindex $rows [lsearch -glob $rows "*tail_1*"]]
    set at [lsearch $row tail_1]
    check {[lrange $row $at-1 $at+2] eq {tc_1 tail_1 tail_2 tc_2}} "the tail row reads $row"
    set inverters [lsearch -glob $rows "*s1n_p*"]
    set gate [lindex $rows $inverters+1]
    foreach name {gn_p gn_n gp_p gp_n} {
        check {$name in $gate} "$name is not in the row over the inverters: $gate"
    }
}

# Map the instance names of one cell in a GDS file to the cells they place
proc gds_children {path cell} {
    set children {}
    set current ""
    foreach {type body} [gds_records $path] {
        switch -- $type {
            6 {
                set current [string trimright $body \0]
            }
            18 {
                set child [string trimright $body \0]
            }
            44 {
                if {$current eq $cell} {
                    dict set children [string trimright $body \0] $child
                }
            }
        }
    }
    return $children
}

test "layout stands each width trim tie as a pMOS in a row of its own, under its device and over its switch" {
    foreach name {layout_nor_clocked layout_nand_cut} {
        set out [drawn_ok $name [file join $tests_dir cases sizing_$name.tcl]]
        set gds [layout_gds $out]
        set instances [gds_instances $gds comparator]
        set children [gds_children $gds comparator]
        set ties 0
        dict for {tie place} $instances {
            if {![regsub {^tk} $tie {} stem]} {
                continue
            }
            incr ties
            check {[string match *pfet* [dict get $children $tie]]} "$name: $tie is drawn as [dict get $children $tie]"
            lassign $place tie_x tie_y
            lassign [dict get $instances tw$stem] device_x device_y
            lassign [dict get $instances ts$stem] switch_x switch_y
            check {$switch_y < $tie_y && $tie_y < $device_y} \
                "$name: $tie at y $tie_y, not between ts$stem at $switch_y and tw$stem at $device_y"
            check {abs($tie_x - $device_x) < 1000} "$name: $tie at x $tie_x, tw$stem at $device_x"
        }
        # Seven bits on each side, the three lowest as two members
        check {$ties == 20} "$name: $ties ties drawn, not 20"
        foreach row [layout_rows $out] {
            if {[lsearch -glob $row tk*] >= 0} {
                set others [lmap member $row {expr {[string match tk* $member] || $member eq "tap" ? [continue] : $member}}]
                check {$others eq ""} "$name: the tie row also holds $others"
            }
        }
    }
}

test "layout refuses a tail-cut sizing without the cut device" {
    set path [file join [scratch layout_no_cut] sizing.tcl]
    ilmat::write_file $path [regsub -line {^device tc .*$} [ilmat::read_file $seven_bits] ""]
    set out [file join [file dirname $path] out]
    lassign [ilmat_cli layout comparator -sizing $path -out $out] status output
    check {$status != 0} "accepted: $output"
    check {[llength [split [string trim $output] \n]] == 1} "not one line: $output"
    check {[string match "*layout failed: no size for device tc;*" $output]} "unexpected message: $output"
    check {![file exists [layout_gds $out]]} "GDS written"
}

test "layout refuses a tail cut of other than two fingers" {
    set path [file join [scratch layout_cut_fingers] sizing.tcl]
    ilmat::write_file $path [regsub -line {^device tc .*$} [ilmat::read_file $seven_bits] \
        "device tc    sky130_fd_pr__nfet_01v8_lvt w 6 l 0.35 nf 3"]
    set out [file join [file dirname $path] out]
    lassign [ilmat_cli layout comparator -sizing $path -out $out] status output
    check {$status != 0} "accepted: $output"
    check {[llength [split [string trim $output] \n]] == 1} "not one line: $output"
    check {[string match "*layout failed: the tail cut tc must have two fingers, one on each side of the axis, not 3;*" $output]} \
        "unexpected message: $output"
    check {![file exists [layout_gds $out]]} "GDS written"
}

test "layout without Magic leaves no GDS" {
    set out [file join [scratch layout_nomagic] out]
    set saved $::env(PATH)
    set ::env(PATH) [join [lsearch -all -inline -not -glob [split $saved :] */local/*] :]
    set missing [expr {[auto_execok magic] eq ""}]
    lassign [ilmat_cli layout comparator -sizing $good_sizing -out $out] status output
    set ::env(PATH) $saved
    check {$missing} "magic is still on the reduced PATH"
    check {$status != 0 && [string match "*Magic is not on PATH*" $output]} $output
    check {![file exists [layout_gds $out]]} "GDS written"
}

# Load the layout engine's procs, which need no Magic until they draw
foreach part {rules cells place taps pins columns tracks channels stack draw build} {
    source [file join $root lib ilmat layout $part.tcl]
}

# Build a member of a row for the engine's placement procs
proc engine_member {name row nets sd {side l}} {
    return [dict create kind device name $name side $side row $row nets $nets nf [expr {[llength $sd] - 1}] \
        flipped 0 half 93 geometry [dict create turned 0 sd $sd]]
}

test "layout stands a tie with its contacts on its device's of the same nets, the nearer match on either side" {
    set rows::design [dict create mirror {} swap_drains {tw tk}]
    set gates_of {0 down 1 up}
    set device [engine_member tw 1 {di inp ws} {-256 -128 0 128 256}]
    set tie [engine_member tk 0 {di t ws} {-64 64}]
    set shift [rows::alignment $tie $device $gates_of]
    check {$shift == -64} "swapped tie moved $shift out, not -64 (64 towards the axis on the left)"
    dict set rows::design swap_drains {tw}
    set shift [rows::alignment $tie $device $gates_of]
    check {$shift == 64} "tie moved $shift out, not 64"

    # No match, or no shared channel, lines up the centres
    set device [engine_member tw 1 {di inp di} {-128 0 128}]
    check {[rows::alignment $tie $device $gates_of] == 0} "a tie matched a device without its source"
    set device [engine_member tw 1 {di inp ws} {-256 -128 0 128 256}]
    check {[rows::alignment $tie $device {0 up 1 up}] == 0} "a tie facing another channel was matched"
}

test "layout ends a well run at a gap just wider than two wells need" {
    set limit [expr {$rows::well_spacing + 2 * $rows::well_margin}]
    foreach {gap runs} [list $limit 1 [expr {$limit + 1}] 2] {
        set members [list [dict create x 0 half 93 type p] [dict create x [expr {186 + $gap}] half 93 type p]]
        set found [llength [lsort -unique [lmap run [rows::type_runs $members] {lindex $run 2}]]]
        check {$found == $runs} "a gap of $gap gave $found runs, not $runs"
    }
    set members [list [dict create x 0 half 93 type p] [dict create x 200 half 93 type n]]
    check {[lsort -unique [lmap run [rows::type_runs $members] {lindex $run 2}]] eq {0 1}} "unlike neighbours share a run"
}

test "layout crossing keeps each twin's part to its own track, so that others share the tracks off the axis" {
    set rows::design [dict create mirror {a b b a}]
    set item [dict create kind cross low a slot 2 parts {a b} segments {{#cross -1040 1040}}]
    lassign [rows::item_layers $item {a {-1000 -200 300} b {-300 200 1000}}] lower upper
    set spans [lmap layer [list $lower $upper] {lmap segment $layer {lrange $segment 1 2}}]
    check {$spans eq {{{-1040 60} {-60 1040}} {{-340 60} {-60 340}}}} "the two tracks hold $spans"
    check {![rows::segments_meet $upper {{c 400 900}}] && [rows::segments_meet $lower {{c 400 900}}]} \
        "a part from 400 to 900 cannot share the upper track or meets the lower one"
}

test "layout straps a pin through the row below only where that row stands clear of it" {
    set rows::design [dict create through {tail}]
    set rows::rows [list [dict create members [list [dict create x 1000 half 93]]] [dict create members {}]]
    set reach [expr {93 + $rows::stub_conflict}]
    set rows::pins [list \
        [dict create net tail x 0 channel 1 row 1 depth 20] \
        [dict create net tail x [expr {1000 - $reach}] channel 1 row 1 depth 20] \
        [dict create net tail x [expr {1000 - $reach + 1}] channel 1 row 1 depth 20] \
        [dict create net di x 0 channel 1 row 1 depth 20] \
        [dict create net tail x -500 channel 0 row 0 depth 20]]
    rows::through_pins
    set channels [lmap pin $rows::pins {dict get $pin channel}]
    check {$channels eq {0 0 1 1 0}} "pins in channels $channels, not 0 0 1 1 0"

    # A stub of another net from the row below, within reach, holds a pin back
    lset rows::pins 0 [dict create net tail x 0 channel 1 row 1 depth 20]
    lappend rows::pins [dict create net ws x [expr {$rows::stub_conflict - 1}] channel 1 row 0 depth 20]
    rows::through_pins
    check {[dict get [lindex $rows::pins 0] channel] == 1} "a pin passed a stub of ws"
}

# Write an extracted netlist with the given lines
proc extracted {name lines} {
    set path [file join [scratch wiring_$name] comparator.spice]
    ilmat::write_file $path "* comparator, extracted\n.subckt comparator vdd vss\n[join $lines \n]\n.ends comparator\n"
    return $path
}

test "wiring sums every capacitor that touches a net, in fF" {
    set path [extracted sums {
        "X0 xcore_di_p inp xcore_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35"
        "Cw0 xcore_di_p vss 1.5e-15"
        "Cw1 xcore_di_p xcore_tail 0.25f"
        "Cw2 x_p vss 2e-16"
        "Cw3 x_p x_p 1e-15"
    }]
    set wiring [ilmat::layout::wiring $path]
    foreach {net value} {di_p 1.75 tail 0.25 x_p 0.2 vss 1.7} {
        check {abs([dict get $wiring $net] - $value) < 1e-9} "$net: [dict get $wiring $net] fF, not $value"
    }
}

test "wiring rows put the largest excess first in either order of the nets" {
    set allowance {clki 3.0 * 1.5}
    foreach wiring {{x_p 3.5 clki 4.9 s_p 2.0} {s_p 2.0 clki 4.9 x_p 3.5}} {
        set nets [lmap row [ilmat::layout::wiring_rows $wiring $allowance] {lindex $row 0}]
        check {$nets eq {x_p clki s_p}} "order $nets from $wiring"
    }
}

test "wiring table counts a net at its allowance within and one just past it over" {
    set sizing_path [file join $root designs comparator sizing.tcl]
    set terminals [ilmat::netlist::terminals [ilmat::sizing::load $sizing_path comparator]]
    set limit [ilmat::netlist::allowance_of $ilmat::size::allowance di_p $terminals]
    set under [format %.2f [expr {$limit - 0.01}]]
    set over [format %.2f [expr {$limit + 0.01}]]
    set path [extracted limit [list "Cw0 xcore_di_p vss ${under}f" "Cw1 xcore_di_n vss ${over}f"]]
    set table [ilmat::layout::wiring_table comparator $sizing_path $path]
    set shown [format %.2f $limit]
    check {[regexp -line "^di_p +$under +$shown +within\$" $table]} $table
    check {[regexp -line "^di_n +$over +$shown +over\$" $table]} $table
    check {[string match "*nets over their allowance: di_n*" $table]} $table
    check {![regexp -line {^vss } $table]} "a row for the port vss: $table"
}

test "wiring refuses a missing, garbled or empty netlist with one line" {
    fails_with {ilmat::layout::wiring [file join [scratch wiring_missing] nothere.spice]} "*nothere.spice: no such file"
    fails_with {ilmat::layout::wiring [extracted garbled {"Cw0 xcore_di_p vss 1e-15" "Cw1 xcore_di_p 2e-15"}]} \
        "*comparator.spice: line 4 is not a capacitor with two nets and a value: Cw1 xcore_di_p 2e-15"
    fails_with {ilmat::layout::wiring [extracted negative {"Cw0 xcore_di_p vss -1e-15"}]} "*line 3 is not a capacitor*"
    fails_with {ilmat::layout::wiring [extracted empty {"X0 a b c vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35"}]} \
        "*comparator.spice: holds no capacitors, so it is no extraction with wiring"
}
