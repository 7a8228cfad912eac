# Trim DAC: kind choice, trim line, derived devices and the sizing step's tables

# The same dict with its pairs in the opposite order
proc lreverse_pairs {pairs} {
    set reversed {}
    foreach {key value} $pairs {
        set reversed [linsert $reversed 0 $key $value]
    }
    return $reversed
}

# Scores are {fails shift time_ns spread}
test "trim kind: within the shift band the shorter decision time wins, in both orders" {
    set scored {capacitance {0 0.43 2.97 1.76} width {0 0.50 2.29 1.75}}
    foreach order [list $scored [lreverse_pairs $scored]] {
        set kind [ilmat::trim::choose $order]
        check {$kind eq "width"} "chose $kind from $order"
    }
}

test "trim kind: a shift just beyond the band loses to a slower kind, in both orders" {
    set least 0.40
    set scored [list capacitance [list 0 $least 2.97 1.76] width [list 0 [expr {$least * 1.26}] 2.29 1.75]]
    foreach order [list $scored [lreverse_pairs $scored]] {
        set kind [ilmat::trim::choose $order]
        check {$kind eq "capacitance"} "chose $kind from $order"
    }
    set scored [list capacitance [list 0 $least 2.97 1.76] width [list 0 [expr {$least * 1.24}] 2.29 1.75]]
    foreach order [list $scored [lreverse_pairs $scored]] {
        set kind [ilmat::trim::choose $order]
        check {$kind eq "width"} "chose $kind from $order, just inside the band"
    }
}

test "trim kind: at equal time the smaller code shift wins, in both orders" {
    set scored {width {0 0.45 2.3 1.9} capacitance {0 0.43 2.3 1.7}}
    foreach order [list $scored [lreverse_pairs $scored]] {
        set kind [ilmat::trim::choose $order]
        check {$kind eq "capacitance"} "chose $kind from $order"
    }
}

test "trim kind: a kind that failed is never chosen" {
    set scored {reference {1 0.0 0.1 1.0} width {0 0.50 2.29 1.75}}
    foreach order [list $scored [lreverse_pairs $scored]] {
        set kind [ilmat::trim::choose $order]
        check {$kind eq "width"} "chose $kind from $order"
    }
    check {[catch {ilmat::trim::choose {}}]} "an empty choice was accepted"
}

# Sizing file with one trim line in place of the committed one
proc trim_case {name line} {
    global root
    set text [ilmat::read_file [file join $root designs comparator sizing.tcl]]
    regsub -line {^trim .*$} $text $line text
    set path [file join [scratch trim_$name] sizing.tcl]
    ilmat::write_file $path $text
    return $path
}

proc trim_refused {name line pattern} {
    set path [trim_case $name $line]
    set status [catch {ilmat::sizing::load $path comparator} message]
    check {$status == 1} "$name: accepted"
    check {[string match $pattern $message]} "$name: $message"
    check {[llength [split $message \n]] == 1} "$name: not one line"
}

test "a bad trim line is refused with a one-line message" {
    trim_refused kind {trim resistor bits 6 unit 0.1} "*trim kind 'resistor'*"
    trim_refused bits {trim width bits 1 unit 0.1} "*bits '1'*"
    trim_refused grid {trim width bits 6 unit 0.125} "*off the 10 nm grid*"
    trim_refused unit {trim width bits 6} "*trim: no unit*"
    trim_refused short {trim width bits 6 unit 0.1 l 0.3} "*below the 0.35 um*"
    trim_refused reference {trim reference bits 6 unit 2.0} "*draws the capacitance and width trims, not reference*"
}

# Width that bit BIT moves to the n side, from the derived devices
proc trim_step {devices bit} {
    if {[dict exists $devices tw${bit}_p]} {
        return [dict get $devices tw${bit}_p w]
    }
    return [expr {[dict get $devices twa${bit}_p w] - [dict get $devices twb${bit}_p w]}]
}

