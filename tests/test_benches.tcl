# Decision and energy benches on a stand-in comparator

set stub_file [file join $tests_dir cases stub_comparator.spice]
set bench_dir [scratch benches]
lassign [ilmat_cli benches comparator -sizing [file join $tests_dir cases sizing_six_bits.tcl] -out $bench_dir] status output
if {$status} {
    error "ilmat benches failed: $output"
}

set stub_defaults {
    stub_trip 0 stub_sense 1 stub_memory 0 stub_lsb 0 stub_slow_high 0 stub_slow_low 0
    stub_power_high 0 stub_power_low 0
    stub_rp_rise 50k stub_rp_fall 50k stub_rn_rise 50k stub_rn_fall 50k
    stub_r_supply 1e12 stub_r_clock 1e12
}

# Run one bench on the stand-in at 1.2 V; returns the printed figures as a dict
proc run_bench {bench name settings} {
    global stub_file bench_dir stub_defaults
    set dir [scratch bench_$name]
    set deck "* $bench bench on the stand-in comparator\n.param vdd=1.2 vcm=0.7\n"
    dict for {key value} [dict merge $stub_defaults $settings] {
        append deck ".param $key=$value\n"
    }
    append deck [ilmat::read_file $stub_file]
    append deck [ilmat::read_file [file join $bench_dir benches $bench.sp]]
    set path [file join $dir run.sp]
    ilmat::write_file $path $deck
    catch {exec ngspice -b $path 2>@1} log
    ilmat::write_file [file join $dir run.out] $log
    set figures [dict create]
    foreach {-> key value} [regexp -all -inline -line {^(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $log] {
        dict set figures $key $value
    }
    dict set figures errors [regexp -all -line {^Error|failed!|Timestep too small} $log]
    dict set figures aborted [regexp -all -line {(?i)^Error(?!: measure)|timestep too small|aborted} $log]
    dict set figures log $log
    return $figures
}

# A bench that must reject its comparator has to run to its end and say
# why, so that an aborted or missing ngspice is not taken for a rejection
proc rejected {figures bench reason} {
    set log [dict get $figures log]
    check {[dict get $figures aborted] == 0} "ngspice stopped with an error"
    check {[regexp -line "^$bench bench failed in (\\d+) checks\$" $log -> count] && $count > 0} \
        "no closing failure line of the $bench bench"
    check {[regexp -line $reason $log]} "no line matching '$reason'"
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# R C ln 2 for 10 fF
proc crossing_ns {resistance} {
    expr {$resistance * 10e-15 * log(2) * 1e9}
}

test "decision time, outp rising slowest" {
    set figures [run_bench decision outp_rise {stub_rp_rise 100k}]
    check {[dict get $figures errors] == 0} "ngspice errors"
    set expected [crossing_ns 100e3]
    check {[near [dict get $figures time_ns] $expected 0.02]} "time_ns [dict get $figures time_ns], hand $expected"
}

test "decision time, outn rising slowest" {
    set figures [run_bench decision outn_rise {stub_rn_rise 120k}]
    check {[dict get $figures errors] == 0} "ngspice errors"
    set expected [crossing_ns 120e3]
    check {[near [dict get $figures time_ns] $expected 0.02]} "time_ns [dict get $figures time_ns], hand $expected"
}

test "decision time, falling edge slowest" {
    set figures [run_bench decision outp_fall {stub_rp_fall 80k stub_rn_fall 70k}]
    check {[dict get $figures errors] == 0} "ngspice errors"
    set expected [crossing_ns 80e3]
    check {[near [dict get $figures time_ns] $expected 0.02]} "time_ns [dict get $figures time_ns], hand $expected"
}

test "trip point away from zero" {
    set figures [run_bench decision trip {stub_trip 3.1e-3}]
    foreach code {low mid high} {
        check {[near [dict get $figures trip_${code}_mv] 3.1 0.01]} "trip_${code}_mv [dict get $figures trip_${code}_mv]"
    }
    check {[near [dict get $figures time_ns] [crossing_ns 50e3] 0.02]} "time_ns [dict get $figures time_ns]"
}

test "trip point below zero" {
    set figures [run_bench decision trip_low {stub_trip -7.3e-3}]
    check {[near [dict get $figures trip_mid_mv] -7.3 0.01]} "trip_mid_mv [dict get $figures trip_mid_mv]"
}

test "inverted outputs give no figure that passes" {
    set figures [run_bench decision inverted {stub_sense 0}]
    check {![dict exists $figures time_ns]} "a time was printed"
    rejected $figures decision {^cycle \d+ decided against its input$}
}

test "energy from vdd and from the clock source" {
    set figures [run_bench energy power {stub_r_supply 100k stub_r_clock 400k}]
    check {[dict get $figures errors] == 0} "ngspice errors"
    set supply [expr {1.2 * 1.2 / 100e3 * 10e-9 * 1e15}]
    set clock [expr {1.2 * 1.2 / 400e3 * (4.95e-9 + 2 * 50e-12 / 3) * 1e15}]
    check {[near [dict get $figures supply_fj] $supply 0.01]} "supply_fj [dict get $figures supply_fj], hand $supply"
    check {[near [dict get $figures clock_fj] $clock 0.01]} "clock_fj [dict get $figures clock_fj], hand $clock"
    check {[near [dict get $figures per_decision_fj] [expr {$supply + $clock}] 0.01]} "per_decision_fj"
}

test "energy with inverted outputs gives no figure that passes" {
    set figures [run_bench energy inverted {stub_sense 0}]
    check {![dict exists $figures per_decision_fj]} "an energy was printed"
    rejected $figures energy {^cycle \d+ decided against its input$}
}

test "memory that favours a flip gives no figure" {
    set figures [run_bench decision memory {stub_memory 3e-3}]
    check {![dict exists $figures time_ns]} "a time was printed"
    rejected $figures decision {^cycle \d+ decided against its input$}
}

test "memory that favours a repeat gives no figure" {
    set figures [run_bench decision hysteresis {stub_memory -3e-3}]
    check {![dict exists $figures time_ns]} "a time was printed"
    rejected $figures decision {^cycle \d+ decided against its input$}
}

test "memory under the 1 mV overdrive passes" {
    set figures [run_bench decision small_memory {stub_memory 0.4e-3}]
    check {[dict exists $figures time_ns]} "no time was printed"
}

test "outputs that never move give no figure" {
    set figures [run_bench decision stuck {stub_rp_rise 1e15 stub_rp_fall 1e15 stub_rn_rise 1e15 stub_rn_fall 1e15}]
    check {![dict exists $figures time_ns]} "a time was printed"
    rejected $figures decision {^cycle \d+ has a crossing missing$}
}

test "unfilled template placeholder" {
    set dir [scratch template]
    set status [catch {ilmat::benches::fill "tran @STEP@ @UNKNOWN@" {STEP 1}} message]
    check {$status == 1 && [string match "*@UNKNOWN@*" $message]} $message
}

test "decision time split into parts" {
    set figures [run_bench decision parts {stub_rp_rise 150k}]
    set buffer [crossing_ns 30e3]
    set core [crossing_ns 40e3]
    set latch [expr {[crossing_ns 150e3] - $buffer - $core}]
    check {[near [dict get $figures buffer_ns] $buffer 0.05]} "buffer_ns [dict get $figures buffer_ns], hand $buffer"
    check {[near [dict get $figures core_ns] $core 0.05]} "core_ns [dict get $figures core_ns], hand $core"
    check {[near [dict get $figures latch_ns] $latch 0.05]} "latch_ns [dict get $figures latch_ns], hand $latch"
}

test "trip point found at the lowest, middle and highest code" {
    set figures [run_bench decision codes {stub_lsb 0.5e-3 stub_trip 1e-3}]
    foreach {code expected} {low -15.0 mid 1.0 high 16.5} {
        check {[near [dict get $figures trip_${code}_mv] $expected 0.01]} "trip_${code}_mv [dict get $figures trip_${code}_mv], hand $expected"
    }
    check {[near [dict get $figures time_ns] [crossing_ns 50e3] 0.02]} "time_ns [dict get $figures time_ns]"
}

test "decision time is the worst of the three codes, slowest at the highest" {
    set figures [run_bench decision slow_high {stub_lsb 0.5e-3 stub_slow_high 0.5}]
    set expected [crossing_ns 75e3]
    check {[near [dict get $figures time_ns] $expected 0.02]} "time_ns [dict get $figures time_ns], hand $expected"
    check {[near [dict get $figures time_high_ns] $expected 0.02]} "time_high_ns [dict get $figures time_high_ns]"
    check {[near [dict get $figures time_low_ns] [crossing_ns 50e3] 0.02]} "time_low_ns [dict get $figures time_low_ns]"
}

test "decision time is the worst of the three codes, slowest at the lowest" {
    set figures [run_bench decision slow_low {stub_lsb -0.5e-3 stub_slow_low 0.3}]
    set expected [crossing_ns 65e3]
    check {[near [dict get $figures time_ns] $expected 0.02]} "time_ns [dict get $figures time_ns], hand $expected"
    check {[near [dict get $figures time_low_ns] $expected 0.02]} "time_low_ns [dict get $figures time_low_ns]"
}

test "energy is the worst of the three codes, either end" {
    foreach {name settings end} {
        power_high {stub_power_high 0.4} high
        power_low {stub_power_low 0.2} low
    } {
        set figures [run_bench energy $name [dict merge {stub_r_supply 100k stub_r_clock 1e12} $settings]]
        set scale [expr {1 + [lindex $settings 1]}]
        set expected [expr {1.2 * 1.2 / 100e3 * 10e-9 * 1e15 * $scale}]
        check {[near [dict get $figures per_decision_fj] $expected 0.01]} "$name: per_decision_fj [dict get $figures per_decision_fj], hand $expected"
        check {[near [dict get $figures energy_${end}_fj] $expected 0.01]} "$name: energy_${end}_fj"
    }
}

test "a bench that ngspice cannot finish is not taken for a rejection" {
    global stub_file
    set saved $stub_file
    set stub_file [file join [scratch broken_stub] stub.spice]
    ilmat::write_file $stub_file "* stand-in that ngspice cannot read\nXbroken a b nosuchmodel\n"
    set figures [run_bench decision broken {stub_sense 0}]
    set stub_file $saved
    check {![dict exists $figures time_ns]} "a time was printed"
    check {[catch {rejected $figures decision {^cycle \d+ decided against its input$}}]} "an aborted run passed as a rejection"
}
