# Trim DAC: kind choice, trim line, derived devices and the sizing step's tables

# The same dict with its pairs in the opposite order
proc lreverse_pairs {pairs} {
    set reversed {}
    foreach {key value} $pairs {
        set reversed [linsert $reversed 0 $key $value]
    }
    return $reversed
}

# Scores are {fails shift time_ns spread energy_fj}, against targets of
# 2.4 ns and 130 fJ
set trim_targets {time_ns 2.4 energy_fj 130.0}

# Chosen kind from SCORED in both orders of its pairs, or an error
proc chosen_both {scored} {
    global trim_targets
    set kinds {}
    foreach order [list $scored [lreverse_pairs $scored]] {
        lappend kinds [ilmat::trim::choose $order $trim_targets]
    }
    return $kinds
}

test "trim kind: within the shift band the smaller score wins, in both orders" {
    # Decision time binds: 2.29 / 2.4 = 0.954 against 2.50 / 2.4 = 1.042
    set kinds [chosen_both {capacitance {0 0.43 2.50 1.76 100} width {0 0.50 2.29 1.75 100}}]
    check {$kinds eq "width width"} "chose $kinds"
    # Energy binds the faster kind: 140 / 130 = 1.077 against 2.5 / 2.4 = 1.042
    set kinds [chosen_both {capacitance {0 0.43 2.50 1.76 120} width {0 0.43 2.29 1.75 140}}]
    check {$kinds eq "capacitance capacitance"} "chose $kinds"
    # Energy just under the slower kind's time ratio lets the faster one win
    set kinds [chosen_both {capacitance {0 0.43 2.50 1.76 120} width {0 0.43 2.29 1.75 135}}]
    check {$kinds eq "width width"} "chose $kinds"
}

test "trim kind: a shift just beyond the band loses to a kind of worse score, in both orders" {
    set least 0.40
    set kinds [chosen_both [list capacitance [list 0 $least 2.97 1.76 150] width [list 0 [expr {$least * 1.26}] 2.29 1.75 110]]]
    check {$kinds eq "capacitance capacitance"} "chose $kinds"
    set kinds [chosen_both [list capacitance [list 0 $least 2.97 1.76 150] width [list 0 [expr {$least * 1.24}] 2.29 1.75 110]]]
    check {$kinds eq "width width"} "chose $kinds, just inside the band"
}

test "trim kind: at equal score the smaller code shift wins, then the smaller spread, in both orders" {
    set kinds [chosen_both {width {0 0.45 2.4 1.9 100} capacitance {0 0.43 2.4 1.7 120}}]
    check {$kinds eq "capacitance capacitance"} "chose $kinds"
    set kinds [chosen_both {width {0 0.43 2.4 1.7 100} capacitance {0 0.43 2.4 1.9 120}}]
    check {$kinds eq "width width"} "chose $kinds"
}

test "trim kind: a kind that failed is never chosen" {
    set kinds [chosen_both {reference {1 0.0 0.1 1.0 10} width {0 0.50 2.29 1.75 200}}]
    check {$kinds eq "width width"} "chose $kinds"
    fails_with {ilmat::trim::choose {} {time_ns 2.4 energy_fj 130.0}} "trim: no kind was scored"
}

test "trim kind: missing or garbled targets and scores fail with one line" {
    set scored {width {0 0.50 2.29 1.75 100}}
    fails_with {ilmat::trim::choose {width {0 0.50 2.29 1.75}} $trim_targets} "trim: the score of the width kind is not *"
    set saved $ilmat::size::targets
    set problems {}
    foreach {targets expected} {
        {time_ns 2.4} "trim: the design targets name no energy_fj"
        {time_ns 2.4 energy_fj -130} "trim: the design target energy_fj '-130' is not a positive number"
        {time_ns x energy_fj 130} "trim: the design target time_ns 'x' is not a positive number"
        {time_ns} "trim: the design targets 'time_ns' are not a dict"
    } {
        set ilmat::size::targets $targets
        if {[catch {fails_with {ilmat::trim::choose $scored} $expected} message]} {
            lappend problems "$targets: $message"
        }
    }
    unset ilmat::size::targets
    if {[catch {fails_with {ilmat::trim::choose $scored} "trim: no design targets in ilmat::size::targets*"} message]} {
        lappend problems "no targets: $message"
    }
    set ilmat::size::targets $saved
    check {$problems eq ""} [join $problems "; "]
}

