# Sizing step: trim kind, trim DAC and the search model

namespace eval ilmat::size {
    # Bits that the step tries against the search model's LSB bounds
    variable trim_bits {5 6 7}
    # Conditions of the trim comparison: every corner at both ends of the
    # common mode and at the middle, and the other temperature ends at 0.70 V
    variable trim_conditions {
        {tt 0.65} {tt 0.7} {tt 0.75}
        {ss_cold 0.65} {ss_cold 0.7} {ss_cold 0.75}
        {ff_hot 0.65} {ff_hot 0.7} {ff_hot 0.75}
        {tt@-40 0.7} {tt@125 0.7} {ss_cold@125 0.7} {ff_hot@-40 0.7}
    }
    # Temperature end against which each condition's code shift is taken
    variable temperature_pairs {
        tt@-40 tt tt@125 tt ss_cold@125 ss_cold ff_hot@-40 ff_hot
    }
    # Share by which the simulated range may miss its sigmas before the
    # step scales the unit once
    variable range_tolerance 0.05
    # Static current of the resistor string that would make the reference
    # kind's trim voltage, an estimate, not a simulated figure
    variable reference_string_ua 1.0
}

# Sizing of a point with a model-sized trim of one kind, by default the search's
proc ilmat::size::trimmed {context sizing {kind ""}} {
    variable allowance
    variable bits
    variable trim_kind
    if {$kind eq ""} {
        set kind $trim_kind
    }
    set core [ilmat::trim::with_trim $sizing {}]
    return [ilmat::trim::with_trim $core [ilmat::trim::design $context $core $allowance $kind $bits]]
}

# Schematic text of a sizing with its trim held at one code. A code of
# "high" raises the trip point and "low" lowers it. The capacitance and
# width kinds are the block's own DAC with its trim ports tied. The
# reference kind is drawn at its ends only, its trim voltage an ideal
# source, for this comparison alone.
proc ilmat::size::kind_text {sizing kind code unit bits allowance} {
    set full [expr {(1 << $bits) - 1}]
    set sign [expr {$code eq "high" ? 1 : ($code eq "low" ? -1 : 0)}]
    switch -- $kind {
        capacitance - width {
            set trimmed [ilmat::trim::with_trim $sizing [dict create kind $kind bits $bits unit $unit l 0.35]]
            set text [ilmat::netlist::text comparator $trimmed $allowance]
            set value [expr {$code eq "high" ? $full : ($code eq "low" ? 0 : $code)}]
            set ties ""
            set names {}
            for {set bit 0} {$bit < $bits} {incr bit} {
                lappend names trim$bit
                append ties "Vtie$bit trim$bit [expr {($value >> $bit) & 1 ? "vdd" : "vss"}] 0\n"
            }
            set top ".subckt comparator vdd vss clk inp inn outp outn pd"
            if {[string first "$top [join $names]\n" $text] < 0} {
                error "the netlist's top cell does not end in the ports [join $names]"
            }
            return [string map [list "$top [join $names]\n" "$top\n$ties"] $text]
        }
        reference {
            set text [ilmat::netlist::text comparator [ilmat::trim::with_trim $sizing {}] $allowance]
            set half_v [expr {$sign * $full * $unit / 2.0 / 2.0 * 1e-3}]
            set share $ilmat::trim::reference_share
            set w [ilmat::um $ilmat::trim::reference_w]
            set lines "Xta_p di_p ref_p tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=$w nf=1\n"
            append lines "Xta_n di_n ref_n tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=$w nf=1\n"
            append lines "Vref_p ref_p vss {vdd * $share - [format %.6g $half_v]}\n"
            append lines "Vref_n ref_n vss {vdd * $share + [format %.6g $half_v]}\n"
        }
        default {
            error "trim kind '$kind' is not one of capacitance, width, reference"
        }
    }
    return [string map [list ".ends comparator_strongarm" "$lines.ends comparator_strongarm"] $text]
}