test "width trim: a step of at least 0.42 um is one device a side, a smaller one the difference of two" {
    set sizing [ilmat::sizing::load [trim_case width {trim width bits 4 unit 0.14}] comparator]
    set devices [dict get $sizing devices]
    foreach {name w nf} {twa0_p 0.56 1 twb0_p 0.42 1 tsa0_n 0.56 1 tsb0_n 0.42 1 twa1_n 1.12 2 twb1_n 0.84 2
            tw2_p 0.56 1 ts2_n 0.56 1 tw3_p 1.12 2} {
        check {abs([dict get $devices $name w] - $w) < 1e-9 && [dict get $devices $name nf] == $nf} \
            "$name: w [dict get $devices $name w] in [dict get $devices $name nf], expected $w in $nf"
    }
    check {![dict exists $devices tw0_p] && ![dict exists $devices tw4_p]} "devices beyond the bits"
    # Each bit's difference between the sides doubles with the unit
    set doubled [ilmat::sizing::load [trim_case doubled {trim width bits 4 unit 0.28}] comparator]
    foreach bit {0 1 2 3} {
        set step [trim_step $devices $bit]
        set twice [trim_step [dict get $doubled devices] $bit]
        check {abs($twice - 2 * $step) < 1e-9} "bit $bit: step $step, doubled $twice"
    }
}

test "a set bit raises the trip point: the lines that turn each side on" {
    set rows [ilmat::topology::trim_devices {kind width bits 2 unit 0.42}]
    set gates {}
    foreach {name drain gate source} $rows {
        dict set gates $name $gate
    }
    # A set bit drives t<k>b high, which must switch in the n side's width
    check {[dict get $gates ts0_n] eq "t0b" && [dict get $gates ts0_p] eq "t0n"} "width switches: $gates"
    check {[dict get $gates tw1_n] eq "inn" && [dict get $gates tw1_p] eq "inp"} "width gates: $gates"
    set rows [ilmat::topology::trim_devices {kind capacitance bits 1 unit 0.42}]
    set lines {}
    foreach {name drain gate source} $rows {
        dict set lines $name $drain
    }
    # A set bit drives t<k>n to 0 V, which inverts the p side's varactor
    check {[dict get $lines tv0_p] eq "t0n" && [dict get $lines tv0_n] eq "t0b"} "varactor lines: $lines"
}

test "a missing varactor table stops the step" {
    size_refused varactor_missing {file delete [file join $tables varactor_ff_hot.tsv]} "*varactor_ff_hot.tsv*no varactor table*"
}

test "a garbled varactor table stops the step" {
    size_refused varactor_garbled {
        set path [file join $tables varactor_tt.tsv]
        set text [ilmat::read_file $path]
        ilmat::write_file $path [regsub {\n([0-9.]+)\t} $text "\n\\1x\t"]
    } "*varactor_tt.tsv*line*not a number*"
}

# Trip points at the lowest and highest code of the committed sizing at tt:
# in the decision bench, and by a DC balance of the input pair with its
# trim devices, drains held at vdd - 0.3 V and the tail on
proc static_trips {sizing dir} {
    set trim [dict get $sizing trim]
    set bits [dict get $trim bits]
    set corner [dict create name tt process tt vdd 1.2 temp 27 res nom cap nom]
    set deck "* static balance of the input pair and the trim\n[ilmat::kit::header sky130A $corner]"
    append deck "Vdd vdd 0 1.2\nVss vss 0 0\nVclk clki 0 1.2\nVcm cm 0 0.7\n"
    append deck "Ep inp cm vd 0 0.5\nEn inn cm vd 0 -0.5\nVd vd 0 0\n"
    append deck "Vmp di_p 0 0.9\nVmn di_n 0 0.9\n"
    foreach {name nodes} {tail {tail clki vss vss} in_p {di_p inp tail vss} in_n {di_n inn tail vss}} {
        append deck [ilmat::netlist::device_lines $sizing $name $nodes] \n
    }
    foreach {name drain gate source} [ilmat::topology::trim_devices $trim] {
        append deck [ilmat::netlist::device_lines $sizing $name [list $drain $gate $source vss]] \n
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        append deck "Vn$bit t${bit}n 0 1.2\nVb$bit t${bit}b 0 0\n"
    }
    append deck ".control\nset num_threads=1\n"
    foreach code {low high} level {0 1.2} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            append deck "alter vn$bit dc = [expr {1.2 - $level}]\nalter vb$bit dc = $level\n"
        }
        append deck "dc vd -0.1 0.1 0.0002\nlet balance = i(vmp) - i(vmn)\n"
        append deck "meas dc trip_$code when balance=0\nlet ${code}_mv = trip_$code * 1e3\necho \"${code}_mv = \$&${code}_mv\"\n"
    }
    append deck ".endc\n.end\n"
    set path [file join $dir static.sp]
    ilmat::write_file $path $deck
    catch {exec ngspice -b $path 2>@1} log
    ilmat::write_file [file join $dir static.log] $log
    return [ilmat::simulate::figures $log]
}