test "trim kind: the score is the time or the energy over its target, whichever is further" {
    foreach {time energy expected} {2.4 130.0 1.0 2.64 130.0 1.1 2.4 143.0 1.1 1.2 65.0 0.5} {
        set score [ilmat::trim::score $time $energy $trim_targets]
        check {abs($score - $expected) < 1e-12} "$time ns, $energy fJ: score $score, not $expected"
    }
}

test "trim energy: the own part, the charge added to the core and the block" {
    set context [ilmat::size::context [file join $root tables] [file join $root signoff comparator.limits.toml]]
    set figures {total_fj 160.0 trim_fj 1.5}
    set parts [ilmat::size::trim_energy $context width $figures 140.0]
    foreach {key value} {own_fj 1.5 added_fj 18.5 block_fj 160.0} {
        check {abs([dict get $parts $key] - $value) < 1e-9} "width $key [dict get $parts $key], not $value"
    }
    # A 1 uA string at 1.26 V for 10 ns draws 12.6 fJ
    set parts [ilmat::size::trim_energy $context reference {total_fj 150.0 trim_fj 0.0} 140.0]
    check {abs([dict get $parts string_fj] - 12.6) < 1e-9} "string [dict get $parts string_fj] fJ"
    check {[dict get $parts buffers_fj] > 0 && [dict get $parts buffers_fj] < 5} "bit buffers [dict get $parts buffers_fj] fJ"
    check {abs([dict get $parts added_fj] - 10.0) < 1e-9} "added [dict get $parts added_fj] fJ"
    check {abs([dict get $parts block_fj] - 150.0 - [dict get $parts own_fj]) < 1e-9} "block [dict get $parts block_fj] fJ"
}

test "code shift: the worst ratio over the conditions that were run" {
    set lsb {{tt 0.7} 1.0 {ss_cold 0.65} 0.8 {ss_cold 0.7} 1.0 {ss_cold 0.75} 1.3
        {ff_hot 0.65} 0.9 {ff_hot 0.7} 1.0 {ff_hot 0.75} 1.1
        {ss_cold@125 0.7} 1.5 {ff_hot@-40 0.7} 0.6 {ss_cold^1.26 0.7} 1.2 {ff_hot^1.14 0.7} 0.95}
    set shift [ilmat::size::code_shift $lsb]
    foreach {key value} {common 0.3 temperature 0.5 supply 0.2} {
        check {abs([dict get $shift $key] - $value) < 1e-9} "$key [dict get $shift $key], not $value"
    }
    # The supply ends at tt count where both were run
    dict set lsb {tt^1.14 0.7} 0.5
    dict set lsb {tt^1.26 0.7} 2.0
    check {abs([dict get [ilmat::size::code_shift $lsb] supply] - 3.0) < 1e-9} "tt supply ends left out"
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
    set options [dict create -work $dir -jobs 2 -limits [file join $root signoff comparator.limits.toml]]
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
    # An ideal offset-binary DAC would leave half an LSB at the middle code
    set ideal [expr {([dict get $trips high] + [dict get $trips low]) / 2 + $lsb / 2}]
    set error [expr {([dict get $trips $middle] - $ideal) / $lsb}]
    set carry [expr {([dict get $trips $middle] - [dict get $trips [expr {$middle - 1}]]) / $lsb}]
    puts [format "    LSB %.3f mV; middle code %.2f LSB from its place; step into it %.2f LSB" $lsb $error $carry]
    check {abs($error) <= 1.0} "middle code [format %.2f $error] LSB from its place"
    check {$carry > 0 && $carry < 2.0} "step at the middle code [format %.2f $carry] LSB"
}

