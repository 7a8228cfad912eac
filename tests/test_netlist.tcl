# Netlist writer and sizing reader

set case_file [file join $tests_dir cases sizing_small.tcl]
set case_text [ilmat::read_file $case_file]

# Write a variant of the small case and return its path
proc variant {name old new} {
    global case_text
    set dir [scratch $name]
    set text [string map [list $old $new] $case_text]
    if {$text eq $case_text} {
        error "variant $name changed nothing"
    }
    set path [file join $dir sizing.tcl]
    ilmat::write_file $path $text
    return $path
}

# Expect a one-line refusal naming the file and the problem, with no netlist written
proc refused {path pattern} {
    set out [file join [file dirname $path] out]
    lassign [ilmat_cli netlist comparator -sizing $path -out $out] status output
    check {$status != 0} "accepted: $output"
    check {[llength [split [string trim $output] \n]] == 1} "not one line: $output"
    check {[string match "*[file tail $path]*" $output]} "does not name the file: $output"
    check {[string match $pattern $output]} "unexpected message: $output"
    check {![file exists $out]} "left output in $out"
}

test "small case netlist" {
    set out [scratch netlist_small]
    lassign [ilmat_cli netlist comparator -sizing $case_file -out $out] status output
    check {$status == 0} $output
    set text [ilmat::read_file [file join $out netlist comparator.spice]]

    check {[string match "\**" $text]} "no title line"
    check {[regexp -line {^\.subckt comparator vdd vss clk inp inn outp outn pd( trim\d+)*$} $text]} "top port order"
    check {![regexp -nocase {\ym\s*=} $text]} "m= in the netlist"

    set sizing [ilmat::sizing::load $case_file comparator]
    set copies {}
    dict for {part rows} [ilmat::topology::comparator_devices [dict get $sizing variant] [dict get $sizing trim]] {
        foreach row $rows {
            if {[lindex $row 5] ne ""} {
                dict lappend copies [lindex $row 5] [lindex $row 0]
            }
        }
    }
    dict for {name size} [dict get $sizing devices] {
        set nf [dict get $size nf]
        set pattern [expr {$nf == 1 ? "^X$name .*$" : "^X${name}_\\d+ .*$"}]
        if {[dict exists $copies $name]} {
            # A bit buffer's size serves one instance a bit
            set pattern "^X(?:[join [dict get $copies $name] |]) .*$"
            set nf [llength [dict get $copies $name]]
            dict set size w [expr {[dict get $size w] * $nf}]
        }
        set lines [regexp -all -inline -line $pattern $text]
        check {[llength $lines] == $nf} "device $name appears [llength $lines] times, not $nf"
        set total 0.0
        foreach line $lines {
            regexp {L=(\S+)} $line -> l
            regexp {W=(\S+)} $line -> w
            regexp {nf=(\S+)} $line -> fingers
            check {abs($l - [dict get $size l]) < 1e-9} "$name: L $l"
            check {$fingers == 1} "$name: nf $fingers on one finger"
            check {[lindex $line 5] eq [dict get $size type]} "$name: model [lindex $line 5]"
            set total [expr {$total + $w}]
        }
        check {abs($total - [dict get $size w]) < 1e-6} "$name: fingers add up to W $total"
    }

    check {[regexp -line {^Xin_p_1 di_p inp tail vss } $text]} "in_p connections"
    check {[regexp -line {^Xxn_n x_n x_p di_n vss } $text]} "xn_n connections"
    check {[regexp -line {^Xgin_p m_p sb_p vss vss } $text]} "output latch input on the ground side"
}

test "every variant case places exactly its variant's devices" {
    foreach name {small pulldown nikolic nand_equaliser pulldown_reset} {
        set path [file join $tests_dir cases sizing_$name.tcl]
        set sizing [ilmat::sizing::load $path comparator]
        set text [ilmat::netlist::text comparator $sizing]
        set expected {}
        set placed {}
        dict for {part rows} [ilmat::topology::comparator_devices [dict get $sizing variant] [dict get $sizing trim]] {
            foreach row $rows {
                lappend placed [lindex $row 0]
                set sized [expr {[lindex $row 5] eq "" ? [lindex $row 0] : [lindex $row 5]}]
                if {$sized ni $expected} {
                    lappend expected $sized
                }
            }
        }
        check {[lsort $expected] eq [lsort [dict keys [dict get $sizing devices]]]} "$name: sized devices differ from the variant's"
        foreach device $placed {
            check {[regexp -line "^X${device}(_\\d+)? " $text]} "$name: $device not in the netlist"
        }
    }
}

test "an unknown variant choice is refused" {
    refused [variant bad_variant "variant output nand" "variant output nox"] "*output 'nox' is not one of*"
    refused [variant short_variant "variant output nand integration_reset reset helper none tail clocked" "variant output nand"] "*no value for 'integration_reset'*"
}

