#!/usr/bin/env tclsh
# Comparator noise check by transient noise

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
lappend auto_path [file join $root lib]
package require ilmat
package require math::statistics
source [file join $tests_dir noise_agreement.tcl]

# Cases, corners and run settings
set cases [list \
    noise_case [file join $root tests cases sizing_noise_check.tcl] \
    first_core [file join $root designs comparator attempts first_core.tcl]]
set corner_names {tt ff_hot}
set modes {pair}
set vcm 0.75
# Counted cycles per input level, after one cycle that is not counted
set cycles 80
# Input levels in thirds of the predicted sigma
set levels {-6 -4 -2 0 2 4 6}
set jobs 8
set period 10e-9
set edge 50e-12
set evaluation 4.8e-9
# The noise step divides the clock period, and its bandwidth of 25 GHz lies
# far above the few GHz over which the pair integrates
set noise_step 20e-12
# Noise enters as a voltage on a transconductance of 1 uS, so that the
# trnoise source works in volts rather than microvolts
set transconductance 1e-6
set work [file join $root build noise_check]
set results [file join $root doc noise_check.tsv]

# Read the options
foreach {option value} $argv {
    switch -- $option {
        -corners { set corner_names $value }
        -cases {
            set chosen {}
            foreach name $value {
                if {![dict exists $cases $name]} {
                    error "no case $name; the cases are [join [dict keys $cases] {, }]"
                }
                dict set chosen $name [dict get $cases $name]
            }
            set cases $chosen
        }
        -cycles { set cycles $value }
        -jobs { set jobs $value }
        -modes {
            foreach mode $value {
                if {$mode ni {pair all}} {
                    error "no noise mode $mode; the modes are pair and all"
                }
            }
            set modes $value
        }
        default {
            error "usage: tclsh tests/noise_check.tcl ?-corners LIST? ?-cases LIST? ?-cycles N? ?-jobs N? ?-modes {pair all}?"
        }
    }
}

set limits [file join $root signoff comparator.limits.toml]
set corners {}
foreach corner [ilmat::kit::corners $limits] {
    dict set corners [dict get $corner name] $corner
}
set allowance $ilmat::size::allowance
set context [ilmat::model::context [file join $root tables] sky130A [dict values $corners]]

# Look up the white drain-current noise density of one finger in A^2/Hz
proc finger_density {corner type w l vgs vds} {
    global context
    set table [ilmat::model::table $context noise_[ilmat::model::polarity $type] $corner]
    set point [dict create l_um $l vds_v $vds vgs_v $vgs]
    return [expr {[ilmat::tables::lookup $table sid_per_um $point] * $w}]
}

# Add a drain-to-source noise current after each chosen transistor
proc noisy_netlist {text corner mode bias} {
    global noise_step transconductance corners
    set vdd [dict get $corners $corner vdd]
    set lines {}
    set sources 0
    foreach line [split $text \n] {
        lappend lines $line
        if {![regexp {^X(\S+) (\S+) \S+ (\S+) \S+ (sky130_fd_pr__\S+) L=(\S+) W=(\S+)} $line \
                -> name drain source type l w]} {
            continue
        }
        if {$mode eq "pair"} {
            if {![regexp {^in_[pn]_\d+$} $name]} {
                continue
            }
            set density [finger_density $corner $type $w $l $bias 0.6]
        } else {
            set density [finger_density $corner $type $w $l $vdd [expr {$vdd / 2}]]
        }
        # One-sided density of a white source of rms a and step dt is 2 a^2 dt
        set rms [expr {sqrt($density / (2 * $noise_step)) / $transconductance}]
        lappend lines "Vnoise_$name noise_$name 0 dc 0 trnoise([format %.6g $rms] $noise_step 0 0)"
        lappend lines "Gnoise_$name $drain $source noise_$name 0 $transconductance"
        incr sources
    }
    if {$sources == 0} {
        error "no transistor took a noise source in mode $mode"
    }
    return [join $lines \n]
}