# Window as trim_window gives it, with set bounds at ff_hot
proc window_of {floor ceiling} {
    return [dict create corner ff_hot binding ss_cold reach 36.0 \
        bounds [dict create floor $floor ceiling $ceiling reason {}]]
}

test "trim unit: the grid point nearest the window's geometric middle" {
    set per_unit {tt 9.0 ss_cold 6.0 ff_hot 12.0}
    # Middle 1.2 mV is 0.1 um exactly
    set found [ilmat::size::trim_unit [window_of 1.1 [expr {1.44 / 1.1}]] $per_unit 0.01]
    check {[dict get $found unit] == 0.1} "unit [dict get $found unit]"
    # 0.10 and 0.11 um give 1.20 and 1.32 mV, whose geometric middle is
    # 1.2586 mV: a middle just under it takes 0.10 um, just over it 0.11 um
    set found [ilmat::size::trim_unit [window_of [expr {1.2580 / 1.05}] [expr {1.2580 * 1.05}]] $per_unit 0.01]
    check {[dict get $found unit] == 0.1} "just under: unit [dict get $found unit]"
    set found [ilmat::size::trim_unit [window_of [expr {1.2592 / 1.05}] [expr {1.2592 * 1.05}]] $per_unit 0.01]
    check {[dict get $found unit] == 0.11} "just over: unit [dict get $found unit]"
    # A narrow window holding one grid point off its middle keeps that point
    set found [ilmat::size::trim_unit [window_of 1.195 1.25] $per_unit 0.01]
    check {[dict get $found unit] == 0.1} "narrow window: unit [dict get $found unit]"
    # Crossed bounds still give their geometric middle
    set found [ilmat::size::trim_unit [window_of 1.30 1.10] $per_unit 0.01]
    check {[dict get $found unit] == 0.1} "crossed: unit [dict get $found unit]"
    # One bound only, and the least unit is one grid step
    set found [ilmat::size::trim_unit [window_of Inf 1.44] $per_unit 0.01]
    check {[dict get $found unit] == 0.12} "ceiling only: unit [dict get $found unit]"
    set found [ilmat::size::trim_unit [window_of 0.01 0.0] $per_unit 0.01]
    check {[dict get $found unit] == 0.01} "floor only, under one step: unit [dict get $found unit]"
    fails_with {ilmat::size::trim_unit [window_of Inf 0.0] $per_unit 0.01} "the search model gives the LSB neither a floor nor a ceiling*"
}

test "trim clamp: the fewest codes that give every corner its range, in both orders" {
    # At 0.1 um: tt 0.9 mV for 27 mV needs 61 steps, ss_cold 0.6 mV for 22.5 mV
    # needs 75 steps, ff_hot 1.2 mV for 36 mV needs 60 steps
    set sigma {tt 6.0 ss_cold 5.0 ff_hot 8.0}
    set per_unit {tt 9.0 ss_cold 6.0 ff_hot 12.0}
    foreach order [list $per_unit [lreverse_pairs $per_unit]] {
        set found [ilmat::size::trim_clamp 0.1 $order $sigma]
        check {[dict get $found codes] == 76 && [dict get $found bits] == 7} "codes [dict get $found codes], bits [dict get $found bits]"
        check {[dict get $found clamp] eq {low 26 high 101}} "clamp [dict get $found clamp]"
    }
    # A sigma just past 75 steps at ss_cold takes two more codes
    set found [ilmat::size::trim_clamp 0.1 $per_unit {tt 6.0 ss_cold 5.01 ff_hot 8.0}]
    check {[dict get $found codes] == 78} "codes [dict get $found codes]"
}

# Checks as hold_range keeps them, from {unit lsb} pairs
proc checks_of {pairs} {
    return [lmap {unit lsb} $pairs {dict create trim [dict create unit $unit] lsb $lsb}]
}

