# Sizing step: choice, bounds, refusals, finger netlist and memory bench

set limits_file [file join $root signoff comparator.limits.toml]

# Figures of one point for the score, every rule inside its bound
proc point_figures {time energy {noise {tt 0.3 ss_cold 0.3 ff_hot 0.4}}} {
    set figures [dict create time_ns $time energy_fj $energy rules {reset_clock 0.5 keeper 0.9}]
    dict for {corner sigma} $noise {
        dict set figures noise $corner sigma_mv $sigma
    }
    return $figures
}

# A scored candidate of one output stage
proc candidate {output figures} {
    return [dict create variant [list output $output integration_reset reset helper none tail clocked] \
        score [ilmat::size::score $figures]]
}

test "a row just past its target carries excess, one just inside none" {
    set time [dict get $ilmat::size::targets time_ns]
    set energy [dict get $ilmat::size::targets energy_fj]
    set scatter $ilmat::size::noise_scatter
    set cases [list \
        [point_figures [expr {$time * 0.999}] [expr {$energy * 0.999}]] 1 \
        [point_figures [expr {$time * 1.001}] [expr {$energy * 0.999}]] 0 \
        [point_figures [expr {$time * 0.999}] [expr {$energy * 1.001}]] 0]
    dict for {corner target} [dict get $ilmat::size::targets noise_mv] {
        foreach {share inside} {0.999 1 1.001 0} {
            set noise {tt 0.3 ss_cold 0.3 ff_hot 0.4}
            dict set noise $corner [expr {$target * (1 - $scatter) * $share}]
            lappend cases [point_figures 1.0 50.0 $noise] $inside
        }
    }
    foreach {figures inside} $cases {
        lassign [ilmat::size::score $figures] excess least
        if {$inside} {
            check {$excess == 0 && $least > 0 && [ilmat::size::cost $figures] < 0} "inside: excess $excess, least $least"
        } else {
            check {$excess > 0 && $least < 0 && [ilmat::size::cost $figures] > 0} "past: excess $excess, least $least"
        }
    }
    set figures [dict replace [point_figures 1.0 50.0] rules {keeper 1.01}]
    check {[lindex [ilmat::size::score $figures] 0] > 0} "a broken rule carries no excess"
}

test "the noise margin is reduced by the scatter of its measurement" {
    set target [dict get $ilmat::size::targets noise_mv ff_hot]
    set margins [ilmat::size::margins [point_figures 1.0 50.0 [list tt 0.3 ss_cold 0.3 ff_hot [expr {0.8 * $target}]]]]
    set expected [expr {0.2 - $ilmat::size::noise_scatter}]
    check {abs([dict get $margins noise_ff_hot] - $expected) < 1e-9} "margin [dict get $margins noise_ff_hot], not $expected"
}

test "choice takes the larger least relative margin, in both orders" {
    set time [dict get $ilmat::size::targets time_ns]
    set energy [dict get $ilmat::size::targets energy_fj]
    # 10 % margin on time and energy against 2 % on time with a large energy margin
    set even [candidate nor [point_figures [expr {0.9 * $time}] [expr {0.9 * $energy}]]]
    set tight [candidate nand [point_figures [expr {0.98 * $time}] [expr {0.5 * $energy}]]]
    foreach order [list [list $even $tight] [list $tight $even]] {
        set chosen [ilmat::size::choose $order {}]
        check {[dict get $chosen variant output] eq "nor"} "chose [dict get $chosen variant output]"
    }
}

test "choice weighs a noise margin inside its scatter below a real one, in both orders" {
    set time [dict get $ilmat::size::targets time_ns]
    set energy [dict get $ilmat::size::targets energy_fj]
    set target [dict get $ilmat::size::targets noise_mv ff_hot]
    # 5 % noise margin, which the scatter turns negative, against 1.7 % on time
    set noisy [candidate nor [point_figures [expr {0.5 * $time}] [expr {0.5 * $energy}] [list tt 0.3 ss_cold 0.3 ff_hot [expr {0.95 * $target}]]]]
    set quiet [candidate nand [point_figures [expr {0.983 * $time}] [expr {0.5 * $energy}]]]
    foreach order [list [list $noisy $quiet] [list $quiet $noisy]] {
        set chosen [ilmat::size::choose $order {}]
        check {[dict get $chosen variant output] eq "nand"} "chose [dict get $chosen variant output]"
    }
}