# Runs of a netlist text under the decision or energy bench, with no trim
# ports, in one folder
proc ilmat::size::text_runs {name text requests options} {
    variable kit
    dict with options {}
    set work [file normalize [file join ${-work} trim $name]]
    file mkdir $work
    set netlist [file join $work comparator.spice]
    ilmat::write_file $netlist $text
    set split [file join $work comparator_parts.spice]
    ilmat::write_file $split [ilmat::parts::split_supply $text]
    set corners {}
    foreach corner [ilmat::kit::corners ${-limits}] {
        dict set corners [dict get $corner name] $corner
    }
    set runs {}
    foreach request $requests {
        lassign $request bench where vcm
        set corner [ilmat::simulate::corner_at $corners $where ${-limits}]
        set deck [ilmat::simulate::deck $kit $corner $vcm $bench \
            [expr {$bench eq "energy" ? $split : $netlist}]]
        lappend runs [dict create id trim/$name/${bench}_${where}_$vcm dir [file join $work ${bench}_${where}_$vcm] \
            deck $deck request $request]
    }
    return $runs
}

# Trip points of a batch of runs, {name {request figures}}
proc ilmat::size::run_batch {planned options} {
    dict with options {}
    set runs {}
    dict for {name these} $planned {
        lappend runs {*}$these
    }
    set logs [ilmat::characterise::execute $runs ${-jobs} size 0]
    set results {}
    dict for {name these} $planned {
        dict set results $name [ilmat::simulate::collect $these $logs]
    }
    return $results
}

# Simulated LSB of one kind under one condition from its two ends, or ""
proc ilmat::size::simulated_lsb {results kind condition bits} {
    set key [concat decision $condition]
    set edge [expr {0.99 * [dict get $ilmat::benches::settings SEARCH_RANGE] * 1e3}]
    set trips {}
    foreach code {low high} {
        set found [dict get $results ${kind}_$code]
        if {![dict exists $found $key trip_mid_mv] || abs([dict get $found $key trip_mid_mv]) > $edge} {
            return ""
        }
        lappend trips [dict get $found $key trip_mid_mv]
    }
    lassign $trips low high
    return [expr {($high - $low) / ((1 << $bits) - 1)}]
}

# Code shift of a kind: how much the effect of one code moves from the
# search's condition, across the common mode and to the other temperature end
proc ilmat::size::code_shift {lsb} {
    variable temperature_pairs
    set common 0.0
    set temperature 0.0
    foreach corner {tt ss_cold ff_hot} {
        set middle [dict get $lsb [list $corner 0.7]]
        foreach vcm {0.65 0.75} {
            set common [expr {max($common, abs([dict get $lsb [list $corner $vcm]] / $middle - 1))}]
        }
    }
    dict for {other base} $temperature_pairs {
        set ratio [expr {[dict get $lsb [list $other 0.7]] / [dict get $lsb [list $base 0.7]]}]
        set temperature [expr {max($temperature, abs($ratio - 1))}]
    }
    return [dict create common $common temperature $temperature]
}

# Bits whose largest LSB lies inside the search model's bounds, or the
# nearest in ratio; LSB of one unit at each corner, sigma and noise by
# corner, and the unit of each number of bits
proc ilmat::size::trim_bits {per_unit sigma noise unit_of} {
    set best ""
    dict for {bits unit} $unit_of {
        set largest ""
        dict for {corner value} $per_unit {
            if {$largest eq "" || $value > [dict get $per_unit $largest]} {
                set largest $corner
            }
        }
        set lsb [expr {$unit * [dict get $per_unit $largest]}]
        set bounds [ilmat::search::bounds $bits [dict get $noise $largest] $ilmat::trim::budget \
            [dict get $sigma $largest]]
        set floor [dict get $bounds floor]
        set ceiling [dict get $bounds ceiling]
        set miss [expr {$lsb < $floor ? log($floor / $lsb) : ($lsb > $ceiling ? log($lsb / max($ceiling, 1e-9)) : 0.0)}]
        set item [dict create bits $bits unit $unit lsb $lsb corner $largest bounds $bounds miss $miss \
            reason [ilmat::search::check_lsb $lsb $floor $ceiling]]
        if {$best eq "" || $miss < [dict get $best miss] - 1e-9} {
            set best $item
        }
        lappend tried $item
    }
    dict set best tried $tried
    return $best
}

