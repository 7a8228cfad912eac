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

# Whether two front points are the same variant under the same bound
proc ilmat::size::same_point {first second} {
    return [expr {[dict get $first variant] eq [dict get $second variant]
        && [dict get $first bound] eq [dict get $second bound]}]
}

proc ilmat::size::variant_name {variant} {
    dict with variant {}
    set name "$output, [expr {$integration_reset eq "reset" ? "reset" : "equaliser"}]"
    if {$helper ne "none"} {
        append name ", helper"
    }
    return $name
}

proc ilmat::size::f {format value} {
    if {$value eq ""} {
        return "-"
    }
    return [format $format $value]
}

# Front table, written beside the report for the plot
proc ilmat::size::front_table {fronts chosen} {
    set text "# sizing front, written by ilmat size comparator: predicted figures on the schematic with the wiring allowance\n"
    append text [join {output integration_reset helper bound_ns bound_mv meets time_ns energy_fj noise_tt_mv noise_ff_hot_mv offset_mv chosen} \t]\n
    foreach point $fronts {
        set figures [dict get $point figures]
        set mark [same_point $point $chosen]
        dict with point {}
        append text [join [list {*}[dict values $variant] {*}$bound [expr {$excess == 0}] \
            [format %.3f [dict get $figures time_ns]] [format %.1f [dict get $figures energy_fj]] \
            [format %.3f [dict get $figures noise tt sigma_mv]] \
            [format %.3f [dict get $figures noise ff_hot sigma_mv]] \
            [format %.2f [dict get $figures offset sigma_mv]] \
            $mark] \t]\n
    }
    return $text
}

# Energy of one point with one group's length changed, holding the rest
proc ilmat::size::length_trade {context chosen} {
    set rows {}
    set variant [dict get $chosen variant]
    foreach group [groups $variant] {
        set lengths [dict get [choices $group] l]
        if {[llength $lengths] < 2} {
            continue
        }
        lassign [dict get $chosen point $group] w l
        set cells [list $group [format %.2f $w] [format %.2f $l]]
        foreach other $lengths {
            set point [dict replace [dict get $chosen point] $group [list $w $other]]
            set figures [evaluate $context $variant $point]
            if {$figures eq ""} {
                lappend cells "outside the tables"
                continue
            }
            lappend cells [format "%.1f fJ, %.2f ns" [dict get $figures energy_fj] [dict get $figures time_ns]]
        }
        lappend rows $cells
    }
    return $rows
}