test "trim unit: the next check's unit, by ratio, along the last two checks, or between the nearest on either side" {
    # 0.936 mV at 0.07 um aims at 1.14 mV by ratio: 0.0853 um, so 0.09 um
    set next [ilmat::size::next_unit [checks_of {0.07 0.936}] 1.14 0.01]
    check {$next == 0.09} "after one check: $next"
    # Then along 0.936 at 0.07 and 1.000 at 0.09 um: 0.134 um, so 0.13 um
    set next [ilmat::size::next_unit [checks_of {0.07 0.936 0.09 1.000}] 1.14 0.01]
    check {$next == 0.13} "after two checks: $next"
    # Checks on either side of the middle: between the nearest two, 0.09
    # and 0.13 um, at 0.100 um, not along the last two
    set next [ilmat::size::next_unit [checks_of {0.07 0.936 0.13 1.557 0.09 1.000}] 1.14 0.01]
    check {$next == 0.1} "bracketed: $next"
    set next [ilmat::size::next_unit [checks_of {0.09 1.000 0.13 1.557 0.07 0.936}] 1.14 0.01]
    check {$next == 0.1} "bracketed, other order: $next"
    # An LSB that fell as the unit grew goes back to the ratio of the last
    set next [ilmat::size::next_unit [checks_of {0.07 1.000 0.09 0.936}] 1.14 0.01]
    check {$next == 0.11} "falling LSB: $next"
    # A unit already checked ends the search
    set next [ilmat::size::next_unit [checks_of {0.10 1.05 0.11 1.20}] 1.14 0.01]
    check {$next eq ""} "checked unit again: $next"
}

# The window is 1.099 to 1.183 mV
test "trim unit: the kept check lies inside the window, or nearest its middle, in both orders" {
    foreach {pairs unit} {
        {0.07 0.936 0.09 1.100} 0.09
        {0.09 1.100 0.07 0.936} 0.09
        {0.09 1.098 0.11 1.182} 0.11
        {0.11 1.182 0.09 1.098} 0.11
        {0.09 1.098 0.11 1.190} 0.09
        {0.11 1.190 0.09 1.098} 0.09
        {0.09 1.180 0.10 1.130} 0.10
        {0.10 1.130 0.09 1.180} 0.10
    } {
        set kept [ilmat::size::kept_check [checks_of $pairs] 1.099 1.183 [expr {sqrt(1.099 * 1.183)}]]
        check {[dict get $kept trim unit] == $unit} "$pairs: kept [dict get $kept trim unit]"
    }
}

test "trim window: the corner of the largest LSB and the reach of the least range, in both orders" {
    set sigma {tt 6.0 ss_cold 5.0 ff_hot 8.0}
    set noise {tt 0.5 ss_cold 0.4 ff_hot 0.7}
    set per_unit {tt 9.0 ss_cold 6.0 ff_hot 12.0}
    foreach order [list $per_unit [lreverse_pairs $per_unit]] {
        set window [ilmat::size::trim_window $order $sigma $noise]
        # ss_cold's 22.5 mV at half the LSB is 45 mV at ff_hot
        check {[dict get $window corner] eq "ff_hot" && [dict get $window binding] eq "ss_cold"} "window $window"
        check {abs([dict get $window reach] - 45.0) < 1e-9} "reach [dict get $window reach]"
        check {[dict get $window bounds floor] < [dict get $window bounds ceiling]} "bounds [dict get $window bounds]"
    }
    fails_with {ilmat::size::trim_window {tt 9.0 ss_cold 0.0 ff_hot 12.0} $sigma $noise} "the LSB of a unit at ss_cold is 0.0 mV, not above 0"
}

