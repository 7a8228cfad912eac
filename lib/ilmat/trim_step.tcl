# Sizing step: trim kind, trim DAC and the search model

namespace eval ilmat::size {
    # Conditions of the trim comparison at 0.70 V unless named: each
    # corner's own, both ends of the common mode at ss_cold, and the other
    # temperature end and the other supply end of ss_cold and ff_hot. The
    # ends at tt lie between those of ss_cold and ff_hot, and the common
    # mode moves the LSB most at ss_cold, where the pair runs below
    # threshold (7 % against 2 % for the width kind and 122 % against 41 %
    # for the reference kind on the first sized block), so those decide
    # nothing and are not run.
    variable trim_conditions {
        {tt 0.7}
        {ss_cold 0.65} {ss_cold 0.7} {ss_cold 0.75}
        {ff_hot 0.7}
        {ss_cold@125 0.7} {ff_hot@-40 0.7}
        {ss_cold^1.26 0.7} {ff_hot^1.14 0.7}
    }
    # The reference kind's trim voltage follows the supply, so its LSB is
    # simulated at both ends of the supply at tt as well
    variable reference_conditions {{tt^1.14 0.7} {tt^1.26 0.7}}
    # Condition against which each other end's code shift is taken
    variable temperature_pairs {ss_cold@125 ss_cold ff_hot@-40 ff_hot}
    variable supply_pairs {ss_cold^1.26 ss_cold ff_hot^1.14 ff_hot tt^1.26 tt^1.14}
    # Static current of the resistor string that would make the reference
    # kind's trim voltage, an estimate, not a simulated figure
    variable reference_string_ua 1.0
    variable period_s 10e-9
    # Bounds of the search model already found, by their arguments
    variable bounds_cache {}
    # Simulated checks of the DAC that may look for a unit inside the window
    variable unit_checks 4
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
# search's condition, across the common mode and to the other temperature
# and supply ends, over the conditions that were run
proc ilmat::size::code_shift {lsb} {
    variable temperature_pairs
    variable supply_pairs
    set common 0.0
    foreach corner {tt ss_cold ff_hot} {
        if {![dict exists $lsb [list $corner 0.7]]} {
            continue
        }
        set middle [dict get $lsb [list $corner 0.7]]
        foreach vcm {0.65 0.75} {
            if {[dict exists $lsb [list $corner $vcm]]} {
                set common [expr {max($common, abs([dict get $lsb [list $corner $vcm]] / $middle - 1))}]
            }
        }
    }
    set shift [dict create common $common]
    foreach {name pairs} [list temperature $temperature_pairs supply $supply_pairs] {
        set worst 0.0
        dict for {other base} $pairs {
            if {[dict exists $lsb [list $other 0.7]] && [dict exists $lsb [list $base 0.7]]} {
                set ratio [expr {[dict get $lsb [list $other 0.7]] / [dict get $lsb [list $base 0.7]]}]
                set worst [expr {max($worst, abs($ratio - 1))}]
            }
        }
        dict set shift $name $worst
    }
    return $shift
}

# Window of the LSB at the corner where a unit's LSB is largest. The clamp
# must give every corner its range there, so it must reach the largest of
# the ranges, each scaled by the ratio of the LSBs.
proc ilmat::size::trim_window {per_unit sigma noise} {
    variable bounds_cache
    set largest ""
    dict for {corner value} $per_unit {
        if {$value <= 0} {
            error "the LSB of a unit at $corner is $value mV, not above 0"
        }
        if {$largest eq "" || $value > [dict get $per_unit $largest]} {
            set largest $corner
        }
    }
    set top [dict get $per_unit $largest]
    set reach 0.0
    dict for {corner value} $per_unit {
        set needed [expr {$ilmat::trim::range_sigmas * [dict get $sigma $corner] * $top / $value}]
        if {$needed > $reach} {
            set reach $needed
            set binding $corner
        }
    }
    set key [list [dict get $noise $largest] $ilmat::trim::budget [dict get $sigma $largest] $reach]
    if {![dict exists $bounds_cache $key]} {
        dict set bounds_cache $key [ilmat::search::bounds {*}$key]
    }
    return [dict create corner $largest binding $binding reach $reach bounds [dict get $bounds_cache $key]]
}

# Unit on GRID for a window: the grid point whose LSB lies nearest the
# window's geometric middle in ratio, which is inside the window wherever
# a grid point is. A window with one bound only aims at that bound.
proc ilmat::size::trim_unit {window per_unit grid} {
    set floor [dict get $window bounds floor]
    set ceiling [dict get $window bounds ceiling]
    if {$floor == Inf && $ceiling == 0.0} {
        error "the search model gives the LSB neither a floor nor a ceiling: [dict get $window bounds reason]"
    }
    if {$floor == Inf} {
        set middle $ceiling
    } elseif {$ceiling == 0.0} {
        set middle $floor
    } else {
        set middle [expr {sqrt($floor * $ceiling)}]
    }
    set steps [expr {$middle / [dict get $per_unit [dict get $window corner]] / $grid}]
    set below [expr {max(1, int(floor($steps)))}]
    set step [expr {abs(log($below / $steps)) <= abs(log(($below + 1) / $steps)) ? $below : $below + 1}]
    return [dict create unit [expr {round($step * $grid * 1e4) / 1e4}] middle $middle]
}

# Fewest codes, its bits and its clamp, that give every corner its range
# at UNIT
proc ilmat::size::trim_clamp {unit per_unit sigma} {
    set codes 2
    dict for {corner value} $per_unit {
        set needed [ilmat::search::covering [expr {$unit * $value}] \
            [expr {$ilmat::trim::range_sigmas * [dict get $sigma $corner]}]]
        set codes [expr {max($codes, $needed)}]
    }
    set space [ilmat::search::clamp $codes]
    return [dict create codes $codes bits [dict get $space bits] \
        clamp [dict create low [dict get $space low] high [dict get $space high]]]
}

# LSB, unit, bits and clamp of a kind from the LSB of one unit at each
# corner, with the window that they were chosen in
proc ilmat::size::trim_lsb {per_unit sigma noise grid} {
    set window [trim_window $per_unit $sigma $noise]
    set unit [trim_unit $window $per_unit $grid]
    set choice [dict merge $window $unit [trim_clamp [dict get $unit unit] $per_unit $sigma]]
    set lsb [expr {[dict get $unit unit] * [dict get $per_unit [dict get $window corner]]}]
    dict set choice lsb $lsb
    set reason [dict get $window bounds reason]
    if {$reason eq ""} {
        set reason [ilmat::search::check_lsb $lsb [dict get $window bounds floor] [dict get $window bounds ceiling]]
    }
    dict set choice reason $reason
    return $choice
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
        if {$kind eq "reference"} {
            dict set unit supply [ilmat::trim::supply_lsb $context $sizing $allowance [dict get $unit unit]]
        }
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
# corrected by simulation, and choose the LSB of the chosen kind inside the
# search model's window, with the bits and clamp that give every corner its
# range. Returns the trimmed sizing and the figures for the report.
proc ilmat::size::trim_stage {context core options} {
    variable allowance
    variable bits
    variable trim_kind
    variable trim_conditions
    variable reference_conditions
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
    dict set planned untrimmed [text_runs untrimmed [ilmat::netlist::text comparator $core $allowance] \
        {{energy ff_hot 0.75}} $options]
    set first [run_batch $planned $options]
    set untrimmed_key {energy ff_hot 0.75}
    if {![dict exists $first untrimmed $untrimmed_key total_fj]} {
        error "the energy run of the core without a trim printed no figure"
    }
    set untrimmed [dict get $first untrimmed $untrimmed_key total_fj]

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

    # Compare the sized kinds under every condition, with their energy
    set planned {}
    dict for {kind item} $sized {
        if {[dict exists $item reason]} {
            continue
        }
        set conditions $trim_conditions
        if {$kind eq "reference"} {
            lappend conditions {*}$reference_conditions
        }
        # The two ends mirror each other, each turning on the same devices
        # on the other side, so the lowest code's energy stands for both
        # (432.5 and 432.4 fJ for the width kind when both were run)
        foreach code {low high} {
            set text [kind_text $core $kind $code [dict get $item unit] $bits $allowance]
            set these [lmap condition $conditions {concat decision $condition}]
            if {$code eq "low"} {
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
    set targets [ilmat::trim::targets]
    set scored {}
    set table {}
    dict for {kind item} $sized {
        set lsb {}
        set fails [dict exists $item reason]
        set time ""
        set energy ""
        if {!$fails} {
            set conditions $trim_conditions
            if {$kind eq "reference"} {
                lappend conditions {*}$reference_conditions
            }
            foreach condition $conditions {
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
            set found [dict get $results ${kind}_low]
            if {[dict exists $found {energy ff_hot 0.75} total_fj]} {
                set parts [trim_energy $context $kind [dict get $found {energy ff_hot 0.75}] $untrimmed]
                dict set item energy_parts $parts
                set energy [dict get $parts block_fj]
            } else {
                set fails 1
            }
        }
        if {$fails} {
            set spread Inf
            set shift [dict create common Inf temperature Inf supply Inf]
            set time Inf
            set energy Inf
            if {![dict exists $item reason]} {
                dict set item reason "no trip point or energy at some condition, or a trip point outside the searched range"
            }
        } else {
            set values [lmap corner $corners {dict get $lsb [list $corner 0.7]}]
            set spread [expr {[tcl::mathfunc::max {*}$values] / [tcl::mathfunc::min {*}$values]}]
            set shift [code_shift $lsb]
        }
        set worst [tcl::mathfunc::max {*}[dict values $shift]]
        set residual [expr {$fails ? Inf : 3 * $sigma_most * $worst}]
        dict set item residual_mv $residual
        dict set scored $kind [list $fails $worst $time $spread $energy]
        if {$fails} {
            puts "size: $kind trim fails: [dict get $item reason]"
        } else {
            dict set item score [ilmat::trim::score $time $energy $targets]
            puts [format "size: %s trim: spread %.2f, code shift %.0f %% across the common mode, %.0f %% to the other temperature end, %.0f %% to the other supply end; %.2f ns, %.0f fJ (%.1f fJ of its own, %+.1f fJ on the core), score %.3f" \
                $kind $spread [expr {100 * [dict get $shift common]}] [expr {100 * [dict get $shift temperature]}] \
                [expr {100 * [dict get $shift supply]}] $time $energy [dict get $item energy_parts own_fj] \
                [dict get $item energy_parts added_fj] [dict get $item score]]
        }
        dict set table $kind [dict merge [dict remove $item sizing] [dict create simulated $lsb spread $spread \
            shift $shift time_ns $time energy_fj $energy fails $fails]]
    }
    set kind [ilmat::trim::choose $scored $targets]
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

    # Choose the LSB inside the search model's window, and the bits and
    # clamp that give every corner its range
    set choice [trim_lsb $per_unit $sigma $noise 0.01]
    dict set choice tried [list $choice]
    set final [dict create kind $kind bits [dict get $choice bits] unit [dict get $choice unit] l 0.35]
    set sizing [ilmat::trim::with_trim $core $final]
    puts [format "size: LSB window %.3f to %.3f mV at %s; unit %s um, LSB %.3f mV, %d bits clamped to codes %d to %d" \
        [dict get $choice bounds floor] [dict get $choice bounds ceiling] [dict get $choice corner] \
        [dict get $final unit] [dict get $choice lsb] [dict get $final bits] \
        [dict get $choice clamp low] [dict get $choice clamp high]]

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
    return [dict create sizing $sizing trim $final clamp [dict get $choice clamp] codes [dict get $choice codes] \
        kinds $table chosen_kind $kind scored $scored targets $targets untrimmed_fj $untrimmed \
        factors $factors choice $choice sigma $sigma noise $noise per_unit $per_unit shifts $shifts]
}

# Energy of a kind at the ends of its code, from that run's figures: its own
# part (the bit buffers, and the reference kind's string and the bit
# buffers that its text leaves out, from the model), the charge that it
# adds to the core over the untrimmed core's energy, and the whole block
proc ilmat::size::trim_energy {context kind figures untrimmed} {
    variable reference_string_ua
    variable period_s
    set vdd [ilmat::model::corner $context ff_hot vdd]
    set total [dict get $figures total_fj]
    if {$kind eq "reference"} {
        set string [expr {$reference_string_ua * 1e-6 * $vdd * $period_s * 1e15}]
        # Each bit's two inverters hold a static input, so one device of
        # each stands off with the supply across it
        set leakage 0.0
        foreach pair {{bi_n bi_p} {bo_n bo_p}} {
            set currents [lmap name $pair {
                lassign [dict get $ilmat::trim::fixed $name] type w l
                ilmat::model::leakage $context ff_hot [dict create type $type w $w l $l nf 1]
            }]
            set leakage [expr {$leakage + [tcl::mathfunc::max {*}$currents]}]
        }
        set buffers [expr {$ilmat::size::bits * $leakage * $vdd * $period_s * 1e15}]
        set own [expr {$string + $buffers}]
        set added [expr {$total - $untrimmed}]
        set block [expr {$total + $own}]
        return [dict create own_fj $own string_fj $string buffers_fj $buffers \
            added_fj $added block_fj $block simulated 0]
    }
    set own [dict get $figures trim_fj]
    return [dict create own_fj $own buffers_fj $own \
        added_fj [expr {$total - $own - $untrimmed}] block_fj $total simulated 1]
}

# Check the chosen DAC by simulation and hold its LSB to the window. The
# LSB of a DAC does not scale with its unit, because a bit narrower than
# one device is the difference of two devices in different model bins, so
# the unit is found again from the checks so far (next_unit), up to a set
# number of checks. The checked DAC whose LSB lies inside the window, or nearest
# its middle, is kept, and its clamp follows from its simulated LSB at
# every corner. The window found on the model's LSB ratios is kept while
# its corner stays that of the largest simulated LSB, because the ratios
# move only the number of codes that the model searches with.
proc ilmat::size::hold_range {trim options} {
    variable unit_checks
    set sizing [dict get $trim sizing]
    set final [dict get $trim trim]
    set sigma [dict get $trim sigma]
    set noise [dict get $trim noise]
    set grid 0.01
    set checks {}
    set window [dict remove [dict get $trim choice] unit middle codes bits clamp lsb reason tried]
    for {set pass 1} {$pass <= $unit_checks} {incr pass} {
        set unit [dict get $final unit]
        set check [trim_check $sizing $options ends]
        set per_unit [simulated_per_unit $check $unit]
        set largest [lindex [lsort -real -decreasing -stride 2 -index 1 $per_unit] 0]
        if {[dict get $window corner] ne $largest} {
            set window [trim_window $per_unit $sigma $noise]
        }
        if {$pass == 1} {
            dict set trim first_check $check
            dict set trim first_ratio [range_ratio $check [dict get [trim_clamp $unit $per_unit $sigma] codes] $sigma]
        }
        set floor [dict get $window bounds floor]
        set ceiling [dict get $window bounds ceiling]
        set middle [dict get [trim_unit $window $per_unit $grid] middle]
        set lsb [expr {$unit * [dict get $per_unit $largest]}]
        lappend checks [dict create trim $final sizing $sizing check $check per_unit $per_unit lsb $lsb]
        set inside [expr {[ilmat::search::check_lsb $lsb $floor $ceiling] eq ""}]
        puts [format "size: check %d: unit %s um, %d bits, LSB %.3f mV at %s against the window %.3f to %.3f mV" \
            $pass $unit [dict get $final bits] $lsb $largest $floor $ceiling]
        if {$inside || $pass == $unit_checks} {
            break
        }

        # Aim the next unit at the window's middle
        set next [next_unit $checks $middle $grid]
        if {$next eq ""} {
            break
        }
        dict set final unit $next
        dict set final bits [dict get [trim_clamp $next $per_unit $sigma] bits]
        set sizing [ilmat::trim::with_trim [ilmat::trim::with_trim $sizing {}] $final]
    }

    # Keep the checked DAC inside the window, or the one nearest its middle
    set best [kept_check $checks $floor $ceiling $middle]
    set final [dict get $best trim]
    set sizing [dict get $best sizing]
    set per_unit [dict get $best per_unit]
    set check [dict merge [dict get $best check] [trim_check $sizing $options middle]]
    set unit [dict get $final unit]

    # Clamp of the kept DAC; a range that its bits cannot reach keeps the whole code
    set choice [dict merge $window [trim_clamp $unit $per_unit $sigma]]
    set lsb [dict get $best lsb]
    dict set choice unit $unit
    dict set choice lsb $lsb
    dict set choice checks [lmap item $checks {list [dict get $item trim unit] [dict get $item trim bits] [dict get $item lsb]}]
    set reason [dict get $window bounds reason]
    if {$reason eq ""} {
        set reason [ilmat::search::check_lsb $lsb $floor $ceiling]
    }
    if {[dict get $choice bits] > [dict get $final bits]} {
        set full [expr {1 << [dict get $final bits]}]
        dict set choice codes $full
        dict set choice bits [dict get $final bits]
        dict set choice clamp [dict create low 0 high [expr {$full - 1}]]
        set short [format "the %d bits reach only %.2f sigma at the corner where the range is least" \
            [dict get $final bits] [range_ratio $check $full $sigma]]
        set reason [expr {$reason eq "" ? $short : "$reason; $short"}]
    }
    dict set choice reason $reason
    dict set choice tried [list $choice]
    puts [format "size: kept unit %s um, LSB %.3f mV at %s; %d bits clamped to codes %d to %d%s" \
        $unit $lsb [dict get $choice corner] [dict get $final bits] \
        [dict get $choice clamp low] [dict get $choice clamp high] [expr {$reason eq "" ? "" : "; $reason"}]]
    dict set trim model_choice [dict get $trim choice]
    dict set trim choice $choice
    dict set trim trim $final
    dict set trim sizing $sizing
    dict set trim clamp [dict get $choice clamp]
    dict set trim codes [dict get $choice codes]
    dict set trim ratio [range_ratio $check [dict get $choice codes] $sigma]
    dict set trim check $check
    return $trim
}

# Unit of the next check from the checks so far, each {trim {unit ..} lsb
# ..}, aimed at MIDDLE: along the line between the nearest checks on
# either side of it where there are such, else along the line through the
# last two where the LSB grew with the unit, else by the ratio of the last
# LSB to its unit; or "" where that unit on GRID has been checked already
proc ilmat::size::next_unit {checks middle grid} {
    set under ""
    set over ""
    foreach item $checks {
        set lsb [dict get $item lsb]
        if {$lsb < $middle && ($under eq "" || $lsb > [dict get $under lsb])} {
            set under $item
        }
        if {$lsb >= $middle && ($over eq "" || $lsb < [dict get $over lsb])} {
            set over $item
        }
    }
    set last [lindex $checks end]
    set pair {}
    if {$under ne "" && $over ne ""} {
        set pair [list $under $over]
    } elseif {[llength $checks] >= 2} {
        set pair [lrange $checks end-1 end]
    }
    set slope 0.0
    if {[llength $pair] == 2} {
        lassign $pair first second
        set step [expr {[dict get $second trim unit] - [dict get $first trim unit]}]
        if {$step != 0} {
            set slope [expr {([dict get $second lsb] - [dict get $first lsb]) / $step}]
        }
    }
    if {$slope > 0} {
        set next [expr {[dict get $second trim unit] + ($middle - [dict get $second lsb]) / $slope}]
    } else {
        set next [expr {[dict get $last trim unit] * $middle / [dict get $last lsb]}]
    }
    set steps [expr {max(1, round($next / $grid))}]
    foreach item $checks {
        if {round([dict get $item trim unit] / $grid) == $steps} {
            return ""
        }
    }
    return [format %.4g [expr {$steps * $grid}]]
}

# The check whose LSB lies inside the window, or nearest its middle in ratio
proc ilmat::size::kept_check {checks floor ceiling middle} {
    set best ""
    foreach item $checks {
        set lsb [dict get $item lsb]
        set key [list [expr {$lsb < $floor || $lsb > $ceiling}] [expr {abs(log($lsb / $middle))}]]
        if {$best eq "" || [ranks_before $key $best_key]} {
            set best $item
            set best_key $key
        }
    }
    return $best
}

# Simulated LSB of one unit at each corner
proc ilmat::size::simulated_per_unit {check unit} {
    set per_unit {}
    foreach corner $ilmat::trim::corners {
        dict set per_unit $corner [expr {[dict get $check $corner lsb] / $unit}]
    }
    return $per_unit
}

# Simulated range of CODES codes over the untrimmed sigma at the corner
# where that is least
proc ilmat::size::range_ratio {check codes sigma} {
    set least Inf
    foreach corner $ilmat::trim::corners {
        set range [expr {[dict get $check $corner lsb] * ($codes - 1) / 2.0}]
        set least [expr {min($least, $range / [dict get $sigma $corner])}]
    }
    return $least
}

# Predict the search's split, both offset rows and both faults at each
# corner from the simulated LSB of the final DAC and its clamp
proc ilmat::size::predict_faults {context trim} {
    set codes [dict get $trim codes]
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
        set split [ilmat::search::best_split $lsb $codes $noise $ilmat::trim::budget $sigma]
        set faults [ilmat::search::faults $lsb $codes $noise \
            [dict get $split split] $ilmat::trim::budget $sigma $shift $extra]
        dict set model $corner [dict create lsb $lsb noise $noise sigma $sigma codes $codes \
            split $split faults $faults halved_shift $shift halved_extra $extra]
        puts [format "size: %s: LSB %.3f mV, %d upper bits; 3 sigma %.2f mV, worst %.2f mV, both rows in %.0f %% of the sets; doubled LSB caught in %.0f %%, halved width (%+.1f mV) in %.0f %%" \
            $corner $lsb [dict get $split split] [dict get $faults nominal three_sigma] [dict get $faults nominal worst] \
            [expr {100 * [dict get $faults nominal pass_fraction]}] [expr {100 * [dict get $faults doubled_lsb caught_fraction]}] \
            $shift [expr {100 * [dict get $faults halved_width caught_fraction]}]]
    }
    return $model
}

# Simulated LSB of the final DAC at each corner from its two ends, and at
# tt the trip points of the codes on either side of the middle; PARTS
# names which of "ends" and "middle" to run
proc ilmat::size::trim_check {sizing options {parts {ends middle}}} {
    variable allowance
    set trim [dict get $sizing trim]
    set kind [dict get $trim kind]
    set unit [dict get $trim unit]
    set bits [dict get $trim bits]
    set core [ilmat::trim::with_trim $sizing {}]
    set middle [expr {1 << ($bits - 1)}]
    set planned {}
    set codes {}
    if {"ends" in $parts} {
        lappend codes low high
    }
    if {"middle" in $parts} {
        lappend codes [expr {$middle - 1}] $middle [expr {$middle + 1}]
    }
    foreach code $codes {
        if {$code in {low high}} {
            set requests [lmap corner $ilmat::trim::corners {list decision $corner 0.7}]
        } else {
            set requests {{decision tt 0.7}}
        }
        dict set planned $code [text_runs check/$code [kind_text $core $kind $code $unit $bits $allowance] \
            $requests $options]
    }
    set results [run_batch $planned $options]
    set edge [expr {0.99 * [dict get $ilmat::benches::settings SEARCH_RANGE] * 1e3}]
    set check {}
    if {"ends" in $parts} {
        foreach corner $ilmat::trim::corners {
            set key [list decision $corner 0.7]
            foreach code {low high} {
                if {![dict exists $results $code $key trip_mid_mv]} {
                    error "the trim check at $corner, code $code, printed no trip point"
                }
                if {abs([dict get $results $code $key trip_mid_mv]) > $edge} {
                    error "the trim check at $corner, code $code, found its trip point at the end of the searched range"
                }
                dict set check $corner $code [dict get $results $code $key trip_mid_mv]
            }
            dict set check $corner lsb [expr {([dict get $check $corner high] - [dict get $check $corner low]) \
                / ((1 << $bits) - 1)}]
            if {[dict get $check $corner lsb] <= 0} {
                error "the trim moves the trip point the wrong way at $corner: [dict get $check $corner low] mV at the lowest code, [dict get $check $corner high] mV at the highest"
            }
        }
    }
    if {"middle" in $parts} {
        set trips {}
        foreach code [list [expr {$middle - 1}] $middle [expr {$middle + 1}]] {
            if {![dict exists $results $code {decision tt 0.7} trip_mid_mv]} {
                error "the trim check at tt, code $code, printed no trip point"
            }
            lappend trips [dict get $results $code {decision tt 0.7} trip_mid_mv]
        }
        dict set check middle $trips
    }
    return $check
}