# Deck of one input level: a fixed differential input for every cycle
proc level_deck {case corner mode netlist vin seed} {
    global vcm cycles period edge evaluation noise_step
    set vdd [dict get $corner vdd]
    # Keep every clock breakpoint a quarter noise step off the trnoise grid.
    # A clock corner on the grid aborts with 'timestep too small', and with a
    # 50 ps edge on a 20 ps grid half a step puts the edge's end on it.
    set delay [expr {2e-9 + $noise_step / 4}]
    set high [expr {$period / 2 - $edge}]
    set stop [expr {$delay + $cycles * $period + $edge / 2 + $evaluation + 0.1e-9}]
    set first [expr {$delay + $period + $edge / 2 + $evaluation}]
    set text "* comparator noise check, $case at [dict get $corner name], $mode noise, input $vin V\n"
    append text [ilmat::kit::header sky130A $corner]
    append text ".param vdd=$vdd vcm=$vcm\n"
    append text ".option seed=$seed\n"
    append text $netlist \n
    append text [string map [list @VIN@ $vin @DELAY@ $delay @EDGE@ $edge @HIGH@ $high \
        @PERIOD@ $period @STEP@ $noise_step @STOP@ $stop @FIRST@ $first @CYCLES@ $cycles] {
Xdut vdd vss clk inp inn outp outn comparator
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} @DELAY@ @EDGE@ @EDGE@ @HIGH@ @PERIOD@)
Vinp inp 0 {vcm + @VIN@ / 2}
Vinn inn 0 {vcm - @VIN@ / 2}
Cp outp 0 10f
Cn outn 0 10f
.control
set num_threads=1
tran @STEP@ @STOP@ 0 @STEP@
let output = v(outp) - v(outn)
* read every cycle after the first
let cycle = 1
while cycle <= @CYCLES@
  let after = @FIRST@ + (cycle - 1) * @PERIOD@
  let state = 0
  meas tran state find output at=$&after
  echo "decision $&cycle $&state"
  let cycle = cycle + 1
end
echo run finished
.endc
.end
}]
    return $text
}

# Normal distribution, clamped far out in the tails
proc normal {eta} {
    set eta [expr {min(max($eta, -8.0), 8.0)}]
    set p [expr {min(max([math::statistics::pnorm $eta], 1e-15), 1 - 1e-15)}]
    return [list $p [expr {exp(-$eta * $eta / 2) / sqrt(2 * acos(-1))}]]
}

proc likelihood {counts a b} {
    set total_log 0.0
    foreach {x up total} $counts {
        lassign [normal [expr {$a + $b * $x}]] p
        set total_log [expr {$total_log + $up * log($p) + ($total - $up) * log(1 - $p)}]
    }
    return $total_log
}

# Fit a probit p = Phi(a + b x) by Fisher scoring with step halving;
# returns the trip point, sigma and the standard error of sigma
proc probit {counts} {
    set spread 0.0
    foreach {x up total} $counts {
        set spread [expr {max($spread, abs($x))}]
    }
    set a 0.0
    set b [expr {1.0 / $spread}]
    set best [likelihood $counts $a $b]
    for {set pass 0} {$pass < 200} {incr pass} {
        set s11 0.0; set s12 0.0; set s22 0.0; set g1 0.0; set g2 0.0
        foreach {x up total} $counts {
            lassign [normal [expr {$a + $b * $x}]] p density
            set weight [expr {$total * $density * $density / ($p * (1 - $p))}]
            set score [expr {($up - $total * $p) * $density / ($p * (1 - $p))}]
            set s11 [expr {$s11 + $weight}]
            set s12 [expr {$s12 + $weight * $x}]
            set s22 [expr {$s22 + $weight * $x * $x}]
            set g1 [expr {$g1 + $score}]
            set g2 [expr {$g2 + $score * $x}]
        }
        set det [expr {$s11 * $s22 - $s12 * $s12}]
        if {$det <= 0} {
            error "the decisions do not fix a probit"
        }
        set da [expr {($s22 * $g1 - $s12 * $g2) / $det}]
        set db [expr {($s11 * $g2 - $s12 * $g1) / $det}]
        set scale 1.0
        while {$scale > 1e-6} {
            set value [likelihood $counts [expr {$a + $scale * $da}] [expr {$b + $scale * $db}]]
            if {$value >= $best} {
                break
            }
            set scale [expr {$scale / 2}]
        }
        set a [expr {$a + $scale * $da}]
        set b [expr {$b + $scale * $db}]
        set best [likelihood $counts $a $b]
        if {abs($scale * $db) < 1e-7 * abs($b) && abs($scale * $da) < 1e-7} {
            break
        }
    }
    if {$b <= 0} {
        error "the fraction of + decisions does not rise with the input"
    }
    set error_b [expr {sqrt($s11 / $det)}]
    return [dict create mean [expr {-$a / $b}] sigma [expr {1.0 / $b}] \
        sigma_error [expr {$error_b / ($b * $b)}]]
}