test "with no point meeting every target the least total excess is chosen and said unmet" {
    set time [dict get $ilmat::size::targets time_ns]
    set energy [dict get $ilmat::size::targets energy_fj]
    # 10 % over on time against 0.7 % over on energy and 2 % over on time
    set slow [candidate nor [point_figures [expr {1.10 * $time}] [expr {0.5 * $energy}]]]
    set near [candidate nand [point_figures [expr {1.02 * $time}] [expr {1.007 * $energy}]]]
    foreach order [list [list $slow $near] [list $near $slow]] {
        set chosen [ilmat::size::choose $order {}]
        check {[dict get $chosen variant output] eq "nand"} "chose [dict get $chosen variant output]"
        lassign [dict get $chosen score] excess least limiting
        check {$excess > 0 && $limiting eq "time"} "excess $excess, limiting $limiting"
    }
}

test "choice passes over a rejected variant" {
    set kept [candidate nand [point_figures 2.0 120.0]]
    set rejected [candidate nikolic [point_figures 1.0 60.0]]
    set chosen [ilmat::size::choose [list $rejected $kept] [list [dict get $rejected variant]]]
    check {[dict get $chosen variant output] eq "nand"} "chose [dict get $chosen variant output]"
    fails_with {ilmat::size::choose [list $rejected] [list [dict get $rejected variant]]} "*memory check*"
}

test "a point with no time or energy figure cannot be scored" {
    fails_with {ilmat::size::score [dict remove [point_figures 2.0 100.0] energy_fj]} "*energy_fj*"
    fails_with {ilmat::size::score [dict replace [point_figures 2.0 100.0] time_ns abc]} "no time_ns figure to judge ('abc')"
    fails_with {ilmat::size::score [dict remove [point_figures 2.0 100.0] noise]} "no noise figure at tt to judge"
}

# A simulated energy split with every part
proc energy_split {} {
    return [dict create clock_fj 5.0 buffer_fj 20.0 core_fj 70.0 latch_fj 30.0 trim_fj 1.0 \
        buffer_leakage_fj 2.0 core_leakage_fj 3.0 latch_leakage_fj 4.0 trim_leakage_fj 0.5]
}

test "the energy split maps onto the budget's parts and names the one most over it" {
    set parts [ilmat::size::budget_parts [energy_split] 10.0]
    foreach {part expected} {clock_buffer 23.0 core 57.0 trim 10.5 output 26.0 leakage 9.5} {
        check {abs([dict get $parts $part] - $expected) < 1e-9} "$part [dict get $parts $part], not $expected"
    }
    set budget $ilmat::size::budget
    foreach {over under} {core output output core} {
        set parts [dict map {part value} $budget {expr {0.5 * $value}}]
        dict set parts $over [expr {1.3 * [dict get $budget $over]}]
        dict set parts $under [expr {1.2 * [dict get $budget $under]}]
        check {[lindex [ilmat::size::limiting_part $parts] 0] eq $over} "named [ilmat::size::limiting_part $parts], not $over"
    }
}

test "a missing or garbled energy part stops the step" {
    fails_with {ilmat::size::budget_parts [dict remove [energy_split] latch_fj] 0.0} "the energy split has no latch_fj figure"
    fails_with {ilmat::size::budget_parts [dict replace [energy_split] core_leakage_fj nan] 0.0} "the energy split has no core_leakage_fj figure"
}

test "a missing table stops the step" {
    size_refused missing {file delete [file join $tables integration_ss_cold.tsv]} "*integration_ss_cold.tsv*no integration table*"
}