# Model figures of the three kinds for one core at BITS: unit, binding
# corner and predicted LSB at every corner and common mode
proc ilmat::size::kind_predictions {context core bits} {
    variable allowance
    set kinds {}
    foreach kind $ilmat::trim::kinds {
        set found [kind_sizing $context $core $kind $bits {}]
        if {[dict exists $found reason]} {
            dict set kinds $kind [dict create reason [dict get $found reason]]
            continue
        }
        set sizing [dict get $found sizing]
        set unit [dict create unit [dict get $found unit] \
            binding [dict get [ilmat::trim::unit $context $sizing $allowance $kind $bits] binding]]
        dict set unit lsb [ilmat::trim::predicted_lsb $context $sizing $allowance $kind [dict get $unit unit]]
        dict set kinds $kind $unit
    }
    return $kinds
}

# Sizing of one kind from the model scaled by FACTORS, or the reason it
# cannot be sized: a capacitance trim whose own load outgrows its range
# leaves the integration table
proc ilmat::size::kind_sizing {context core kind bits factors} {
    variable allowance
    if {$kind eq "reference"} {
        set unit [dict get [ilmat::trim::unit $context $core $allowance $kind $bits $factors] unit]
        return [dict create sizing $core unit $unit]
    }
    if {[catch {ilmat::trim::design $context $core $allowance $kind $bits $factors 4} trim]} {
        if {[regexp {(\w+) ([0-9.]+) is outside the table's [0-9.]+ to ([0-9.]+)} $trim -> key value high]} {
            return [dict create reason [format "its own load takes the integration nodes beyond the integration table (%s %.1f, the table ends at %s)" $key $value $high]]
        }
        error $trim
    }
    set sizing [ilmat::trim::with_trim $core $trim]
    return [dict create sizing $sizing unit [dict get $trim unit]]
}

# Trim stage: compare the kinds on the schematic, each sized from the model
# corrected by simulation, and choose the bits of the chosen kind from the
# search model. Returns the trimmed sizing and the figures for the report.
proc ilmat::size::trim_stage {context core options} {
    variable allowance
    variable bits
    variable trim_kind
    variable trim_conditions
    variable reference_string_ua
    set core [ilmat::trim::with_trim $core {}]
    set corners $ilmat::trim::corners
    puts "size: comparing the trim kinds on the schematic"

    # Calibrate: each kind at its model unit, at both ends at 0.70 V, and
    # the trip shift of a halved input device
    set kinds [kind_predictions $context $core $bits]
    set middle {}
    foreach corner $corners {
        lappend middle [list decision $corner 0.7]
    }
    set planned {}
    dict for {kind item} $kinds {
        if {[dict exists $item reason]} {
            continue
        }
        foreach code {low high} {
            set text [kind_text $core $kind $code [dict get $item unit] $bits $allowance]
            dict set planned ${kind}_$code [text_runs first/${kind}_$code $text $middle $options]
        }
    }
    set unit [dict get $kinds $trim_kind unit]
    set code [expr {1 << ($bits - 1)}]
    set halved $core
    dict set halved devices in_p w [expr {[dict get $core devices in_p w] / 2.0}]
    dict set halved devices in_p nf [fingers [dict get $halved devices in_p w]]
    dict set planned halved_nominal [text_runs halved_nominal \
        [kind_text $core $trim_kind $code $unit $bits $allowance] $middle $options]
    dict set planned halved_fault [text_runs halved_fault \
        [kind_text $halved $trim_kind $code $unit $bits $allowance] $middle $options]
    set first [run_batch $planned $options]

    # Size each kind again with its model scaled to the simulated LSB
    set sized {}
    dict for {kind item} $kinds {
        if {[dict exists $item reason]} {
            dict set sized $kind $item
            continue
        }
        set factors {}
        foreach corner $corners {
            set value [simulated_lsb $first $kind [list $corner 0.7] $bits]
            if {$value eq "" || $value <= 0} {
                set factors ""
                break
            }
            dict set factors $corner [expr {$value / [dict get $item unit] \
                / ([dict get $item lsb $corner 0.7] / [dict get $item unit])}]
        }
        dict set item first_unit [dict get $item unit]
        if {$factors eq ""} {
            dict set item reason "no trip point at both ends at 0.70 V with the model's unit"
        } else {
            dict set item factors $factors
            set found [kind_sizing $context $core $kind $bits $factors]
            if {[dict exists $found reason]} {
                dict set item reason [dict get $found reason]
            } else {
                dict set item unit [dict get $found unit]
                dict set item sizing [dict get $found sizing]
            }
        }
        dict set sized $kind $item
    }

    # Compare the sized kinds under every condition, with the energy at the
    # highest code
    set requests {}
    foreach condition $trim_conditions {
        lappend requests [concat decision $condition]
    }
    set planned {}
    dict for {kind item} $sized {
        if {[dict exists $item reason]} {
            continue
        }
        foreach code {low high} {
            set text [kind_text $core $kind $code [dict get $item unit] $bits $allowance]
            set these $requests
            if {$code eq "high"} {
                lappend these {energy ff_hot 0.75}
            }
            dict set planned ${kind}_$code [text_runs ${kind}_$code $text $these $options]
        }
    }
    set results [run_batch $planned $options]

    # Score each kind for ilmat::trim::choose, and give the offset that its
    # code shift leaves on a die at 3 sigma of the largest untrimmed offset
    set sigma_most 0.0
    foreach corner $corners {
        set sigma_most [expr {max($sigma_most, [ilmat::trim::sigma $context $corner $core $allowance])}]
    }
    set scored {}
    set table {}
    dict for {kind item} $sized {
        set lsb {}
        set fails [dict exists $item reason]
        set time ""
        set energy ""
        if {!$fails} {
            foreach condition $trim_conditions {
                set value [simulated_lsb $results $kind $condition $bits]
                if {$value eq "" || $value <= 0} {
                    set fails 1
                    set value ""
                }
                dict set lsb $condition $value
            }
            set time 0.0
            foreach code {low high} {
                set found [dict get $results ${kind}_$code]
                foreach vcm {0.65 0.75} {
                    if {[dict exists $found [list decision ss_cold $vcm] time_ns]} {
                        set time [expr {max($time, [dict get $found [list decision ss_cold $vcm] time_ns])}]
                    } else {
                        set fails 1
                    }
                }
            }
            if {[dict exists $results ${kind}_high [list energy ff_hot 0.75] total_fj]} {
                set energy [dict get $results ${kind}_high [list energy ff_hot 0.75] total_fj]
            }
            if {$kind eq "reference" && $energy ne ""} {
                set string [expr {$reference_string_ua * 1e-6 * 1.26 * 10e-9 * 1e15}]
                dict set item string_fj $string
                set energy [expr {$energy + $string}]
            }
        }
        if {$fails} {
            set spread Inf
            set shift [dict create common Inf temperature Inf]
            if {![dict exists $item reason]} {
                dict set item reason "no trip point at some condition, or one outside the searched range"
            }
        } else {
            set values [lmap corner $corners {dict get $lsb [list $corner 0.7]}]
            set spread [expr {[tcl::mathfunc::max {*}$values] / [tcl::mathfunc::min {*}$values]}]
            set shift [code_shift $lsb]
        }
        set worst [expr {max([dict get $shift common], [dict get $shift temperature])}]
        set residual [expr {$fails ? Inf : 3 * $sigma_most * $worst}]
        dict set item residual_mv $residual
        dict set scored $kind [list $fails $worst [expr {$time eq "" ? Inf : $time}] $spread]
        if {$fails} {
            puts "size: $kind trim fails: [dict get $item reason]"
        } else {
            puts [format "size: %s trim: spread %.2f, code shift %.0f %% across the common mode and %.0f %% to the other temperature end, %.2f ns" \
                $kind $spread [expr {100 * [dict get $shift common]}] [expr {100 * [dict get $shift temperature]}] $time]
        }
        dict set table $kind [dict merge [dict remove $item sizing] [dict create simulated $lsb spread $spread \
            shift $shift time_ns $time energy_fj $energy fails $fails]]
    }
    set kind [ilmat::trim::choose $scored]
    if {[lindex [dict get $scored $kind] 0]} {
        error "no trim kind could be sized and simulated"
    }
    if {$kind ni {capacitance width}} {
        error "the trim comparison chose the $kind kind, which Ilmat cannot draw yet"
    }
    puts "size: chose the $kind trim"
    set factors [dict get $sized $kind factors]

    # Untrimmed offset, noise and LSB of a unit with that trim
    set loaded [dict get $sized $kind sizing]
    set sigma {}
    set noise {}
    set per_unit {}
    foreach corner $corners {
        dict set sigma $corner [ilmat::trim::sigma $context $corner $loaded $allowance]
        dict set noise $corner [dict get [ilmat::model::noise $context $corner $loaded $allowance 0.7] sigma_mv]
        dict set per_unit $corner [expr {[ilmat::trim::lsb_per_unit $context $corner $loaded $allowance 0.7 $kind] \
            * [dict get $factors $corner]}]
    }

    # Choose the bits from the search model
    set units {}
    foreach count $ilmat::size::trim_bits {
        set found [kind_sizing $context $core $kind $count $factors]
        if {[dict exists $found unit]} {
            dict set units $count [dict get $found unit]
        }
    }
    if {![dict size $units]} {
        error "the $kind trim could not be sized at any of [join $ilmat::size::trim_bits {, }] bits"
    }
    set choice [trim_bits $per_unit $sigma $noise $units]
    set final [dict create kind $kind bits [dict get $choice bits] unit [dict get $choice unit] l 0.35]
    set sizing [ilmat::trim::with_trim $core $final]
    puts "size: [dict get $final bits] bits, unit [dict get $final unit] um"

    # Keep the trip shift of a halved input device at each corner
    set shifts {}
    foreach corner $corners {
        set key [list decision $corner 0.7]
        if {![dict exists $first halved_fault $key trip_mid_mv] || ![dict exists $first halved_nominal $key trip_mid_mv]} {
            error "the halved input width run at $corner printed no trip point"
        }
        dict set shifts $corner [expr {[dict get $first halved_fault $key trip_mid_mv] \
            - [dict get $first halved_nominal $key trip_mid_mv]}]
    }
    return [dict create sizing $sizing trim $final kinds $table chosen_kind $kind scored $scored \
        factors $factors choice $choice sigma $sigma noise $noise per_unit $per_unit shifts $shifts]
}

# Check the trimmed sizing's DAC by simulation and hold its range to the
# set number of sigmas where it is smallest: a unit whose simulated range
# there misses by more than the tolerance is scaled once and checked again.
# Returns the trim stage's dict with the final sizing and its check.
proc ilmat::size::hold_range {trim options} {
    variable range_tolerance
    set sizing [dict get $trim sizing]
    set check [trim_check $sizing $options]
    set ratio [range_ratio $check $trim]
    dict set trim first_ratio $ratio
    if {abs($ratio / $ilmat::trim::range_sigmas - 1) > $range_tolerance} {
        set final [dict get $trim trim]
        set unit [expr {max(0.01, round([dict get $final unit] * $ilmat::trim::range_sigmas / $ratio * 100) / 100.0)}]
        puts "size: range of [format %.2f $ratio] sigma; unit [dict get $final unit] um scaled to $unit um"
        dict set final unit $unit
        set sizing [ilmat::trim::with_trim [ilmat::trim::with_trim $sizing {}] $final]
        dict set trim trim $final
        dict set trim sizing $sizing
        set check [trim_check $sizing $options]
        set ratio [range_ratio $check $trim]
    }
    dict set trim ratio $ratio
    dict set trim check $check
    return $trim
}

# Simulated range over the untrimmed sigma at the corner where it is smallest
proc ilmat::size::range_ratio {check trim} {
    set bits [dict get $trim trim bits]
    set least Inf
    foreach corner $ilmat::trim::corners {
        set range [expr {[dict get $check $corner lsb] * ((1 << $bits) - 1) / 2.0}]
        set least [expr {min($least, $range / [dict get $trim sigma $corner])}]
    }
    return $least
}

# Predict the search's split and both faults at each corner from the
# simulated LSB of the final DAC
proc ilmat::size::predict_faults {context trim} {
    set final [dict get $trim trim]
    set core [ilmat::trim::with_trim [dict get $trim sizing] {}]
    set pair [ilmat::model::size $core in_p]
    set fits [ilmat::model::table $context pelgrom_fit_nfet tt]
    set fit [lindex [dict get $fits rows] 0 [lsearch [dict get $fits columns] avt_fit_mv_um]]
    # Halving one device of the pair adds half of the pair's own variance
    set extra [expr {sqrt(0.5 * $fit * $fit / ([dict get $pair w] * [dict get $pair l]))}]
    set model {}
    foreach corner $ilmat::trim::corners {
        set lsb [dict get $trim check $corner lsb]
        set noise [dict get $trim noise $corner]
        set sigma [dict get $trim sigma $corner]
        set shift [dict get $trim shifts $corner]
        set split [ilmat::search::best_split $lsb [dict get $final bits] $noise $ilmat::trim::budget $sigma]
        set faults [ilmat::search::faults $lsb [dict get $final bits] $noise \
            [dict get $split split] $ilmat::trim::budget $sigma $shift $extra]
        dict set model $corner [dict create lsb $lsb noise $noise sigma $sigma \
            split $split faults $faults halved_shift $shift halved_extra $extra]
    }
    return $model
}

# Simulated LSB of the final DAC at each corner from its two ends, and at
# tt from the codes on either side of the middle
proc ilmat::size::trim_check {sizing options} {
    variable allowance
    set trim [dict get $sizing trim]
    set kind [dict get $trim kind]
    set unit [dict get $trim unit]
    set bits [dict get $trim bits]
    set core [ilmat::trim::with_trim $sizing {}]
    set middle [expr {1 << ($bits - 1)}]
    set planned {}
    foreach code [list low high [expr {$middle - 1}] $middle [expr {$middle + 1}]] {
        if {$code in {low high}} {
            set requests [lmap corner $ilmat::trim::corners {list decision $corner 0.7}]
        } else {
            set requests {{decision tt 0.7}}
        }
        dict set planned $code [text_runs check/$code [kind_text $core $kind $code $unit $bits $allowance] \
            $requests $options]
    }
    set results [run_batch $planned $options]
    set check {}
    foreach corner $ilmat::trim::corners {
        set key [list decision $corner 0.7]
        foreach code {low high} {
            if {![dict exists $results $code $key trip_mid_mv]} {
                error "the trim check at $corner, code $code, printed no trip point"
            }
            dict set check $corner $code [dict get $results $code $key trip_mid_mv]
        }
        dict set check $corner lsb [expr {([dict get $check $corner high] - [dict get $check $corner low]) \
            / ((1 << $bits) - 1)}]
        if {[dict get $check $corner lsb] <= 0} {
            error "the trim moves the trip point the wrong way at $corner: [dict get $check $corner low] mV at the lowest code, [dict get $check $corner high] mV at the highest"
        }
    }
    set trips {}
    foreach code [list [expr {$middle - 1}] $middle [expr {$middle + 1}]] {
        if {![dict exists $results $code {decision tt 0.7} trip_mid_mv]} {
            error "the trim check at tt, code $code, printed no trip point"
        }
        lappend trips [dict get $results $code {decision tt 0.7} trip_mid_mv]
    }
    dict set check middle $trips
    return $check
}