test "trim LSB at tt and its sense: the decision bench against a DC balance" {
    set sizing [ilmat::sizing::load [file join $root designs comparator sizing.tcl] comparator]
    set trim [dict get $sizing trim]
    set bits [dict get $trim bits]
    set dir [scratch trim_lsb]
    set static [static_trips $sizing $dir]
    check {[dict exists $static low_mv] && [dict exists $static high_mv]} "no static trip points: $static"
    set options [dict create -work $dir -jobs 2 -limits [file join $root signoff comparator.limits.toml]]
    set core [ilmat::trim::with_trim $sizing {}]
    set planned {}
    foreach code {low high} {
        dict set planned $code [ilmat::size::text_runs $code [ilmat::size::kind_text $core [dict get $trim kind] \
            $code [dict get $trim unit] $bits $ilmat::size::allowance] {{decision tt 0.7}} $options]
    }
    set results [ilmat::size::run_batch $planned $options]
    set dynamic {}
    foreach code {low high} {
        set found [dict get $results $code {decision tt 0.7}]
        check {[dict exists $found trip_mid_mv]} "no trip point at the $code code: $found"
        dict set dynamic $code [dict get $found trip_mid_mv]
    }
    set steps [expr {(1 << $bits) - 1}]
    set lsb [expr {([dict get $dynamic high] - [dict get $dynamic low]) / $steps}]
    set balance [expr {([dict get $static high_mv] - [dict get $static low_mv]) / $steps}]
    puts "    LSB at tt: decision bench $lsb mV, DC balance $balance mV"
    check {$lsb > 0 && $balance > 0} "a higher code does not raise the trip point: $dynamic, $static"
    check {$lsb / $balance > 0.7 && $lsb / $balance < 1.4} "LSB $lsb mV against $balance mV"
}