test "a corner name may carry a supply and a temperature" {
    set limits [file join $root signoff comparator.limits.toml]
    set corners {}
    foreach corner [ilmat::kit::corners $limits] {
        dict set corners [dict get $corner name] $corner
    }
    set corner [ilmat::simulate::corner_at $corners tt^1.26 $limits]
    check {[dict get $corner vdd] == 1.26 && [dict get $corner temp] == 27 && [dict get $corner process] eq "tt"} "tt^1.26: $corner"
    set corner [ilmat::simulate::corner_at $corners ss_cold^1.26@125 $limits]
    check {[dict get $corner vdd] == 1.26 && [dict get $corner temp] == 125 && [dict get $corner process] eq "ss"} "ss_cold^1.26@125: $corner"
    set corner [ilmat::simulate::corner_at $corners ff_hot@-40 $limits]
    check {[dict get $corner vdd] == 1.26 && [dict get $corner temp] == -40} "ff_hot@-40: $corner"

    # The deck of a supply end runs the corner's models at that supply
    set sizing [ilmat::sizing::load [file join $root designs comparator sizing.tcl] comparator]
    set runs [ilmat::simulate::plan comparator $sizing $ilmat::size::allowance {{decision tt^1.14 0.7}} \
        [scratch corner_supply] $limits]
    set deck [dict get [lindex $runs 0] deck]
    check {[string match "*.param vdd=1.14 vcm=0.7*" $deck]} "no supply of 1.14 V in the deck"
    check {[string match "*parameters_fet_tt.spice*" $deck] && [string match "*.temp 27*" $deck]} "not tt at 27 C"

    fails_with {ilmat::simulate::corner_at $corners tt^x $limits} "corner 'tt^x': supply 'x' is not a voltage from 0 to 2 V"
    fails_with {ilmat::simulate::corner_at $corners tt@-40^1.2 $limits} "corner 'tt@-40^1.2': temperature '-40^1.2' is not*"
    fails_with {ilmat::simulate::corner_at $corners nokit^1.2 $limits} "no corner 'nokit' in *"
    fails_with {ilmat::simulate::corner_at $corners {} $limits} "corner '' is not written as *"
}

test "reference trim: the model's LSB grows with the supply at every corner" {
    set context [ilmat::size::context [file join $root tables] [file join $root signoff comparator.limits.toml]]
    set sizing [ilmat::trim::with_trim [ilmat::sizing::load [file join $root designs comparator sizing.tcl] comparator] {}]
    set table [ilmat::trim::supply_lsb $context $sizing $ilmat::size::allowance 5.0]
    foreach corner {tt ss_cold ff_hot} {
        set low [dict get $table $corner 1.14]
        set high [dict get $table $corner 1.26]
        set own [expr {5.0 * [ilmat::trim::lsb_per_unit $context $corner $sizing $ilmat::size::allowance 0.7 reference]}]
        puts -nonewline [format "(%s %.3f to %.3f mV) " $corner $low $high]
        check {$high > $low} "$corner: $low mV at 1.14 V, $high mV at 1.26 V"
        check {$own >= $low * (1 - 1e-9) && $own <= $high * (1 + 1e-9)} "$corner: $own mV at its own supply"
    }
}

# Worst distance over one clock cycle at tt between each width trim
# device's source and the node that it must follow: its drain while its
# switch is off, the tail while it is on
proc trim_sources {sizing code dir} {
    set trim [dict get $sizing trim]
    set bits [dict get $trim bits]
    set netlist [file join $dir comparator.spice]
    ilmat::write_file $netlist [ilmat::netlist::text comparator $sizing $ilmat::size::allowance]
    set corner [dict create name tt process tt vdd 1.2 temp 27 res nom cap nom]
    set ports {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend ports trim$bit
    }
    set ports [join $ports]
    set deck "* width trim sources at tt, code $code\n[ilmat::kit::header sky130A $corner]"
    append deck ".include $netlist\n"
    append deck "Xdut vdd vss clk inp inn outp outn pd $ports comparator\n"
    append deck "Vdd vdd 0 1.2\nVss vss 0 0\nVpd pd 0 0\n"
    append deck "Vclk clk 0 pulse(0 1.2 2n 50p 50p 4.95n 10n)\n"
    append deck "Vp inp 0 0.7005\nVn inn 0 0.6995\nCp outp 0 10f\nCn outn 0 10f\n"
    for {set bit 0} {$bit < $bits} {incr bit} {
        append deck "Vt$bit trim$bit 0 [expr {($code >> $bit) & 1 ? 1.2 : 0}]\n"
    }
    append deck ".option method=gear chgtol=1e-16\n.control\nset num_threads=1\n"
    append deck "tran 19p 32n 0 19p\n"
    set expected {}
    foreach {name drain gate source} [ilmat::topology::trim_devices $trim] {
        if {![string match ts* $name]} {
            continue
        }
        regexp {^ts(a|b)?(\d+)_([pn])$} $name -> member bit side
        set on [expr {(($code >> $bit) & 1) == ($gate eq "t${bit}b")}]
        set target [expr {$on ? "tail" : "di_$side"}]
        set key [string map {ws d} $drain]
        append deck "let $key = abs(v(xdut.xcore.$drain) - v(xdut.xcore.$target))\n"
        append deck "meas tran ${key}_max max $key from=21n to=31n\n"
        append deck "let ${key}_mv = ${key}_max * 1e3\necho \"${key}_mv = \$&${key}_mv\"\n"
        dict set expected ${key}_mv [list $drain $target]
    }
    append deck ".endc\n.end\n"
    set path [file join $dir code_$code.sp]
    ilmat::write_file $path $deck
    catch {exec ngspice -b $path 2>@1} log
    ilmat::write_file [file join $dir code_$code.log] $log
    set figures [ilmat::simulate::figures $log]
    set found {}
    dict for {key nodes} $expected {
        dict set found $nodes [expr {[dict exists $figures $key] ? [dict get $figures $key] : ""}]
    }
    return $found
}