# Run every case, corner and noise mode
set table ""
set failures 0
set compared 0
set report {}
dict for {case path} $cases {
    set sizing [ilmat::sizing::load $path comparator]
    set netlist [ilmat::netlist::text comparator $sizing $allowance]
    foreach name $corner_names {
        set corner [dict get $corners $name]
        set predicted [ilmat::model::noise $context $name $sizing $allowance $vcm]
        set caps [ilmat::model::net_caps $context $name $sizing $allowance]
        set phase [ilmat::model::integration $context $name $sizing $caps $vcm]
        set bias [expr {$vcm - [dict get $phase source]}]
        set sigma_v [expr {[dict get $predicted sigma_mv] * 1e-3}]
        puts [format "noise check: %s at %s, predicted %.3f mV (pair %.3f mV), pair at vgs %.3f V" \
            $case $name [dict get $predicted sigma_mv] [dict get $predicted pair_mv] $bias]
        flush stdout

        foreach mode $modes {
            set noisy [noisy_netlist $netlist $name $mode $bias]
            set runs {}
            set seed 1
            foreach level $levels {
                set vin [format %.6g [expr {$level / 3.0 * $sigma_v}]]
                set dir [file join $work ${case}_$name $mode level_$seed]
                lappend runs [dict create id ${case}_$name/$mode/level_$seed dir $dir \
                    deck [level_deck $case $corner $mode $noisy $vin $seed] vin $vin]
                incr seed
            }
            set start [clock milliseconds]
            set logs [ilmat::characterise::execute $runs $jobs "noise check"]

            # Count the + decisions at each level
            set counts {}
            set vdd [dict get $corner vdd]
            foreach run $runs {
                set log [dict get $logs [dict get $run id] log]
                set up 0
                set total 0
                foreach {-> cycle state} [regexp -all -inline -line {^decision (\d+) (\S+)$} $log] {
                    if {abs($state) < $vdd / 2} {
                        error "[dict get $run id]: cycle $cycle did not decide (outp - outn $state V)"
                    }
                    incr total
                    incr up [expr {$state > 0}]
                }
                if {$total != $cycles} {
                    error "[dict get $run id]: read $total decisions, expected $cycles"
                }
                puts [format "noise check:   input %+.3f mV: %d of %d decisions +" \
                    [expr {[dict get $run vin] * 1e3}] $up $total]
                lappend counts [dict get $run vin] $up $total
            }
            set fit [probit $counts]
            set simulated [expr {[dict get $fit sigma] * 1e3}]
            set error [expr {[dict get $fit sigma_error] * 1e3}]
            set reference [dict get $predicted [expr {$mode eq "pair" ? "pair_mv" : "sigma_mv"}]]
            set ratio [expr {$simulated / $reference}]
            set minutes [expr {([clock milliseconds] - $start) / 60000.0}]
            set line [format "%-10s %-6s %-4s predicted %.3f mV, simulated %.3f +- %.3f mV, ratio %.2f, trip %+.3f mV, %d cycles, %.1f min" \
                $case $name $mode $reference $simulated $error $ratio \
                [expr {[dict get $fit mean] * 1e3}] [expr {[llength $levels] * $cycles}] $minutes]
            puts "noise check: $line"
            flush stdout
            lappend report $line
            # Judge the pair-only run against the pair share
            if {$mode eq "pair"} {
                incr compared
                if {![noise_agrees $ratio]} {
                    incr failures
                }
                append table [format "%s\t%s\t%.3f\t%.3f\t%.3f\t%.3f\n" \
                    $case $name $reference $simulated $error $ratio]
            }
        }
    }
}

puts "noise check results:"
foreach line $report {
    puts "  $line"
}

# Keep the pair comparisons for the sizing report
if {$table ne ""} {
    set header "# Written by tclsh tests/noise_check.tcl on [clock format [clock seconds] -format %Y-%m-%d -gmt 1], $cycles cycles a level, judged within a factor of $noise_agreement; rerun it rather than editing this file\n"
    append header "case\tcorner\tpredicted_mv\tsimulated_mv\terror_mv\tratio\n"
    ilmat::write_file $results $header$table
    puts "noise check: wrote $results"
}
if {$failures} {
    puts "noise check: $failures comparisons outside a factor of $noise_agreement"
    exit 1
}
if {$compared} {
    puts "noise check: every pair share agrees within a factor of $noise_agreement"
} else {
    puts "noise check: no pair-only run, so no comparison was judged"
}
