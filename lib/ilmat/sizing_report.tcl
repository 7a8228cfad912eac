# Sizing report and front table

# Simple reStructuredText table
proc ilmat::size::rst_table {headers rows} {
    set widths {}
    foreach header $headers {
        lappend widths [string length $header]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set line {}
    foreach header $headers width $widths {
        lappend line [format "%-*s" $width $header]
    }
    set text "$rule\n[string trimright [join $line {  }]]\n$rule\n"
    foreach row $rows {
        set line {}
        foreach cell $row width $widths {
            lappend line [format "%-*s" $width $cell]
        }
        append text "[string trimright [join $line {  }]]\n"
    }
    append text "$rule\n"
    return $text
}

proc ilmat::size::variant_name {variant} {
    dict with variant {}
    set name "$output, [expr {$integration_reset eq "reset" ? "reset" : "equaliser"}]"
    if {$helper ne "none"} {
        append name ", helper"
    }
    if {[info exists tail] && $tail eq "cut"} {
        append name ", cut tail"
    }
    return $name
}

# Words for a row or rule of the score
proc ilmat::size::row_name {row} {
    if {[regexp {^noise_(.*)$} $row -> corner]} {
        return "the noise at ``$corner``"
    }
    set names {time "the decision time" energy "the energy"}
    if {[dict exists $names $row]} {
        return [dict get $names $row]
    }
    return "the design rule ``$row``"
}

# A figure or the reason that a run gave none
proc ilmat::size::figure {format results key name} {
    if {[dict exists $results $key $name]} {
        return [format $format [dict get $results $key $name]]
    }
    if {[dict exists $results $key problem]} {
        return "no figure: [dict get $results $key problem]"
    }
    return "no figure: the run was not made"
}

proc ilmat::size::f {format value} {
    if {$value eq "" || $value == Inf || $value == -Inf} {
        return "-"
    }
    return [format $format $value]
}

# Points of every variant, written beside the report for the plot
proc ilmat::size::front_table {state} {
    set text "# sizing front, written by ilmat size comparator: each variant's point, predicted and simulated on the schematic with the wiring allowance\n"
    append text [join {output integration_reset helper tail predicted_time_ns predicted_energy_fj simulated_time_ns simulated_energy_fj noise_tt_mv noise_ss_cold_mv noise_ff_hot_mv memory_mv excess least_margin limiting chosen} \t]\n
    set chosen [dict get $state chosen variant]
    foreach item [dict get $state candidates] {
        set front [dict get $item front]
        set figures [dict get $front figures]
        set results [dict get $state results [dict get $item name]]
        set simulated [simulated $results]
        set memory [dict get $state memories [dict get $item variant]]
        lassign [dict get $item score] excess least limiting
        set row [dict values [dict get $item variant]]
        lappend row [format %.3f [dict get $figures model_time_ns]] [format %.1f [dict get $figures model_energy_fj]]
        lappend row [expr {$simulated eq "" ? "-" : [format %.3f [dict get $simulated time_ns]]}] \
            [expr {$simulated eq "" ? "-" : [format %.1f [dict get $simulated energy_fj]]}]
        foreach corner {tt ss_cold ff_hot} {
            lappend row [format %.3f [dict get $figures noise $corner sigma_mv]]
        }
        lappend row [f %.3f $memory] [f %.3f $excess] [f %.3f $least] $limiting \
            [expr {[dict get $item variant] eq $chosen}]
        append text [join $row \t]\n
    }
    return $text
}

# Lines of the noise check's committed results, or a note that there are none
proc ilmat::size::noise_check_text {} {
    set path [ilmat::project_path doc noise_check.tsv]
    if {![file exists $path]} {
        return "The noise prediction has no check against a second simulation in this run: ``doc/noise_check.tsv`` is missing."
    }
    set lines [split [string trim [ilmat::read_file $path]] \n]
    set made [lindex $lines 0]
    regexp {on (\d{4}-\d\d-\d\d)} $made -> date
    if {![regexp {within a factor of ([0-9.]+)} $made -> band]} {
        ilmat::fail $path "its first line names no agreement band"
    }
    set rows {}
    set errors {}
    foreach line [lrange $lines 2 end] {
        lassign [split $line \t] case corner predicted simulated error ratio
        if {![string is double -strict $ratio] || $ratio <= 0} {
            ilmat::fail $path "not a noise check row: $line"
        }
        lappend rows [list ``$case`` $corner "$predicted mV" "$simulated +- $error mV" $ratio]
        dict lappend errors $corner [expr {100.0 * ($predicted / $simulated - 1)}]
    }
    set words {}
    dict for {corner values} $errors {
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        if {$high <= 0} {
            lappend words [format "%.0f to %.0f %% low at ``%s``" [expr {-$high}] [expr {-$low}] $corner]
        } elseif {$low >= 0} {
            lappend words [format "%.0f to %.0f %% high at ``%s``" $low $high $corner]
        } else {
            lappend words [format "%.0f %% low to %.0f %% high at ``%s``" [expr {-$low}] $high $corner]
        }
    }
    set text "The noise prediction is checked against a second simulation with ``tclsh tests/noise_check.tcl``, which adds a ``trnoise`` current source of the same density to every finger of the input pair, applies seven fixed inputs across the trip point and fits a probit to the decisions. Its run of [expr {[info exists date] ? $date : {an unknown date}}] gave:\n\n"
    append text [rst_table {Sizing Corner {Pair, predicted} {Pair, simulated} Ratio} $rows]
    append text "\nThe model reads [join $words { and }], inside the factor of $band that the check allows, which a factor of 2 does not pass. The noise of the other devices is not in this check."
    return $text
}

proc ilmat::size::report_text {context state options} {
    variable targets
    variable allowance
    variable attempts
    variable memory_limit_mv
    variable noise_scatter
    variable budget
    variable searched
    variable left_out
    variable passes
    dict with state {}
    set template [ilmat::read_file [ilmat::project_path templates report sizing.rst]]
    set values {}
    dict set values RUN_TIME [format "The run that wrote this report took %.0f minutes on %d jobs." $minutes $jobs]

    # Targets
    set noise [dict get $targets noise_mv]
    set rows [list \
        [list decision_time "3.0 ns" "ss_cold, 0.65 and 0.75 V, lowest and highest code" "[dict get $targets time_ns] ns"] \
        [list energy "150 fJ" "ff_hot, 0.65 and 0.75 V, costliest code" "[format %.0f [dict get $targets energy_fj]] fJ"]]
    dict for {corner target} $noise {
        lappend rows [list noise "1.0 mV" "$corner, 0.75 V" "$target mV"]
    }
    dict set values TARGETS [rst_table {Row Limit Conditions {Target on the schematic}} $rows]
    dict set values TIME_TARGET [dict get $targets time_ns]
    dict set values ENERGY_TARGET [format %.0f [dict get $targets energy_fj]]
    dict set values NOISE_SCATTER [format %.0f [expr {100 * $noise_scatter}]]
    set rows {}
    dict for {part value} $budget {
        lappend rows [list [string map {_ " and "} $part] [format %.0f $value]]
    }
    dict set values BUDGET [rst_table {Part {Budget (fJ)}} $rows]
    set rows {}
    foreach {net value} $allowance {
        lassign $value base each
        lappend rows [list [expr {$net eq "*" ? "every other net" : $net}] [format %.1f $base] \
            [expr {$each eq "" ? "0" : [format %.2f $each]}]]
    }
    dict set values ALLOWANCE [rst_table {Net {Base (fF)} {Each device terminal (fF)}} $rows]
    dict set values SEARCH_TRIM_KIND $ilmat::size::trim_kind
    dict set values TRIM_SEARCH_BITS $ilmat::size::bits
    dict set values DECIDED_V $ilmat::model::decided_v
    dict set values LOSING_SHARE $ilmat::model::losing_share
    dict set values NOISE_CHECK [noise_check_text]
    dict set values PASSES $passes
    dict set values MEMORY_LIMIT $memory_limit_mv

    # Variants searched and left out
    set text "The step searches [llength [variants]] variants: every output stage of [join [dict get $searched output] {, }] with the integration-node reset, and the tail clocked or cut once the output stage has decided. "
    set reasons {}
    foreach {choice reason} $left_out {
        lappend reasons "``[join $choice { }]`` is left out, since $reason"
    }
    append text "[join $reasons {. }]. "
    set verdict [dict get $tail_capacitor line]
    append text "A tail capacitor that ends the integration by itself is judged by the capacitive-tail tables (*Characterisation tables*): $verdict"
    if {[dict get $tail_capacitor counted]} {
        append text ". Ilmat cannot draw it yet, so it stays out of the search."
    } else {
        append text ". The tables give the integration nodes' fall only, so the latch's last discharge on a charged capacitor is not counted, and the saving is if anything smaller."
    }
    dict set values SEARCHED $text

    # Calibration of the model
    set rows {}
    set index 0
    foreach front $first {
        incr index
        set figures [dict get $front figures]
        set factor [dict get $factors [dict get $front variant]]
        set probe [dict get $probed probe_$index]
        set simulated [simulated $probe]
        lappend rows [list [variant_name [dict get $front variant]] \
            [format %.2f [dict get $figures model_time_ns]] \
            [expr {$simulated eq "" ? [figure %.2f $probe [run_key $probe decision ss_cold 0.65] time_ns] : [format %.2f [dict get $simulated time_ns]]}] \
            [dict get $factor time_ns] [format %.0f [dict get $figures model_energy_fj]] \
            [expr {$simulated eq "" ? "-" : [format %.0f [dict get $simulated energy_fj]]}] [dict get $factor energy_fj]]
    }
    dict set values CALIBRATION [rst_table {Variant {Time, model (ns)} {Time, simulated (ns)} Factor {Energy, model (fJ)} {Energy, simulated (fJ)} Factor} $rows]

    # Every variant's point
    set rows {}
    set memory_rows {}
    foreach item $candidates {
        set front [dict get $item front]
        set figures [dict get $front figures]
        set found [dict get $results [dict get $item name]]
        set simulated [simulated $found]
        lassign [dict get $item score] excess least limiting
        set variant [dict get $item variant]
        set verdict [expr {$variant eq [dict get $chosen variant] ? "chosen" : ($variant in $rejected ? "rejected" : "kept")}]
        lappend rows [list [variant_name $variant] \
            [format "%.2f / %s" [dict get $figures model_time_ns] [expr {$simulated eq "" ? "-" : [format %.2f [dict get $simulated time_ns]]}]] \
            [format "%.0f / %s" [dict get $figures model_energy_fj] [expr {$simulated eq "" ? "-" : [format %.0f [dict get $simulated energy_fj]]}]] \
            [join [lmap corner {tt ss_cold ff_hot} {format %.2f [dict get $figures noise $corner sigma_mv]}] " / "] \
            [f %.3f [dict get $memories $variant]] [f %.2f $excess] [f %.2f $least] $limiting $verdict]
        set cells [list [variant_name $variant]]
        foreach corner {ss_cold ff_hot} {
            foreach vcm {0.65 0.75} {
                set key [list memory $corner $vcm low]
                if {![dict exists $found $key]} {
                    lappend cells "no run"
                    continue
                }
                set run [dict get $found $key]
                if {[dict exists $run memory_mv]} {
                    lappend cells [format %.3f [dict get $run memory_mv]]
                } else {
                    lappend cells "no figure: [expr {[dict exists $run problem] ? [dict get $run problem] : {none printed}}]"
                }
            }
        }
        lappend memory_rows $cells
    }
    dict set values FRONT [rst_table {Variant {Time, predicted / simulated (ns)} {Energy, predicted / simulated (fJ)} {Noise tt / ss_cold / ff_hot (mV)} {Memory (mV)} Excess {Least margin} Limiting Verdict} $rows]
    dict set values MEMORIES [rst_table {Variant {ss_cold, 0.65 V} {ss_cold, 0.75 V} {ff_hot, 0.65 V} {ff_hot, 0.75 V}} $memory_rows]

    # The chosen point
    set chosen_results [dict get $results chosen]
    set simulated [simulated $chosen_results]
    lassign $final_score excess least limiting
    set name [variant_name [dict get $chosen variant]]
    set worst_noise [dict get $predicted noise ff_hot sigma_mv]
    set line [format "The step chose the **%s** variant. With its final trim it simulates %.2f ns at ``ss_cold`` (worst of both ends of the common mode and the three codes) and %.0f fJ at ``ff_hot`` (worst of both ends), and its noise is predicted at %.2f, %.2f and %.2f mV at ``tt``, ``ss_cold`` and ``ff_hot``. " \
        $name [dict get $simulated time_ns] [dict get $simulated energy_fj] \
        [dict get $predicted noise tt sigma_mv] [dict get $predicted noise ss_cold sigma_mv] $worst_noise]
    set misses {}
    dict for {row margin} [margins [dict merge $predicted $simulated]] {
        if {$margin < 0} {
            lappend misses [format "%s by %.0f %%" [row_name $row] [expr {-100 * $margin}]]
        }
    }
    if {$excess > 0} {
        append line [format "No point meets every target. This one was taken as the point of least total relative excess (%.2f), and it misses %s against the targets above; %s limits it most. It is drawn and signed off as a recorded attempt. " \
            $excess [join $misses ", "] [row_name $limiting]]
    } else {
        append line [format "It meets every target, with a least margin of %.0f %% on %s. " [expr {100 * $least}] [row_name $limiting]]
    }
    append line [format "Its untrimmed offset sigma is predicted at %.1f mV with an integration gain of %.1f." \
        [dict get $predicted offset sigma_mv] [dict get $predicted offset gain]]
    dict set values CHOICE $line
    set rows {}
    set final_sizing [lindex [dict get $points chosen] 0]
    dict for {device size} [dict get $final_sizing devices] {
        lappend rows [list $device [expr {[string match *pfet* [dict get $size type]] ? "pMOS" : "nMOS"}] \
            [dict get $size w] [dict get $size nf] [dict get $size l]]
    }
    dict set values SIZES [rst_table {Device Type {W (um)} Fingers {L (um)}} $rows]
    set rows {}
    dict for {rule ratio} [dict get $predicted rules] {
        lappend rows [list $rule [format %.2f $ratio]]
    }
    dict set values RULES [rst_table {Rule {Ratio to its bound}} $rows]

    # Predicted beside simulated
    set rows {}
    dict for {point item} $points {
        lassign $item point_sizing kind
        if {$kind ni {chosen attempt}} {
            continue
        }
        set label [expr {$kind eq "chosen" ? "chosen block" : [dict get $attempts [string range $point 8 end]]}]
        set found [dict get $results $point]
        foreach vcm {0.65 0.75} {
            set p [ilmat::model::decision $context ss_cold $point_sizing $allowance $vcm]
            set key [list decision ss_cold $vcm]
            set time [figure %.2f $found $key time_ns]
            if {[dict exists $found $key time_ns]} {
                set s [dict get $found $key]
                set time [format "%.2f (%.2f, %.2f, %.2f)" [dict get $s time_ns] [dict get $s buffer_ns] [dict get $s core_ns] [dict get $s latch_ns]]
            }
            lappend rows [list $label "decision, ss_cold, $vcm V" \
                [format "%.2f (%.2f, %.2f, %.2f)" [dict get $p time_ns] [dict get $p buffer_ns] [dict get $p core_ns] [dict get $p latch_ns]] \
                $time [expr {[dict exists $found $key time_ns] ? [format %+.0f%% [expr {100.0 * ([dict get $p time_ns] / [dict get $found $key time_ns] - 1)}]] : "-"}]]
            set p [ilmat::model::energy $context ff_hot $point_sizing $allowance $vcm]
            set key [list energy ff_hot $vcm]
            lappend rows [list $label "energy, ff_hot, $vcm V" [format %.0f [dict get $p total_fj]] \
                [figure %.0f $found $key total_fj] \
                [expr {[dict exists $found $key total_fj] ? [format %+.0f%% [expr {100.0 * ([dict get $p total_fj] / [dict get $found $key total_fj] - 1)}]] : "-"}]]
        }
    }
    dict set values COMPARISON [rst_table {Point Figure {Predicted (buffer, core, output stage)} Simulated Error} $rows]
    set bare [dict get $results bare]
    dict set values BARE "[figure {%.2f ns} $bare {decision ss_cold 0.65} time_ns] at ``ss_cold`` and 0.65 V and [figure {%.0f fJ} $bare {energy ff_hot 0.75} total_fj] at ``ff_hot`` and 0.75 V, the same decks with the wiring capacitors left out"

    # Energy by part
    set model [ilmat::model::energy $context ff_hot $final_sizing $allowance 0.75 mid]
    set predicted_parts [dict create \
        clock_buffer [expr {[dict get $model clock_fj] + [dict get $model buffer_fj]}] \
        core [dict get $model core_fj] trim [dict get $model trim_fj] output [dict get $model latch_fj] \
        leakage [dict get $model leakage_fj]]
    set rows {}
    set total_budget 0.0
    set total_predicted 0.0
    set total_simulated 0.0
    dict for {part value} $budget {
        lappend rows [list [string map {_ " and "} $part] [format %.0f $value] [format %.1f [dict get $predicted_parts $part]] \
            [format %.1f [dict get $parts $part]]]
        set total_budget [expr {$total_budget + $value}]
        set total_predicted [expr {$total_predicted + [dict get $predicted_parts $part]}]
        set total_simulated [expr {$total_simulated + [dict get $parts $part]}]
    }
    lappend rows [list total [format %.0f $total_budget] [format %.1f $total_predicted] [format %.1f $total_simulated]]
    dict set values ENERGY_PARTS [rst_table {Part {Budget (fJ)} {Predicted (fJ)} {Simulated (fJ)}} $rows]
    lassign [dict get $state limiting] part ratio
    dict set values LIMITING_PART [format "The trim adds %.1f fJ to the core in simulation. The part furthest over its budget is the %s, at %.1f times it." \
        $trim_added [string map {_ " and "} $part] $ratio]

    # Memory of the chosen block
    set rows {}
    foreach corner {ss_cold ff_hot} {
        foreach vcm {0.65 0.75} {
            set found [dict get $chosen_results [list memory $corner $vcm {low mid high}]]
            foreach code {low mid high} {
                lappend rows [list $corner "$vcm V" $code [figure %.3f [dict create x $found] x after_positive_${code}_mv] \
                    [figure %.3f [dict create x $found] x after_negative_${code}_mv] [figure %.3f [dict create x $found] x memory_${code}_mv]]
            }
        }
    }
    dict set values MEMORY [rst_table {Corner {Common mode} Code {After +20 mV (mV)} {After -20 mV (mV)} {Memory (mV)}} $rows]
    set verdict [format "The chosen block stays within the limit, at %.3f mV at most." [dict get $trim memory]]
    dict for {variant worst} [dict get $trim rejected_blocks] {
        append verdict [format " The trimmed block of the %s variant, chosen first, moved by %s and was rejected, so the step chose again." \
            [variant_name $variant] [expr {$worst eq "" ? "an amount the bench could not find" : [format "%.3f mV" $worst]}]]
    }
    dict set values MEMORY_VERDICT $verdict

    # Recorded attempts
    set items {}
    dict for {attempt about} $attempts {
        set found [dict get $results attempt_$attempt]
        set s [simulated $found]
        lappend items [format "* %s (``designs/comparator/attempts/%s.tcl``): %s at ``ss_cold``, %s at ``ff_hot``, on the schematic with the allowance in this run." \
            [string toupper [string index $about 0]][string range $about 1 end] $attempt \
            [expr {$s eq "" ? [figure {%.2f ns} $found {decision ss_cold 0.65} time_ns] : [format "%.2f ns" [dict get $s time_ns]]}] \
            [expr {$s eq "" ? [figure {%.0f fJ} $found {energy ff_hot 0.75} total_fj] : [format "%.0f fJ" [dict get $s energy_fj]]}]]
    }
    lappend items [format "* This run's point, the %s variant: %.2f ns and %.0f fJ." $name [dict get $simulated time_ns] [dict get $simulated energy_fj]]
    dict set values ATTEMPTS "The attempts at the targets so far, each simulated in this run:\n\n[join $items \n]\n\nTheir figures after extraction are in *First StrongARM core* and in the reports of the sign-off runs that the pending list names."

    # What limits the energy
    set noise_ff [dict get $predicted noise ff_hot]
    set kelvin [expr {[ilmat::model::corner $context ff_hot temp] + 273.15}]
    set needed [expr {4 * $ilmat::model::boltzmann * $kelvin * [dict get $noise_ff gamma] \
        / ([dict get $noise_ff gm_id] * pow([dict get $noise ff_hot] * 1e-3, 2)) * 1e15}]
    set vdd [ilmat::model::corner $context ff_hot vdd]
    set pmos [dict create type sky130_fd_pr__pfet_01v8_lvt w 1 l 0.35 nf 1]
    dict set values LIMITS [format "At ``ff_hot`` the input pair's channel noise is %.2f times 4kT gm at a gm/ID of %.1f per V, so a sigma of %s mV needs each side to move %.1f fC before the latch regenerates; the chosen point moves %.1f fC. Both integration nodes are reset to the supply and discharged in every cycle, so that charge alone costs about %.0f fJ at %.2f V if the nodes fall only by the drop before the latch takes over, and more as they fall further. The trim adds %.1f fJ: the devices switched on integrate beside the pair, and those switched off are held at their integration node by their ties and swing with it. The lvt pMOS leaks %.2f uA/um at L = 0.35 um at ``ff_hot``, so every fast pMOS adds leakage." \
        [dict get $noise_ff gamma] [dict get $noise_ff gm_id] [dict get $noise ff_hot] $needed [dict get $noise_ff charge_fc] \
        [expr {2 * $needed * $vdd}] $vdd $trim_added [expr {[ilmat::model::leakage $context ff_hot $pmos] * 1e6}]]

    set values [dict merge $values [trim_values $trim $results]]
    if {[catch {ilmat::benches::fill $template $values} text]} {
        ilmat::fail [ilmat::project_path templates report sizing.rst] $text
    }
    return $text
}
# Report values of the trim stage
proc ilmat::size::trim_values {trim results} {
    variable trim_conditions
    variable reference_conditions
    variable bits
    set values {}
    set kinds [dict get $trim kinds]
    set corners $ilmat::trim::corners
    dict set values REFERENCE_W [ilmat::um $ilmat::trim::reference_w]
    dict set values REFERENCE_STRING [format %.1f [expr {$ilmat::size::reference_string_ua * 1e-6 * 1.26 * 10e-9 * 1e15}]]
    dict set values RANGE_SIGMAS $ilmat::trim::range_sigmas
    dict set values SHIFT_BAND $ilmat::trim::shift_band
    dict set values TRIM_BUDGET $ilmat::trim::budget

    # LSB of each kind under each condition, predicted where the model has it
    set conditions [concat $trim_conditions $reference_conditions]
    set rows {}
    dict for {kind item} $kinds {
        if {![dict exists $item simulated]} {
            lappend rows [list $kind - - "out: [dict get $item reason]"]
            continue
        }
        set scale [expr {[dict exists $item unit] && [dict exists $item first_unit] ? [dict get $item unit] / [dict get $item first_unit] : 1.0}]
        foreach condition $conditions {
            lassign $condition where vcm
            if {![dict exists $item simulated $condition]} {
                continue
            }
            set value [dict get $item simulated $condition]
            set predicted "-"
            if {[dict exists $item lsb $where $vcm]} {
                set predicted [format %.3f [expr {[dict get $item lsb $where $vcm] * $scale}]]
            } elseif {[dict exists $item supply] && [regexp {^(\w+)\^([0-9.]+)$} $where -> corner supply]
                    && [dict exists $item supply $corner $supply]} {
                set predicted [format %.3f [expr {[dict get $item supply $corner $supply] * $scale}]]
            }
            lappend rows [list $kind "[string map {@ { at } ^ { at vdd }} $where] C, $vcm V" $predicted \
                [expr {$value eq "" ? "no trip point" : [format %.3f $value]}]]
        }
    }
    set rows [lmap row $rows {string map {" C, " ", "} $row}]
    dict set values TRIM_LSB "LSB of each kind in mV at $bits bits, predicted by the model scaled to its first simulation and simulated at its resized unit (a corner at another temperature in C or another supply in V):\n\n[rst_table {Kind Condition Predicted Simulated} $rows]"

    # Kinds side by side
    set rows {}
    dict for {kind item} $kinds {
        if {[dict get $item fails]} {
            lappend rows [list $kind [expr {[dict exists $item unit] ? [dict get $item unit] : "-"}] - - - - - - - "out: [dict get $item reason]"]
            continue
        }
        set shift [dict get $item shift]
        set parts [dict get $item energy_parts]
        lappend rows [list $kind [dict get $item unit] [format %.2f [dict get $item spread]] \
            [join [lmap key {common temperature supply} {
                expr {[dict exists $shift $key] ? [format "%.0f %%" [expr {100 * [dict get $shift $key]}]] : "-"}
            }] " / "] \
            [format %.1f [dict get $item residual_mv]] [format %.2f [dict get $item time_ns]] \
            [format %.1f [dict get $parts own_fj]] [format %+.1f [dict get $parts added_fj]] [format %.0f [dict get $item energy_fj]] \
            [expr {$kind eq [dict get $trim chosen_kind] ? "chosen" : "ranks lower"}]]
    }
    dict set values TRIM_KINDS [rst_table {Kind {Unit (um or mV)} {LSB spread} {Code shift: common mode / temperature / supply} {Left on a 3 sigma die (mV)} {Decision, ss_cold, extreme codes (ns)} {Own part (fJ)} {Added to the core (fJ)} {Block, ff_hot 0.75 V (fJ)} Verdict} $rows]
    set chosen [dict get $trim chosen_kind]
    dict set values TRIM_KIND $chosen
    set mine [dict get $trim scored $chosen]
    set why {}
    dict for {kind score} [dict get $trim scored] {
        if {$kind eq $chosen} {
            continue
        }
        if {[lindex $score 0]} {
            lappend why "the $kind kind is out: [dict get $kinds $kind reason]"
        } elseif {[lindex $score 1] > $ilmat::trim::shift_band * [lindex $mine 1]} {
            lappend why [format "the %s kind's worst code shift is %.0f %%, beyond the band above %.0f %%, although its score of %.2f is better than %.2f; it leaves %.1f mV on a 3 sigma die" \
                $kind [expr {100 * [lindex $score 1]}] [expr {100 * [lindex $mine 1]}] \
                [dict get $kinds $kind score] [dict get $kinds $chosen score] [dict get $kinds $kind residual_mv]]
        } else {
            lappend why [format "the %s kind scores %.2f against %.2f" $kind [dict get $kinds $kind score] [dict get $kinds $chosen score]]
        }
    }
    set why [join $why "; "]
    set limit [expr {[dict get $kinds $chosen residual_mv] > $ilmat::search::limit_mv
        ? [format "No kind keeps a 3 sigma die within the 2 mV limit at the other ends (the chosen one leaves %.1f mV), so that case stays open. " [dict get $kinds $chosen residual_mv]] : ""}]
    dict set values TRIM_WHY "$limit[string toupper [string index $why 0]][string range $why 1 end]."

    # Window, unit, bits and codes
    set choice [dict get $trim choice]
    set final [dict get $trim trim]
    set bounds [dict get $choice bounds]
    set middle [expr {[dict exists $choice middle] ? [dict get $choice middle] : [dict get $trim model_choice middle]}]
    set text [format "The LSB is largest at ``%s``, and the range binds at ``%s``, where the clamped codes must reach %.1f mV scaled to ``%s``. The search model's window there is %s to %s mV, whose geometric middle is %.3f mV. " \
        [dict get $choice corner] [dict get $choice binding] [dict get $choice reach] [dict get $choice corner] \
        [f %.3f [dict get $bounds floor]] [f %.3f [dict get $bounds ceiling]] $middle]
    if {[dict exists $choice checks]} {
        set tries [lmap check [dict get $choice checks] {
            lassign $check unit count lsb
            format "%s um (%.3f mV)" $unit $lsb
        }]
        append text "The units checked by simulation and the LSB that each gave there were [join $tries {, }]. "
    }
    append text [format "The DAC kept has **%d bits with a unit of %s um** and an LSB of %.3f mV at ``%s``; the search keeps its codes from %d to %d (%d codes). " \
        [dict get $final bits] [dict get $final unit] [dict get $choice lsb] [dict get $choice corner] \
        [dict get $trim clamp low] [dict get $trim clamp high] [dict get $trim codes]]
    set reason [dict get $choice reason]
    append text [expr {$reason eq "" ? "The LSB lies inside the window." : "[string toupper [string index $reason 0]][string range $reason 1 end]. The offset rows and the doubled-LSB fault therefore keep less margin than the plan asks, and both offset rows stay pending until the offset bench measures them."}]
    dict set values TRIM_WINDOW $text

    set check [dict get $trim check]
    set full [expr {(1 << [dict get $final bits]) - 1}]
    set rows {}
    foreach corner $corners {
        set lsb [dict get $check $corner lsb]
        set range [expr {$lsb * ([dict get $trim codes] - 1) / 2.0}]
        lappend rows [list $corner [format %.3f $lsb] \
            [format "%+.1f / %+.1f" [dict get $check $corner low] [dict get $check $corner high]] \
            [format %.1f [dict get $trim sigma $corner]] [format %.2f [expr {$range / [dict get $trim sigma $corner]}]]]
    }
    dict set values TRIM_RANGE [rst_table {Corner {LSB simulated (mV)} {Trip at codes 0 / full (mV)} {Untrimmed sigma (mV)} {Kept range in sigma}} $rows]
    lassign [dict get $check middle] below at above
    dict set values TRIM_CARRY [format %.1f [expr {($at - $below) / [dict get $check tt lsb]}]]
    dict set values TRIM_MIDDLE [join [lmap value [dict get $check middle] {format %+.2f $value}] ", "]

    # Search model and faults
    set rows {}
    dict for {corner item} [dict get $trim model] {
        set faults [dict get $item faults]
        set nominal [dict get $faults nominal]
        set doubled [dict get $faults doubled_lsb]
        set halved [dict get $faults halved_width]
        lappend rows [list $corner [format %.2f [dict get $item lsb]] [format %.2f [dict get $item noise]] \
            [format %.1f [dict get $item sigma]] [dict get $item split split] \
            [format "%.2f / %.2f" [dict get $nominal three_sigma] [dict get $nominal worst]] \
            [format "%.0f %%" [expr {100 * [dict get $nominal pass_fraction]}]] \
            [format "%.2f, %.0f %%" [dict get $doubled three_sigma] [expr {100 * [dict get $doubled caught_fraction]}]] \
            [format "%+.1f, %.2f, %.0f %%" [dict get $item halved_shift] [dict get $halved three_sigma] \
                [expr {100 * [dict get $halved caught_fraction]}]]]
    }
    dict set values TRIM_FAULTS [rst_table {Corner {LSB (mV)} {Noise (mV)} {Sigma (mV)} {Upper bits} {3 sigma / worst, 40 seeds (mV)} {Sets meeting both rows} {Doubled LSB: 3 sigma (mV), sets caught} {Halved width: shift (mV), 3 sigma (mV), sets caught}} $rows]

    # Three codes on the trimmed block
    set rows {}
    set chosen_results [dict get $results chosen]
    foreach vcm {0.65 0.75} {
        set key [list decision ss_cold $vcm]
        set s [expr {[dict exists $chosen_results $key] ? [dict get $chosen_results $key] : {}}]
        set cells [list "decision, ss_cold, $vcm V (ns)"]
        foreach code {low mid high} {
            lappend cells [expr {[dict exists $s time_${code}_ns] ? [format "%.2f (trip %+.1f mV)" [dict get $s time_${code}_ns] [dict get $s trip_${code}_mv]] : "-"}]
        }
        lappend rows $cells
    }
    dict set values TRIM_CODES [rst_table {Figure {Lowest code} {Middle code} {Highest code}} $rows]
    return $values
}