test "a garbled table stops the step" {
    size_refused garbled {
        set path [file join $tables integration_tt.tsv]
        set text [ilmat::read_file $path]
        ilmat::write_file $path [regsub {\n([0-9.]+)\t} $text "\n\\1x\t"]
    } "*integration_tt.tsv*line*not a number*"
}

test "a table of another kit stops the step" {
    size_refused nokit {
        set path [file join $tables device_pfet_ff_hot.tsv]
        set text [ilmat::read_file $path]
        ilmat::write_file $path [string map {"kit sky130A" "kit nokit"} $text]
    } "*device_pfet_ff_hot.tsv*made from kit nokit*"
}

test "a 6 um device in three fingers simulates at ss_cold" {
    set dir [scratch size_fingers]
    set sizing [dict create file fingers design comparator kit sky130A vdd 1.2 variant {} devices {
        wide {type sky130_fd_pr__nfet_01v8_lvt w 6 l 0.35 nf 3}
    }]
    set lines [ilmat::netlist::device_lines $sizing wide {d g vss vss}]
    check {[llength [split $lines \n]] == 3} "not three instances: $lines"
    check {[regexp -all {W=2 nf=1} $lines] == 3} "fingers are not 2 um each: $lines"
    set corner [lindex [lsearch -inline -index 1 [lmap c [ilmat::kit::corners $limits_file] {list $c [dict get $c name]}] ss_cold] 0]
    set deck "* three fingers of one device at ss_cold\n[ilmat::kit::header sky130A $corner]"
    append deck "Vd d 0 0.57\nVg g 0 1.14\nVss vss 0 0\n$lines\n"
    append deck ".control\nset num_threads=1\nop\nprint -i(vd)\necho sweep finished\n.endc\n.end\n"
    set logs [ilmat::characterise::execute [list [dict create id fingers dir $dir deck $deck]] 1 test]
    set log [dict get $logs fingers log]
    check {[regexp {i\(vd\) = ([-0-9.e+]+)} $log -> current]} "no current printed"
    check {$current > 1e-5} "drain current $current A"
}

# Memory of the stand-in comparator whose trip point moves by SHIFT volts
proc stand_in_memory {name shift corner_name} {
    global root limits_file
    set dir [scratch size_memory_$name]
    set text [ilmat::read_file [file join $root tests cases memory_stand_in.spice]]
    set netlist [file join $dir stand_in.spice]
    ilmat::write_file $netlist [string map [list ".param shift=0" ".param shift=$shift"] $text]
    foreach corner [ilmat::kit::corners $limits_file] {
        if {[dict get $corner name] eq $corner_name} {
            set deck [ilmat::simulate::deck sky130A $corner 0.7 memory $netlist]
        }
    }
    set logs [ilmat::characterise::execute [list [dict create id memory dir [file join $dir run] deck $deck]] 1 test]
    return [ilmat::simulate::figures [dict get $logs memory log]]
}

test "memory bench measures a trip point that follows the last decision" {
    set figures [stand_in_memory follows 0.5e-3 ss_cold]
    check {abs([dict get $figures after_positive_mid_mv] - 0.5) < 0.01} "after +20 mV: [dict get $figures after_positive_mid_mv]"
    check {abs([dict get $figures after_negative_mid_mv] + 0.5) < 0.01} "after -20 mV: [dict get $figures after_negative_mid_mv]"
    check {abs([dict get $figures memory_mv] - 1.0) < 0.02} "memory [dict get $figures memory_mv]"
}

test "memory bench measures a trip point that moves against the last decision" {
    set figures [stand_in_memory against -0.3e-3 ff_hot]
    check {abs([dict get $figures memory_mv] + 0.6) < 0.02} "memory [dict get $figures memory_mv]"
}