test "no width trim source floats: off it follows its drain, on it stays at the tail, at tt" {
    set sizing [ilmat::sizing::load [file join $root designs comparator sizing.tcl] comparator]
    set bits [dict get $sizing trim bits]
    set dir [scratch trim_sources]
    # Two complementary codes turn every member both on and off
    set code [expr {0x55555555 & ((1 << $bits) - 1)}]
    set problems {}
    foreach code [list $code [expr {$code ^ ((1 << $bits) - 1)}]] {
        set found [trim_sources $sizing $code $dir]
        set worst {}
        dict for {nodes distance} $found {
            lassign $nodes source target
            if {$distance eq ""} {
                lappend problems "code $code: no figure for $source"
                continue
            }
            set state [expr {$target eq "tail" ? "on" : "off"}]
            if {![dict exists $worst $state] || $distance > [lindex [dict get $worst $state] 1]} {
                dict set worst $state [list $source $distance]
            }
            if {$distance > 5.0} {
                lappend problems [format "code %d: %s %.1f mV from %s" $code $source $distance $target]
            }
        }
        dict for {state item} $worst {
            puts -nonewline [format "(code %d, %s: %s at most %.1f mV) " $code $state {*}$item]
        }
    }
    check {$problems eq ""} "[llength $problems] sources beyond 5 mV, first [lindex $problems 0]"
}

test "the committed sizing with its ties keeps its memory within the limit at 0.75 V" {
    set sizing [ilmat::sizing::load [file join $root designs comparator sizing.tcl] comparator]
    set dir [scratch trim_memory]
    set limits [file join $root signoff comparator.limits.toml]
    set runs [ilmat::simulate::plan comparator $sizing $ilmat::size::allowance \
        {{memory ss_cold 0.75} {memory ff_hot 0.75}} $dir $limits]
    set logs [ilmat::characterise::execute $runs 2 memory 0]
    set results [ilmat::simulate::collect $runs $logs]
    set problems {}
    dict for {request figures} $results {
        if {![dict exists $figures memory_mv]} {
            lappend problems "[lrange $request 1 2]: [expr {[dict exists $figures problem] ? [dict get $figures problem] : "no figure"}]"
            continue
        }
        set memory [dict get $figures memory_mv]
        puts -nonewline [format "(%s %s V: %.3f mV) " {*}[lrange $request 1 2] $memory]
        if {abs($memory) > $ilmat::size::memory_limit_mv} {
            lappend problems [format "%s %s V: %.3f mV" {*}[lrange $request 1 2] $memory]
        }
    }
    check {$problems eq ""} "beyond $ilmat::size::memory_limit_mv mV: [join $problems {; }]"
}