test "allowance puts one wiring capacitor on each net" {
    set sizing [ilmat::sizing::load $case_file comparator]
    set text [ilmat::netlist::text comparator $sizing {clki 3.0 * 1.5}]
    check {[regexp -all -line {^Cwire_clki clki vss 3f$} $text] == 1} "clki allowance"
    check {[regexp -all -line {^Cwire_x_p x_p vss 1.5f$} $text] == 1} "x_p allowance"
    check {![regexp -line {^Cwire_(vdd|vss|clk|inp|inn) } $text]} "allowance on a supply or an input"
    check {![regexp {Cwire} [ilmat::netlist::text comparator $sizing]]} "allowance without asking"
}

test "an allowance per terminal grows with the device fingers on the net, counted by hand" {
    set sizing [ilmat::sizing::load $case_file comparator]
    set terminals [ilmat::netlist::terminals $sizing]
    # x_p: drains of xn_p, xp_p and rx_p, gates of xn_n, xp_n, s1n_p and s1p_p, one finger each here
    set hand 0
    foreach {device role} {xn_p drain xp_p drain rx_p drain xn_n gate xp_n gate s1n_p gate s1p_p gate} {
        incr hand [dict get $sizing devices $device nf]
    }
    check {[dict get $terminals x_p] == $hand} "x_p: [dict get $terminals x_p] terminals, by hand $hand"
    set value [ilmat::netlist::allowance_of {clki {4.0 0.3} * {2.5 0.3}} x_p $terminals]
    check {abs($value - (2.5 + 0.3 * $hand)) < 1e-9} "x_p allowance $value fF"
    set text [ilmat::netlist::text comparator $sizing {clki {4.0 0.3} * {2.5 0.3}}]
    check {[regexp -line "^Cwire_x_p x_p vss [format %.4g $value]f\$" $text]} "no x_p capacitor of $value fF"
    check {[ilmat::netlist::allowance_of {clki 3.0} x_p $terminals] eq ""} "an allowance for a net that has none"
}

test "multi-finger junctions" {
    lassign [ilmat::netlist::junctions 3.0 3] ad as pd ps
    check {abs($ad - 2 * 1.0 * 0.29) < 1e-9} "ad $ad"
    check {abs($ps - 2 * 2 * (1.0 + 0.29)) < 1e-9} "ps $ps"
    lassign [ilmat::netlist::junctions 2.0 2] ad as pd ps
    check {abs($ad - 0.29) < 1e-9 && abs($as - 2 * 0.29) < 1e-9} "ad $ad as $as"
}

test "missing sizing file" {
    refused [file join [scratch missing] sizing.tcl] "*no such file*"
}

test "garbled sizing file" {
    refused [variant garbled "device tail " "device tail \{"] "*line*"
}

test "non-numeric width" {
    refused [variant non_numeric "w 3.0  l 0.36" "w 3.0u l 0.36"] "*tail*not a positive number*"
}

test "length just below 0.35 um" {
    refused [variant short_l "w 2.2  l 0.37" "w 2.2  l 0.345"] "*in_p*below the 0.35 um*"
}

test "length of exactly 0.35 um" {
    set path [variant exact_l "w 2.2  l 0.37" "w 2.2  l 0.35"]
    lassign [ilmat_cli netlist comparator -sizing $path -out [file join [file dirname $path] out]] status output
    check {$status == 0} $output
}

test "finger just below 0.42 um" {
    refused [variant narrow "w 3.0  l 0.36 nf 3" "w 1.245 l 0.36 nf 3"] "*tail*finger width 0.415*"
}

test "device of kit nokit" {
    refused [variant nokit_device "xn_p  sky130_fd_pr__nfet_01v8_lvt" "xn_p  nokit_fd_pr__nfet_01v8_lvt"] "*nokit_fd_pr__nfet_01v8_lvt is not a device*"
}

test "kit nokit" {
    refused [variant nokit_kit "kit sky130A" "kit nokit"] "*kit nokit is not installed*"
}

test "m= as a size" {
    refused [variant multiplier "w 0.5  l 0.35 nf 1" "w 0.5  l 0.35 nf 1 m 2"] "*unknown size 'm'*"
}

test "device left out" {
    refused [variant left_out "device rx_n " "# device rx_n "] "*no size for device rx_n*"
}

test "device not in the schematic" {
    refused [variant extra "device gfp_n " "device spare sky130_fd_pr__nfet_01v8_lvt w 1 l 0.35\ndevice gfp_n "] "*spare is sized but not in*"
}

test "commands outside the format" {
    refused [variant command "vdd 1.2" "vdd 1.2\nfile delete sizing.tcl"] "*line 5: invalid command name*"
}

test "wrong design" {
    refused [variant design "design comparator" "design rival"] "*sizes design rival*"
}

test "length off the 10 nm grid" {
    refused [variant off_grid "w 2.2  l 0.37" "w 2.2  l 0.375"] "*in_p*l 0.375 um is off the 10 nm grid*"
}

test "finger width off the 10 nm grid" {
    refused [variant off_grid_w "w 0.5  l 0.35 nf 1" "w 0.505  l 0.35 nf 1"] "*ck1_n*finger width 0.505 um is off the 10 nm grid*"
}