test "memory just past its limit rejects, just inside keeps" {
    foreach {name shift kept} {past 0.105e-3 0 inside 0.095e-3 1} {
        set figures [stand_in_memory $name $shift ss_cold]
        set results [dict create {memory ss_cold 0.75 {low high}} $figures {memory ff_hot 0.75 {low high}} {memory_mv 0.0}]
        set worst [ilmat::size::memory $results]
        check {($worst <= $ilmat::size::memory_limit_mv) == $kept} "$name: memory $worst mV"
    }
    set results [dict create {memory ss_cold 0.75 {low high}} {} {memory ff_hot 0.75 {low high}} {memory_mv 0.0}]
    check {[ilmat::size::memory $results] eq ""} "a run without a figure reads as a memory"
}

test "the sizing text reads back as a sizing" {
    set variant {output pulldown integration_reset reset helper none tail clocked}
    set point {}
    foreach group [ilmat::size::groups $variant] {
        dict set point $group [list 1 [lindex [dict get [ilmat::size::choices $group] l] 0]]
    }
    dict set point in {6 0.35}
    set dir [scratch size_text]
    set path [file join $dir sizing.tcl]
    set sizing [ilmat::trim::with_trim [ilmat::size::sizing $variant $point] {kind width bits 5 unit 0.07 l 0.35}]
    ilmat::write_file $path [ilmat::size::sizing_text $sizing]
    set sizing [ilmat::sizing::load $path comparator]
    check {[dict get $sizing trim] eq {kind width l 0.35 bits 5 unit 0.07}} "trim [dict get $sizing trim]"
    check {[dict get $sizing devices tw4_n w] == 1.12 && [dict get $sizing devices twa2_p w] == 1.96 && [dict get $sizing devices twa2_p nf] == 4} "derived widths"
    check {[dict get $sizing variant output] eq "pulldown"} "variant [dict get $sizing variant]"
    check {[dict get $sizing devices in_p nf] == 2} "in_p fingers [dict get $sizing devices in_p nf]"
    check {[string match "*written by `ilmat size comparator`*" [ilmat::read_file $path]]} "no generator line"
}

test "saved fronts: a missing or garbled front file stops the step" {
    set dir [scratch saved_fronts]
    set index 0
    foreach variant [ilmat::size::variants] {
        incr index
        file mkdir [file join $dir round1_$index]
        set front [dict create variant $variant point {} figures {} score {0.0 0.1 time}]
        ilmat::write_file [file join $dir round1_$index front.tcl] "[list $front]\n"
    }
    set fronts [ilmat::size::saved_fronts $dir]
    check {[llength $fronts] == [llength [ilmat::size::variants]]} "[llength $fronts] saved points"
    set kept [ilmat::read_file [file join $dir round1_3 front.tcl]]
    ilmat::write_file [file join $dir round1_3 front.tcl] [ilmat::read_file [file join $dir round1_4 front.tcl]]
    fails_with {ilmat::size::saved_fronts $dir} "*round1_3*not the searched point of variant*"
    ilmat::write_file [file join $dir round1_3 front.tcl] "\{variant"
    fails_with {ilmat::size::saved_fronts $dir} "*round1_3*not the searched point of variant*"
    ilmat::write_file [file join $dir round1_3 front.tcl] $kept
    file delete [file join $dir round1_5 front.tcl]
    fails_with {ilmat::size::saved_fronts $dir} "*round1_5*no saved point*"
}

test "a rewrite without the state of an earlier run stops the step" {
    set dir [scratch size_rewrite]
    set out [file join $dir sizing.tcl]
    lassign [ilmat_cli size comparator -rewrite [file join $dir work] -out $out \
        -report [file join $dir sizing.rst] -front [file join $dir front.tsv]] status output
    check {$status != 0} "accepted: $output"
    check {[string match "*state.tcl: no state of an earlier run*" $output]} "unexpected message: $output"
    check {![file exists $out]} "wrote a sizing file"
    file mkdir [file join $dir work]
    ilmat::write_file [file join $dir work state.tcl] "chosen {} results {}\n"
    lassign [ilmat_cli size comparator -rewrite [file join $dir work] -out $out] status output
    check {$status != 0 && [string match "*not the state of a sizing run: no candidates*" $output]} "unexpected: $output"
    check {![file exists $out]} "wrote a sizing file"
}