proc ilmat::size::report_text {context fronts chosen results points memories rejected options trim} {
    variable targets
    variable allowance
    variable attempts
    variable memory_limit_mv
    set template [ilmat::read_file [ilmat::project_path templates report sizing.rst]]
    set values {}

    # Allowance
    set rows {}
    foreach {net value} $allowance {
        lappend rows [list [expr {$net eq "*" ? "every other net" : $net}] [format %.1f $value]]
    }
    dict set values ALLOWANCE [rst_table {Net {Allowance (fF)}} $rows]
    dict set values TIME_TARGET [dict get $targets time_ns]
    dict set values ENERGY_TARGET [format %.0f [dict get $targets energy_fj]]
    dict set values NOISE_TARGET [dict get $targets noise_mv]
    dict set values DECIDED_V $ilmat::model::decided_v
    dict set values LOSING_SHARE $ilmat::model::losing_share

    # Front by variant
    set rows {}
    foreach point $fronts {
        set figures [dict get $point figures]
        lassign [dict get $point bound] time noise
        set mark [expr {[same_point $point $chosen] ? " (chosen)" : ""}]
        lappend rows [list "[variant_name [dict get $point variant]]$mark" $time $noise \
            [expr {[dict get $point excess] == 0 ? "yes" : "no"}] \
            [format %.2f [dict get $figures time_ns]] [format %.0f [dict get $figures energy_fj]] \
            [format %.2f [dict get $figures noise tt sigma_mv]] [format %.2f [dict get $figures noise ff_hot sigma_mv]]]
    }
    dict set values FRONT [rst_table {Variant {Time bound (ns)} {Noise bound (mV)} Meets {Time (ns)} {Energy (fJ)} {Noise tt (mV)} {Noise ff_hot (mV)}} $rows]

    # Memory of every variant's candidate
    set rows {}
    dict for {name item} $points {
        lassign $item sizing kind point
        if {$kind ni {chosen memory}} {
            continue
        }
        set cells [list [variant_name [dict get $point variant]] [join [dict get $point bound] {, }]]
        foreach corner {ss_cold ff_hot} {
            set key [list memory $corner 0.7]
            lappend cells [expr {[dict exists $results $name $key memory_mv] ? [format %.3f [dict get $results $name $key memory_mv]] : "no figure: [dict get $results $name $key problem]"}]
        }
        lappend cells [expr {$kind eq "chosen" ? "chosen, with its final trim" : ([dict get $point variant] in $rejected ? "rejected" : "kept")}]
        lappend rows $cells
    }
    dict set values MEMORIES [rst_table {Variant {Bound (ns, mV)} {ss_cold (mV)} {ff_hot (mV)} Verdict} $rows]

    # Chosen point
    set figures [dict get $chosen figures]
    dict set values CHOSEN_VARIANT [variant_name [dict get $chosen variant]]
    dict set values CHOSEN_TIME [format %.2f [dict get $figures time_ns]]
    dict set values CHOSEN_ENERGY [format %.0f [dict get $figures energy_fj]]
    dict set values CHOSEN_NOISE [format %.2f [dict get $figures noise tt sigma_mv]]
    dict set values CHOSEN_NOISE_FF [format %.2f [dict get $figures noise ff_hot sigma_mv]]
    dict set values CHOSEN_OFFSET [format %.1f [dict get $figures offset sigma_mv]]
    dict set values CHOSEN_GAIN [format %.1f [dict get $figures offset gain]]
    set rows {}
    set sizing [lindex [dict values [dict filter $points script {name item} {expr {[lindex $item 1] eq "chosen"}}]] 0 0]
    dict for {name size} [dict get $sizing devices] {
        lappend rows [list $name [expr {[string match *pfet* [dict get $size type]] ? "pMOS" : "nMOS"}] \
            [dict get $size w] [dict get $size nf] [dict get $size l]]
    }
    dict set values SIZES [rst_table {Device Type {W (um)} Fingers {L (um)}} $rows]
    set rows {}
    dict for {rule ratio} [dict get $figures rules] {
        lappend rows [list $rule [format %.2f $ratio]]
    }
    dict set values RULES [rst_table {Rule {Ratio to its bound}} $rows]

    # Predicted beside simulated, point by point
    set rows {}
    set energy_rows {}
    dict for {name item} $points {
        lassign $item point_sizing kind point
        if {$kind ni {chosen front attempt}} {
            continue
        }
        set simulated [dict get $results $name]
        if {$kind eq "attempt"} {
            set label [dict get $attempts [string range $name 8 end]]
        } else {
            set label "[variant_name [dict get $point variant]], [join [dict get $point bound] { ns, }] mV"
            if {$kind eq "chosen"} {
                set label "chosen: $label"
            }
        }
        set predicted [predict_sizing $context $point_sizing]
        foreach vcm {0.65 0.75} {
            set p [dict get $predicted decision $vcm]
            set key [list decision ss_cold $vcm]
            set s [expr {[dict exists $simulated $key] ? [dict get $simulated $key] : {}}]
            lappend rows [list $label "decision, ss_cold, $vcm V" \
                [format "%.2f (%.2f, %.2f, %.2f)" [dict get $p time_ns] [dict get $p buffer_ns] [dict get $p core_ns] [dict get $p latch_ns]] \
                [expr {[dict exists $s time_ns] ? [format "%.2f (%.2f, %.2f, %.2f)" [dict get $s time_ns] [dict get $s buffer_ns] [dict get $s core_ns] [dict get $s latch_ns]] : "no figure: [expr {[dict exists $s problem] ? [dict get $s problem] : {no run}}]"}] \
                [expr {[dict exists $s time_ns] ? [format %+.0f%% [expr {100.0 * ([dict get $p time_ns] / [dict get $s time_ns] - 1)}]] : "-"}]]
            set p [dict get $predicted energy $vcm]
            set key [list energy ff_hot $vcm]
            set s [expr {[dict exists $simulated $key] ? [dict get $simulated $key] : {}}]
            lappend rows [list $label "energy, ff_hot, $vcm V" [format "%.0f" [dict get $p total_fj]] \
                [expr {[dict exists $s total_fj] ? [format "%.0f" [dict get $s total_fj]] : "no figure: [expr {[dict exists $s problem] ? [dict get $s problem] : {no run}}]"}] \
                [expr {[dict exists $s total_fj] ? [format %+.0f%% [expr {100.0 * ([dict get $p total_fj] / [dict get $s total_fj] - 1)}]] : "-"}]]
            if {$kind eq "chosen" && [dict exists $s total_fj]} {
                foreach part {clock buffer core latch trim} {
                    set sim_part [dict get $s ${part}_fj]
                    if {$part eq "buffer"} {
                        set sim_part [expr {$sim_part + [dict get $s wiring_fj]}]
                    }
                    lappend energy_rows [list "$part, $vcm V" [format %.1f [dict get $p ${part}_fj]] [format %.1f $sim_part]]
                }
                foreach part {buffer core latch trim} {
                    lappend energy_rows [list "$part leakage, $vcm V" [format %.1f [dict get $p ${part}_leakage_fj]] \
                        [format %.1f [dict get $s ${part}_leakage_fj]]]
                }
            }
        }
    }
    dict set values COMPARISON [rst_table {Point Figure {Predicted (buffer, core, output stage)} Simulated Error} $rows]
    dict set values ENERGY_PARTS [rst_table {Part {Predicted (fJ)} {Simulated (fJ)}} $energy_rows]
    dict set values LENGTHS [rst_table {Group {W (um)} {L (um)} {At L 0.35} {At L 0.5} {At L 0.75}} \
        [length_trade $context $chosen]]

    # Memory of the chosen point
    set name [lindex [dict keys [dict filter $points script {name item} {expr {[lindex $item 1] eq "chosen"}}]] 0]
    set rows {}
    foreach corner {ss_cold ff_hot} {
        set s [dict get $results $name [list memory $corner 0.7]]
        lappend rows [list $corner [f %.4f [dict get $s after_positive_mv]] [f %.4f [dict get $s after_negative_mv]] \
            [f %.4f [dict get $s memory_mv]]]
    }
    dict set values MEMORY [rst_table {Corner {After +20 mV (mV)} {After -20 mV (mV)} {Memory (mV)}} $rows]
    set verdict [format "The trimmed block stays within the limit, at %.3f mV at most." [dict get $trim memory]]
    dict for {variant worst} [dict get $trim rejected_blocks] {
        append verdict [format " The trimmed block of the %s variant, chosen first, moved by %s and was rejected, so the step chose again." \
            [variant_name $variant] [expr {$worst eq "" ? "an amount the bench could not find" : [format "%.3f mV" $worst]}]]
    }
    dict set values MEMORY_VERDICT $verdict
    dict set values MEMORY_LIMIT $memory_limit_mv
    dict set values REJECTED [expr {[llength $rejected] ? [join [lmap variant $rejected {variant_name $variant}] "; "] : "none"}]
    dict set values CHOSEN_BOUND [join [dict get $chosen bound] " ns and "]

    # Least noise met under the time target, and the cheapest point met at the noise target
    set least ""
    set cheapest ""
    foreach point $fronts {
        lassign [dict get $point bound] time noise
        if {[dict get $point excess] > 0} {
            continue
        }
        if {$time == [dict get $targets time_ns] && ($least eq "" || $noise < $least)} {
            set least $noise
        }
        if {$noise == [dict get $targets noise_mv]
                && ($cheapest eq "" || [dict get $point figures energy_fj] < [dict get $cheapest figures energy_fj])} {
            set cheapest $point
        }
    }
    dict set values LEAST_NOISE [expr {$least eq "" ? "none of the noise bounds" : "$least mV"}]
    if {$cheapest eq ""} {
        dict set values CHEAPEST "No point of the front meets the noise target under any time bound."
    } else {
        dict set values CHEAPEST [format "At the noise target the least energy is %.0f fJ, at %.2f ns (%s)." \
            [dict get $cheapest figures energy_fj] [dict get $cheapest figures time_ns] \
            [variant_name [dict get $cheapest variant]]]
    }
    set noise [dict get $chosen figures noise tt]
    dict set values CHARGE [format %.1f [dict get $noise charge_fc]]
    dict set values GAMMA [format %.2f [dict get $noise gamma]]
    dict set values GM_ID [format %.1f [dict get $noise gm_id]]
    set kelvin [expr {[ilmat::model::corner $context tt temp] + 273.15}]
    set needed [expr {4 * $ilmat::model::boltzmann * $kelvin * [dict get $noise gamma] \
        / ([dict get $noise gm_id] * pow([dict get $targets noise_mv] * 1e-3, 2)) * 1e15}]
    dict set values NEEDED_CHARGE [format %.1f $needed]
    set pmos [dict create type sky130_fd_pr__pfet_01v8_lvt w 1 l 0.35 nf 1]
    dict set values PMOS_VTH [format %.2f [ilmat::model::threshold $context ff_hot $pmos]]
    dict set values PMOS_LEAK [format %.2f [expr {[ilmat::model::leakage $context ff_hot $pmos] * 1e6}]]

    # The chosen point without the allowance
    set bare [dict get $results bare]
    set time [expr {[dict exists $bare {decision ss_cold 0.65} time_ns] ? [format "%.2f ns" [dict get $bare {decision ss_cold 0.65} time_ns]] : "no decision time"}]
    set energy [expr {[dict exists $bare {energy ff_hot 0.75} total_fj] ? [format "%.0f fJ" [dict get $bare {energy ff_hot 0.75} total_fj]] : "no energy"}]
    dict set values BARE "$time at ``ss_cold`` and 0.65 V and $energy at ``ff_hot`` and 0.75 V, the same decks as above with the wiring capacitors left out"

    # Facts of the earlier exploration, checked on this run
    set worst {}
    dict for {name item} $points {
        lassign $item sizing kind point
        if {$kind ni {chosen memory}} {
            continue
        }
        set variant [dict get $point variant]
        foreach corner {ss_cold ff_hot} {
            set key [list memory $corner 0.7]
            if {![dict exists $results $name $key memory_mv]} {
                continue
            }
            set value [expr {abs([dict get $results $name $key memory_mv])}]
            set family [dict get $variant output]/[dict get $variant integration_reset]/[dict get $variant helper]/$corner
            dict set worst $family $value
        }
    }
    set pick {{patterns} {
        upvar 1 worst worst
        set best ""
        dict for {family value} $worst {
            foreach pattern $patterns {
                if {[string match $pattern $family] && ($best eq "" || $value > $best)} {
                    set best $value
                }
            }
        }
        return [expr {$best eq "" ? "-" : [format %.2f $best]}]
    }}
    dict set values NIKOLIC_MEMORY [apply $pick nikolic/*]
    dict set values NAND_MEMORY [apply $pick nand/reset/none/*]
    dict set values EQUALISER_MEMORY [apply $pick {nand/equaliser/none/ss_cold pulldown/equaliser/none/ss_cold}]
    dict set values EQUALISER_HELPER_MEMORY [apply $pick {nand/equaliser/feedback/ss_cold pulldown/equaliser/feedback/ss_cold}]
    set bound [list 3.2 0.7]
    set energies {}
    foreach point $fronts {
        if {[dict get $point bound] eq $bound} {
            dict set energies [dict get $point variant] [dict get $point figures]
        }
    }
    set reset [dict get $energies {output pulldown integration_reset reset helper none}]
    set equaliser [dict get $energies {output pulldown integration_reset equaliser helper none}]
    set helped [dict get $energies {output pulldown integration_reset reset helper feedback}]
    dict set values EQUALISER_ENERGY [format %.0f [dict get $equaliser energy_fj]]
    dict set values EQUALISER_NOISE [format %.2f [dict get $equaliser noise ff_hot sigma_mv]]
    dict set values RESET_ENERGY [format %.0f [dict get $reset energy_fj]]
    dict set values RESET_NOISE [format %.2f [dict get $reset noise ff_hot sigma_mv]]
    dict set values HELPER_ENERGY [format %.0f [dict get $helped energy_fj]]
    set narrow [dict create type sky130_fd_pr__nfet_01v8_lvt w 2 l 0.35 nf 1]
    set wide [dict create type sky130_fd_pr__nfet_01v8_lvt w 4 l 0.35 nf 1]
    set vdd [ilmat::model::corner $context ss_cold vdd]
    set gain [expr {[ilmat::model::device_value $context ss_cold $wide id_ua_per_um 0.65 [expr {$vdd / 2}]] \
        / [ilmat::model::device_value $context ss_cold $narrow id_ua_per_um 0.65 [expr {$vdd / 2}]] - 1}]
    dict set values FINGER_GAIN [format %.0f [expr {100 * $gain}]]

    set values [dict merge $values [trim_values $trim $results]]
    if {[catch {ilmat::benches::fill $template $values} text]} {
        ilmat::fail [ilmat::project_path templates report sizing.rst] $text
    }
    return $text
}

# Report values of the trim stage
proc ilmat::size::trim_values {trim results} {
    variable trim_conditions
    variable bits
    set values {}
    set kinds [dict get $trim kinds]
    set corners $ilmat::trim::corners
    dict set values REFERENCE_W [ilmat::um $ilmat::trim::reference_w]
    dict set values REFERENCE_STRING [format %.1f [expr {$ilmat::size::reference_string_ua * 1e-6 * 1.26 * 10e-9 * 1e15}]]
    dict set values TRIM_SEARCH_BITS $bits
    dict set values RANGE_SIGMAS $ilmat::trim::range_sigmas
    dict set values WIDTH_SHARE $ilmat::trim::width_share
    dict set values SHIFT_BAND $ilmat::trim::shift_band
    dict set values SEARCH_TRIM_KIND $ilmat::size::trim_kind
    dict set values TRIM_BUDGET $ilmat::trim::budget

    # LSB of each kind, predicted and simulated
    set rows {}
    dict for {kind item} $kinds {
        if {![dict exists $item lsb]} {
            lappend rows [list $kind - - - - "out: [dict get $item reason]"]
            continue
        }
        # The model's LSB per unit at its first unit, times the unit simulated
        set scale [expr {[dict exists $item unit] ? [dict get $item unit] / [dict get $item first_unit] : 1.0}]
        foreach corner $corners {
            set cells [list $kind $corner]
            foreach vcm {0.65 0.7 0.75} {
                set predicted [expr {[dict get $item lsb $corner $vcm] * $scale}]
                set key [list $corner $vcm]
                set simulated [expr {[dict exists $item simulated $key] && [dict get $item simulated $key] ne ""
                    ? [format %.3f [dict get $item simulated $key]] : "-"}]
                lappend cells "[format %.3f $predicted] / $simulated"
            }
            set other [dict get {tt {tt@-40 tt@125} ss_cold {ss_cold@125} ff_hot {ff_hot@-40}} $corner]
            lappend cells [join [lmap where $other {
                set key [list $where 0.7]
                expr {[dict exists $item simulated $key] && [dict get $item simulated $key] ne ""
                    ? "[lindex [split $where @] 1] C: [format %.3f [dict get $item simulated $key]]" : "-"}
            }] ", "]
            lappend rows $cells
        }
    }
    dict set values TRIM_LSB "LSB in mV at $bits bits, predicted (the model's LSB per unit at its first unit, times the resized unit) over simulated at the resized unit:\n\n[rst_table {Kind Corner {0.65 V} {0.70 V} {0.75 V} {Other temperature, 0.70 V}} $rows]"

    # Kinds side by side
    set rows {}
    dict for {kind item} $kinds {
        if {[dict get $item fails]} {
            lappend rows [list $kind [expr {[dict exists $item unit] ? [dict get $item unit] : "-"}] - - - - - - \
                "out: [dict get $item reason]"]
            continue
        }
        set shift [dict get $item shift]
        lappend rows [list $kind [dict get $item unit] [format %.2f [dict get $item spread]] \
            [format "%.0f %%" [expr {100 * [dict get $shift common]}]] \
            [format "%.0f %%" [expr {100 * [dict get $shift temperature]}]] \
            [format %.1f [dict get $item residual_mv]] \
            [format %.2f [dict get $item time_ns]] [format %.0f [dict get $item energy_fj]] \
            [expr {$kind eq [dict get $trim chosen_kind] ? "chosen" : "ranks lower"}]]
    }
    dict set values TRIM_KINDS [rst_table {Kind {Unit (um or mV)} {LSB spread} {Code shift, common mode} {Code shift, temperature} {Left on a 3 sigma die (mV)} {Decision, ss_cold, extreme codes (ns)} {Energy, ff_hot 0.75 V, highest code (fJ)} Verdict} $rows]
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
            lappend why [format "the %s kind's worst code shift is %.0f %%, beyond the band above %.0f %%; it leaves %.1f mV on a 3 sigma die" \
                $kind [expr {100 * [lindex $score 1]}] [expr {100 * [lindex $mine 1]}] [dict get $kinds $kind residual_mv]]
        } else {
            lappend why [format "the %s kind takes %.2f ns at the extreme codes against %.2f ns, with a worst code shift of %.0f %% against %.0f %%" \
                $kind [lindex $score 2] [lindex $mine 2] [expr {100 * [lindex $score 1]}] [expr {100 * [lindex $mine 1]}]]
        }
    }
    set why [join $why "; "]
    set limit [expr {[dict get $kinds $chosen residual_mv] > $ilmat::search::limit_mv
        ? [format "No kind keeps a 3 sigma die within the 2 mV limit at the other ends (the chosen one leaves %.1f mV), so the case stays open. " [dict get $kinds $chosen residual_mv]] : ""}]
    dict set values TRIM_WHY "$limit[string toupper [string index $why 0]][string range $why 1 end]."

    # Bits against the search model's bounds
    set choice [dict get $trim choice]
    set rows {}
    foreach item [dict get $choice tried] {
        set bounds [dict get $item bounds]
        lappend rows [list [dict get $item bits] [dict get $item unit] \
            [format "%.3f (%s)" [dict get $item lsb] [dict get $item corner]] \
            [format %.3f [dict get $bounds floor]] [format %.3f [dict get $bounds ceiling]] \
            [expr {[dict get $item reason] eq "" ? "inside" : [dict get $item reason]}]]
    }
    dict set values TRIM_BITS [rst_table {Bits {Unit (um)} {Largest LSB (mV)} {Floor (mV)} {Ceiling (mV)} Verdict} $rows]
    set inside [expr {[dict get $choice reason] eq ""}]
    dict set values TRIM_BITS_VERDICT [expr {$inside
        ? "The chosen number of bits puts the largest LSB between the bounds."
        : "No number of bits puts the largest LSB between the bounds, so the step takes the one whose LSB lies nearest them in ratio. The offset rows and the doubled-LSB fault therefore keep less margin than the plan asks, and both offset rows stay pending until the offset bench measures them."}]

    # Final DAC
    set final [dict get $trim trim]
    set n [dict get $final bits]
    dict set values TRIM_N $n
    dict set values TRIM_UNIT [dict get $final unit]
    set single 0
    set paired 0
    for {set bit 0} {$bit < $n} {incr bit} {
        if {[dict get $final unit] * (1 << $bit) >= 0.42 - 1e-9} {
            incr single
        } else {
            incr paired
        }
    }
    dict set values TRIM_DEVICES "$paired bits drawn as differences of two devices a side, $single as one device a side"
    set check [dict get $trim check]
    set rows {}
    foreach corner $corners {
        set lsb [dict get $check $corner lsb]
        set range [expr {$lsb * ((1 << $n) - 1) / 2.0}]
        lappend rows [list $corner [format %.3f $lsb] [format %.3f [expr {[dict get $final unit] * [dict get $trim per_unit $corner]}]] \
            [format "%+.1f / %+.1f" [dict get $check $corner low] [dict get $check $corner high]] \
            [format %.1f [dict get $trim sigma $corner]] [format %.2f [expr {$range / [dict get $trim sigma $corner]}]]]
    }
    set first [dict get $trim first_ratio]
    set last [dict get $trim ratio]
    dict set values TRIM_RANGE_NOTE [expr {abs($first - $last) < 1e-9
        ? [format "Its simulated range is %.2f sigma of the untrimmed offset at the corner where that is least, against the %s that the rule sets." $last $ilmat::trim::range_sigmas]
        : [format "The unit from the scaled model gave a simulated range of %.2f sigma of the untrimmed offset at the corner where that is least, so the step scaled the unit once, to %.2f sigma against the %s that the rule sets." $first $last $ilmat::trim::range_sigmas]}]
    dict set values TRIM_RANGE [rst_table {Corner {LSB simulated (mV)} {LSB predicted, scaled (mV)} {Trip at lowest / highest code (mV)} {Untrimmed sigma (mV)} {Range in sigma}} $rows]
    dict set values TRIM_LSB_ENDS [format %.3f [dict get $check tt lsb]]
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
