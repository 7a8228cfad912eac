# Sizing step: choice, bounds, refusals, finger netlist and memory bench

set limits_file [file join $root signoff comparator.limits.toml]

# A front point with the figures that the choice reads
proc front_point {output bound excess energy} {
    return [dict create variant [list output $output integration_reset reset helper none] \
        bound $bound excess $excess figures [dict create energy_fj $energy]]
}

test "choice takes the lower noise bound, in both orders" {
    set quiet [front_point nand {2.3 0.5} 0 300.0]
    set cheap [front_point pulldown {2.3 0.6} 0 200.0]
    foreach order [list [list $quiet $cheap] [list $cheap $quiet]] {
        set chosen [ilmat::size::choose $order {}]
        check {[dict get $chosen variant output] eq "nand"} "chose [dict get $chosen variant output]"
    }
}

test "choice takes the lower energy at one bound, in both orders" {
    set first [front_point nand {2.3 0.6} 0 250.0]
    set second [front_point pulldown {2.3 0.6} 0 240.0]
    foreach order [list [list $first $second] [list $second $first]] {
        set chosen [ilmat::size::choose $order {}]
        check {[dict get $chosen variant output] eq "pulldown"} "chose [dict get $chosen variant output]"
    }
}

test "choice passes over a rejected variant" {
    set kept [front_point nand {2.3 0.7} 0 250.0]
    set rejected [front_point nikolic {2.3 0.5} 0 200.0]
    set chosen [ilmat::size::choose [list $rejected $kept] [list [dict get $rejected variant]]]
    check {[dict get $chosen variant output] eq "nand"} "chose [dict get $chosen variant output]"
    fails_with {ilmat::size::choose [list $rejected] [list [dict get $rejected variant]]} "*memory check*"
}

# Figures of one point for the cost, every rule inside its bound
proc cost_figures {time noise} {
    return [dict create time_ns $time noise_mv $noise energy_fj 100.0 \
        rules {reset_clock 0.5 keeper 0.9}]
}

test "a point just past a bound carries excess, one just inside none" {
    foreach {time noise inside} {2.299 0.499 1  2.301 0.499 0  2.299 0.501 0} {
        lassign [ilmat::size::cost [cost_figures $time $noise] {2.3 0.5}] total excess
        if {$inside} {
            check {$excess == 0 && $total == 100.0} "$time ns, $noise mV: excess $excess"
        } else {
            check {$excess > 0 && $total > 100.0} "$time ns, $noise mV: excess $excess"
        }
    }
    set figures [dict replace [cost_figures 2.0 0.4] rules {keeper 1.01}]
    lassign [ilmat::size::cost $figures {2.3 0.5}] total excess
    check {$excess > 0} "a broken rule carries no excess"
}

test "a variant's candidate is its point at the least noise bound that it meets" {
    set points [list \
        [front_point pulldown {2.3 0.7} 0 200.0] \
        [front_point pulldown {2.3 0.6} 0 230.0] \
        [front_point pulldown {2.3 0.5} 0.002 260.0] \
        [front_point pulldown {2.8 0.5} 0 210.0]]
    foreach order [list $points [lreverse $points]] {
        set candidates [ilmat::size::candidates $order]
        check {[llength $candidates] == 1} "[llength $candidates] candidates"
        set bound [dict get [lindex $candidates 0] bound]
        check {$bound eq {2.3 0.6}} "candidate at $bound"
    }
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
    check {abs([dict get $figures after_positive_mv] - 0.5) < 0.01} "after +20 mV: [dict get $figures after_positive_mv]"
    check {abs([dict get $figures after_negative_mv] + 0.5) < 0.01} "after -20 mV: [dict get $figures after_negative_mv]"
    check {abs([dict get $figures memory_mv] - 1.0) < 0.02} "memory [dict get $figures memory_mv]"
}

test "memory bench measures a trip point that moves against the last decision" {
    set figures [stand_in_memory against -0.3e-3 ff_hot]
    check {abs([dict get $figures memory_mv] + 0.6) < 0.02} "memory [dict get $figures memory_mv]"
}

test "memory just past its limit rejects, just inside keeps" {
    foreach {name shift kept} {past 0.105e-3 0 inside 0.095e-3 1} {
        set figures [stand_in_memory $name $shift ss_cold]
        set results [dict create {memory ss_cold 0.7} $figures {memory ff_hot 0.7} {memory_mv 0.0}]
        set worst [ilmat::size::memory $results]
        check {($worst <= $ilmat::size::memory_limit_mv) == $kept} "$name: memory $worst mV"
    }
    set results [dict create {memory ss_cold 0.7} {} {memory ff_hot 0.7} {memory_mv 0.0}]
    check {[ilmat::size::memory $results] eq ""} "a run without a figure reads as a memory"
}

test "the sizing text reads back as a sizing" {
    set variant {output pulldown integration_reset reset helper none}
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

test "the front table marks the chosen point alone" {
    set figures [dict create time_ns 2.3 energy_fj 200.0 offset {sigma_mv 5.0} \
        noise {tt {sigma_mv 0.6} ff_hot {sigma_mv 1.0}}]
    set first [dict create variant {output nand integration_reset reset helper none} \
        bound {2.3 0.7} excess 0 figures $figures point {}]
    set second [dict replace $first variant {output pulldown integration_reset reset helper none}]
    foreach chosen [list $first $second] other [list $second $first] {
        set text [ilmat::size::front_table [list $first $second] $chosen]
        set rows [lrange [split [string trim $text] \n] 2 end]
        set marks [lmap row $rows {lindex [split $row \t] end}]
        set expected [expr {$chosen eq $first ? {1 0} : {0 1}}]
        check {$marks eq $expected} "marks $marks"
    }
}

test "saved fronts: a missing or garbled front file stops the step" {
    set dir [scratch saved_fronts]
    set index 0
    foreach variant [ilmat::size::variants] {
        incr index
        file mkdir [file join $dir front_$index]
        set front [lmap bound $ilmat::size::bounds {dict create variant $variant bound $bound}]
        ilmat::write_file [file join $dir front_$index front.tcl] "$front\n"
    }
    set fronts [ilmat::size::saved_fronts $dir]
    check {[llength $fronts] == [llength [ilmat::size::variants]] * [llength $ilmat::size::bounds]} "[llength $fronts] front points"
    set kept [ilmat::read_file [file join $dir front_3 front.tcl]]
    ilmat::write_file [file join $dir front_3 front.tcl] [ilmat::read_file [file join $dir front_4 front.tcl]]
    fails_with {ilmat::size::saved_fronts $dir} "*front_3*not the front of variant*"
    ilmat::write_file [file join $dir front_3 front.tcl] "\{variant"
    fails_with {ilmat::size::saved_fronts $dir} "*front_3*not the front of variant*"
    ilmat::write_file [file join $dir front_3 front.tcl] $kept
    file delete [file join $dir front_5 front.tcl]
    fails_with {ilmat::size::saved_fronts $dir} "*front_5*no saved front*"
}