test "pd high holds the internal clock low and the latch in reset, with no static path" {
    set sizing [ilmat::sizing::load [file join $root designs comparator sizing.tcl] comparator]
    set dir [scratch power_down]
    set netlist [file join $dir comparator.spice]
    ilmat::write_file $netlist [ilmat::netlist::text comparator $sizing]
    set bits [dict get $sizing trim bits]
    set ports {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend ports trim$bit
    }
    set ports [join $ports]
    foreach corner [ilmat::kit::corners [file join $root signoff comparator.limits.toml]] {
        set name [dict get $corner name]
        set vdd [dict get $corner vdd]
        set deck "* power-down at $name\n[ilmat::kit::header sky130A $corner]"
        append deck ".include $netlist\n"
        append deck "Xdut vdd vss clk inp inn outp outn pd $ports comparator\n"
        append deck "Vdd vdd 0 $vdd\nVss vss 0 0\nVpd pd 0 $vdd\n"
        append deck "Vclk clk 0 pulse(0 $vdd 2n 50p 50p 4.95n 10n)\n"
        append deck "Vp inp 0 0.72\nVn inn 0 0.68\nCp outp 0 10f\nCn outn 0 10f\n"
        for {set bit 0} {$bit < $bits} {incr bit} {
            append deck "Vt$bit trim$bit 0 [expr {$bit % 2 ? $vdd : 0}]\n"
        }
        append deck ".option method=gear chgtol=1e-16\n.control\nset num_threads=1\n"
        append deck "tran 19p 52n 0 19p\n"
        append deck "meas tran clki_max max v(xdut.clki) from=30n to=52n\n"
        foreach net {x_p x_n xcore.di_p xcore.di_n} {
            set key [lindex [split $net .] end]
            append deck "meas tran ${key}_min min v(xdut.$net) from=30n to=52n\n"
        }
        append deck "meas tran supply avg i(vdd) from=42n to=52n\nlet supply_ua = -supply * 1e6\n"
        foreach key {clki_max x_p_min x_n_min di_p_min di_n_min supply_ua} {
            append deck "echo \"$key = \$&$key\"\n"
        }
        append deck ".endc\n.end\n"
        set path [file join $dir $name.sp]
        ilmat::write_file $path $deck
        catch {exec ngspice -b $path 2>@1} log
        ilmat::write_file [file join $dir $name.log] $log
        set figures [ilmat::simulate::figures $log]
        foreach key {clki_max x_p_min x_n_min di_p_min di_n_min supply_ua} {
            check {[dict exists $figures $key]} "$name: no $key"
        }
        if {![dict exists $figures supply_ua]} {
            continue
        }
        puts [format "    %s: clki at most %.3f V, supply %.3f uA" $name [dict get $figures clki_max] [dict get $figures supply_ua]]
        check {[dict get $figures clki_max] < 0.05} "$name: clki rises to [dict get $figures clki_max] V"
        foreach net {x_p x_n di_p di_n} {
            check {[dict get $figures ${net}_min] > $vdd - 0.05} "$name: $net falls to [dict get $figures ${net}_min] V"
        }
        # Every device off with the whole supply across it bounds the
        # channel leakage, twice over, and 0.1 uA covers the junctions that
        # the device tables leave out; a path through two devices that
        # conduct draws tens of uA
        set context [ilmat::model::context [file join $root tables] sky130A \
            [ilmat::kit::corners [file join $root signoff comparator.limits.toml]]]
        set bound 0.0
        dict for {part rows} [ilmat::model::devices $sizing] {
            foreach row $rows {
                set size [ilmat::model::row_size $sizing $row]
                set bound [expr {$bound + [ilmat::model::leakage $context $name $size] * 1e6}]
            }
        }
        set bound [expr {2 * $bound + 0.1}]
        puts [format "    %s: leakage bound %.3f uA" $name $bound]
        check {abs([dict get $figures supply_ua]) < $bound} "$name: [dict get $figures supply_ua] uA from vdd, bound $bound uA"
    }
}

test "trim DAC: the middle code lies within one LSB of its place between the ends at tt" {
    set sizing [ilmat::sizing::load [file join $root designs comparator sizing.tcl] comparator]
    set trim [dict get $sizing trim]
    set bits [dict get $trim bits]
    set middle [expr {1 << ($bits - 1)}]
    set dir [scratch trim_middle]
    set options [dict create -work $dir -jobs 4 -limits [file join $root signoff comparator.limits.toml]]
    set core [ilmat::trim::with_trim $sizing {}]
    set planned {}
    foreach code [list low high [expr {$middle - 1}] $middle] {
        dict set planned $code [ilmat::size::text_runs code_$code [ilmat::size::kind_text $core [dict get $trim kind] \
            $code [dict get $trim unit] $bits $ilmat::size::allowance] {{decision tt 0.7}} $options]
    }
    set results [ilmat::size::run_batch $planned $options]
    set trips {}
    dict for {code found} $results {
        set figures [dict get $found {decision tt 0.7}]
        check {[dict exists $figures trip_mid_mv]} "no trip point at code $code"
        dict set trips $code [dict get $figures trip_mid_mv]
    }
    set steps [expr {(1 << $bits) - 1}]
    set lsb [expr {([dict get $trips high] - [dict get $trips low]) / $steps}]
    # The offset-binary code leaves half an LSB at the middle code
    set ideal [expr {([dict get $trips high] + [dict get $trips low]) / 2 + $lsb / 2}]
    set error [expr {([dict get $trips $middle] - $ideal) / $lsb}]
    set carry [expr {([dict get $trips $middle] - [dict get $trips [expr {$middle - 1}]]) / $lsb}]
    puts [format "    LSB %.3f mV; middle code %.2f LSB from its place; step into it %.2f LSB" $lsb $error $carry]
    check {abs($error) <= 1.0} "middle code [format %.2f $error] LSB from its place"
    check {$carry > 0 && $carry < 2.0} "step at the middle code [format %.2f $carry] LSB"
}
