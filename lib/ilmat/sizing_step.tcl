# Sizing step: command, front search, simulation and outputs

namespace eval ilmat::size {
    variable corners_needed {tt ss_cold ff_hot}
    variable tables_needed {
        device_nfet device_pfet junction_nfet junction_pfet noise_nfet
        integration regeneration_strongarm varactor
    }
    # Hand sizings simulated beside the chosen point, as earlier attempts
    variable attempts {
        first_core {the first core's hand sizes, inverters and NAND latch}
        pulldown_equaliser {hand sizes with the pull-down stage and the equaliser}
        sized_width_trim {the first sized block with its width trim and power-down gate}
    }
}

proc ilmat::size::usage {} {
    return "usage: ilmat size DESIGN \[-tables DIR\] \[-limits FILE\] \[-out FILE\] \[-report FILE\] \[-front FILE\] \[-jobs N\] \[-work DIR\] \[-fronts DIR\] \[-rewrite DIR\]"
}

proc ilmat::size::options {argv} {
    if {[llength $argv] < 1} {
        error "ilmat: [usage]"
    }
    set design [lindex $argv 0]
    if {$design ne "comparator"} {
        error "ilmat: Ilmat sizes only the comparator, not '$design'"
    }
    set defaults [dict create -tables [ilmat::project_path tables] \
        -limits [ilmat::project_path signoff comparator.limits.toml] \
        -out [ilmat::project_path designs comparator sizing.tcl] \
        -report [ilmat::project_path doc sizing.rst] \
        -front [ilmat::project_path doc sizing_front.tsv] \
        -jobs [ilmat::characterise::cores] -work [ilmat::project_path build size] -fronts none -rewrite none]
    return [ilmat::options $defaults [lrange $argv 1 end] [usage]]
}

# Load every table that the model reads, so that a missing or garbled one
# stops the step before anything is searched or written
proc ilmat::size::context {tables limits} {
    variable kit
    variable corners_needed
    variable tables_needed
    set corners [ilmat::kit::corners $limits]
    set names [lmap corner $corners {dict get $corner name}]
    foreach name $corners_needed {
        if {$name ni $names} {
            ilmat::fail $limits "no corner $name, which the sizing model needs"
        }
    }
    set context [ilmat::model::context $tables $kit $corners]
    foreach name $corners_needed {
        foreach table $tables_needed {
            ilmat::model::table $context $table $name
        }
    }
    foreach kind {nfet pfet} {
        ilmat::model::table $context pelgrom_fit_$kind tt
    }
    return $context
}

# Best point of one variant over its starts, or from the one start given
proc ilmat::size::front {context variant {from {}}} {
    set found [search $context $variant [expr {[llength $from] ? [list $from] : [starts $variant]}]]
    set figures [dict get $found figures]
    return [dict create variant $variant point [dict get $found point] figures $figures \
        score [score $figures] evaluated [dict get $found evaluated]]
}

# Worker of the parallel search: one variant into one file
proc ilmat::size::worker {argv} {
    variable correction
    lassign $argv variant tables limits out factors from
    if {[llength $factors]} {
        set correction $factors
    }
    set context [context $tables $limits]
    set front [front $context $variant $from]
    dict set front correction $correction
    ilmat::write_file $out "[list $front]\n"
    puts "run finished"
}

# Best point of every variant. In the first round each start of each
# variant is a worker of its own, and the best of a variant's starts is
# kept; in the second each variant starts from its first point, with the
# model scaled by that point's simulated over predicted figures.
proc ilmat::size::fronts {options {round 1} {first {}} {factors {}}} {
    dict with options {}
    set runs {}
    set index 0
    foreach variant [variants] {
        incr index
        set dir [file normalize [file join ${-work} round${round}_$index]]
        set base [list [info nameofexecutable] [ilmat::project_path bin ilmat] size-front \
            $variant [file normalize ${-tables}] [file normalize ${-limits}]]
        if {$round > 1} {
            set out [file join $dir front.tcl]
            set command [concat $base [list $out [dict get $factors $variant] [dict get [lindex $first $index-1] point]]]
            lappend runs [dict create id [join [dict values $variant] -] dir $dir command $command out $out index $index]
            continue
        }
        set number 0
        foreach start [starts $variant] {
            incr number
            set out [file join $dir start_$number front.tcl]
            set command [concat $base [list $out {} $start]]
            lappend runs [dict create id [join [dict values $variant] -]/$number dir [file dirname $out] \
                command $command out $out index $index]
        }
    }
    ilmat::characterise::execute $runs ${-jobs} size

    # Keep each variant's best start where the saved fronts are read
    set best {}
    foreach run $runs {
        set front [lindex [ilmat::read_file [dict get $run out]] 0]
        set index [dict get $run index]
        if {![dict exists $best $index] || [better [dict get $front score] [dict get $best $index score]]} {
            dict set best $index $front
        }
    }
    set fronts {}
    dict for {index front} $best {
        ilmat::write_file [file join ${-work} round${round}_$index front.tcl] "[list $front]\n"
        lappend fronts $front
    }
    return $fronts
}

# Points that an earlier run of the step left in its work folder DIR, one
# file a variant, read before that folder is emptied
proc ilmat::size::saved_fronts {dir {round 1}} {
    set fronts {}
    set index 0
    foreach variant [variants] {
        incr index
        set path [file join $dir round${round}_$index front.tcl]
        if {![file exists $path]} {
            ilmat::fail $path "no saved point of variant [join $variant]"
        }
        set front [ilmat::read_file $path]
        if {[catch {llength $front}] || [llength $front] != 1 || [catch {dict get [lindex $front 0] variant} saved]
                || $saved ne $variant || ![dict exists [lindex $front 0] score]} {
            ilmat::fail $path "not the searched point of variant [join $variant]"
        }
        lappend fronts {*}$front
    }
    puts "size: read the round $round points of [llength [variants]] variants from $dir"
    return $fronts
}

proc ilmat::size::ranks_before {first second} {
    return [ilmat::ranks_before $first $second]
}

# The chosen point among ITEMS, each a dict with a score {excess least
# limiting} and a variant: the variants in REJECTED are passed over, then
# the order of ilmat::size::better applies
proc ilmat::size::choose {items rejected} {
    set best ""
    foreach item $items {
        if {[dict get $item variant] in $rejected} {
            continue
        }
        if {$best eq "" || [better [dict get $item score] [dict get $best score]]} {
            set best $item
        }
    }
    if {$best eq ""} {
        error "every variant failed the memory check or did not decide in simulation"
    }
    return $best
}

# Sizing file text of a sizing dict; the trim devices follow from the trim line
proc ilmat::size::sizing_text {sizing} {
    variable allowance
    set identity [ilmat::kit::identity [dict get $sizing kit]]
    set text "# Comparator sizes, written by `ilmat size comparator` from the tables in tables/\n"
    append text "# ($identity) and the corners of signoff/comparator.limits.toml.\n"
    set terms {}
    foreach {pattern entry} $allowance {
        lassign $entry base each
        lappend terms "[expr {$pattern eq "*" ? "every other net" : $pattern}] $base[expr {$each eq "" ? "" : " + $each a terminal"}]"
    }
    append text "# Wiring allowance assumed in fF: [join $terms {, }].\n"
    append text "# Rerun `make size` rather than editing this file.\n"
    append text "design comparator\nkit [dict get $sizing kit]\nvdd [dict get $sizing vdd]\n"
    append text "variant [dict get $sizing variant]\n"
    set trim [dict get $sizing trim]
    append text "trim [dict get $trim kind] bits [dict get $trim bits] unit [dict get $trim unit] l [dict get $trim l]"
    if {[dict exists $trim codes]} {
        append text " codes [join [dict get $trim codes]]"
    }
    append text "\n\n"
    set derived [ilmat::sizing::varactors $trim]
    dict for {name size} [dict get $sizing devices] {
        if {[dict exists $derived $name]} {
            continue
        }
        append text [format "device %-5s %s w %s l %s nf %d\n" $name [dict get $size type] \
            [dict get $size w] [dict get $size l] [dict get $size nf]]
    }
    return $text
}

# Simulation requests of each kind of point: a candidate is timed at both
# ends of the common mode, its energy taken at both, and its memory at both
# corners and ends at the lowest code; the chosen block repeats the memory
# at the middle and highest code. The schematic is a mirror image about its
# axis and the highest code is the lowest with every bit turned, so a
# candidate's highest code would repeat its lowest with the sides swapped.
proc ilmat::size::requests {kind} {
    set timing {{decision ss_cold 0.65} {decision ss_cold 0.75} {energy ff_hot 0.65} {energy ff_hot 0.75}}
    if {$kind in {candidate probe}} {
        # The highest code repeats the lowest with the sides swapped
        set timing {{decision ss_cold 0.65 {low mid}} {decision ss_cold 0.75 {low mid}} {energy ff_hot 0.65} {energy ff_hot 0.75}}
    }
    set memory {}
    foreach corner {ss_cold ff_hot} {
        foreach vcm {0.65 0.75} {
            lappend memory [list memory $corner $vcm [expr {$kind eq "chosen" ? {low mid high} : {low}}]]
        }
    }
    switch -- $kind {
        chosen - candidate {return [concat $timing $memory]}
        attempt - probe {return $timing}
        bare {return {{decision ss_cold 0.65} {energy ff_hot 0.75}}}
        core {return {{energy ff_hot 0.75}}}
    }
    error "no simulation requests for a $kind point"
}

# Simulate every point at once; return a dict from each name to its results
proc ilmat::size::simulate {points options} {
    variable allowance
    dict with options {}
    set planned {}
    dict for {name item} $points {
        lassign $item sizing kind
        set wiring [expr {$kind eq "bare" ? {} : $allowance}]
        set work [file join ${-work} sim $name]
        dict set planned $name [ilmat::simulate::plan comparator $sizing $wiring [requests $kind] $work ${-limits}]
    }
    return [run_batch $planned $options]
}

# Memory of one simulated point: the largest magnitude over its memory
# runs, or "" where a run printed no figure
proc ilmat::size::memory {results} {
    set worst 0.0
    set found 0
    dict for {key figures} $results {
        if {[lindex $key 0] ne "memory"} {
            continue
        }
        incr found
        if {![dict exists $figures memory_mv]} {
            return ""
        }
        set worst [expr {max($worst, abs([dict get $figures memory_mv]))}]
    }
    return [expr {$found ? $worst : ""}]
}

# Worst simulated decision time and energy over both common modes, or "" for a run that failed
proc ilmat::size::simulated {results} {
    set time 0.0
    set energy 0.0
    foreach vcm {0.65 0.75} {
        set decision [run_key $results decision ss_cold $vcm]
        if {$decision eq "" || ![dict exists $results $decision time_ns]
                || ![dict exists $results [list energy ff_hot $vcm] total_fj]} {
            return ""
        }
        set time [expr {max($time, [dict get $results $decision time_ns])}]
        set energy [expr {max($energy, [dict get $results [list energy ff_hot $vcm] total_fj])}]
    }
    return [dict create time_ns $time energy_fj $energy]
}

# Key of the one run of a bench at a corner and common mode, whatever its codes
proc ilmat::size::run_key {results bench corner vcm} {
    foreach key [dict keys $results] {
        if {[lrange $key 0 2] eq [list $bench $corner $vcm]} {
            return $key
        }
    }
    return ""
}

# Factors by which the model's time and energy of a point must be scaled
# to meet its simulation, the larger of the two ends of the common mode
# where a run gave a figure, and 1 where neither did
proc ilmat::size::calibration {figures results} {
    set factors {time_ns 1.0 energy_fj 1.0}
    foreach {key bench corner figure} {time_ns decision ss_cold time_ns energy_fj energy ff_hot total_fj} {
        set ratios {}
        foreach vcm {0.65 0.75} {
            set run [run_key $results $bench $corner $vcm]
            if {$run ne "" && [dict exists $results $run $figure]} {
                set model [expr {$key eq "time_ns" ? [dict get $figures decision $vcm low time_ns] : [dict get $figures energy $vcm total_fj]}]
                lappend ratios [expr {[dict get $results $run $figure] / $model}]
            }
        }
        if {[llength $ratios]} {
            dict set factors $key [format %.4f [tcl::mathfunc::max {*}$ratios]]
        }
    }
    return $factors
}

# Score of a point on its simulated time and energy and its predicted noise
proc ilmat::size::simulated_score {predicted results} {
    set simulated [simulated $results]
    if {$simulated eq ""} {
        return ""
    }
    return [score [dict merge $predicted $simulated]]
}

# Part of the energy budget that a simulated energy split exceeds most, as
# {part ratio}, with the simulated parts mapped onto the budget's
proc ilmat::size::budget_parts {split trim_added} {
    foreach key {clock_fj buffer_fj core_fj latch_fj trim_fj buffer_leakage_fj core_leakage_fj
            latch_leakage_fj trim_leakage_fj} {
        if {![dict exists $split $key] || ![string is double -strict [dict get $split $key]]
                || [dict get $split $key] != [dict get $split $key]} {
            error "the energy split has no $key figure"
        }
    }
    dict with split {}
    set leakage [expr {$buffer_leakage_fj + $core_leakage_fj + $latch_leakage_fj + $trim_leakage_fj}]
    return [dict create \
        clock_buffer [expr {$clock_fj + $buffer_fj - $buffer_leakage_fj}] \
        core [expr {$core_fj - $core_leakage_fj - $trim_added}] \
        trim [expr {$trim_fj - $trim_leakage_fj + $trim_added}] \
        output [expr {$latch_fj - $latch_leakage_fj}] \
        leakage $leakage]
}

proc ilmat::size::limiting_part {parts} {
    variable budget
    set worst ""
    dict for {part value} $parts {
        set ratio [expr {$value / [dict get $budget $part]}]
        if {$worst eq "" || $ratio > [lindex $worst 1]} {
            set worst [list $part $ratio]
        }
    }
    return $worst
}

# The earlier attempts, each with a model-sized trim where it has none,
# simulated beside the chosen block
proc ilmat::size::attempt_points {context} {
    variable attempts
    set more {}
    dict for {attempt about} $attempts {
        set sizing [attempt_sizing $attempt]
        if {![dict size [dict get $sizing trim]]} {
            set sizing [trimmed $context $sizing]
        }
        dict set more attempt_$attempt [list $sizing attempt]
    }
    return $more
}

# Sizing dict of a hand sizing kept as an earlier attempt
proc ilmat::size::attempt_sizing {name} {
    return [ilmat::sizing::load [ilmat::project_path designs comparator attempts $name.tcl] comparator]
}

proc ilmat::size::run {argv} {
    variable memory_limit_mv
    variable attempts
    set started [clock seconds]
    set options [options $argv]
    dict with options {}
    set context [context ${-tables} ${-limits}]
    if {${-rewrite} ne "none"} {
        rewrite $context ${-rewrite} $options
        return
    }
    set tail_capacitor [ilmat::captail::verdict $context]
    foreach attempt [dict keys $attempts] {
        attempt_sizing $attempt
    }
    if {${-fronts} ne "none"} {
        set first [saved_fronts ${-fronts} 1]
        set saved [file join ${-fronts} round2_1 front.tcl]
        set fronts [expr {[file exists $saved] ? [saved_fronts ${-fronts} 2] : ""}]
    }
    file delete -force ${-work}
    if {${-fronts} eq "none"} {
        puts "size: searching [llength [variants]] variants on ${-jobs} jobs"
        set first [fronts $options]
        set fronts ""
    }

    # Simulate each variant's first point for its time and energy, and scale
    # the model by what that found in a second search from the same point
    set probes {}
    set index 0
    foreach front $first {
        incr index
        dict set probes probe_$index [list [trimmed_point $context [dict get $front variant] [dict get $front point]] probe]
    }
    set probed [simulate $probes $options]
    set factors {}
    set index 0
    foreach front $first {
        incr index
        dict set factors [dict get $front variant] [calibration [dict get $front figures] [dict get $probed probe_$index]]
    }
    if {$fronts eq ""} {
        puts "size: searching again with the model scaled to the schematic"
        set fronts [fronts $options 2 $first $factors]
    }

    # Simulate each variant's point with its model-sized trim, and reject
    # a variant that remembers its last decision or does not decide
    set points {}
    set index 0
    foreach front $fronts {
        incr index
        dict set points variant_$index [list [trimmed_point $context [dict get $front variant] [dict get $front point]] \
            candidate $front]
    }
    set results [simulate $points $options]
    set candidates {}
    set rejected {}
    set memories {}
    dict for {name item} $points {
        lassign $item sizing kind front
        set variant [dict get $front variant]
        set worst [memory [dict get $results $name]]
        dict set memories $variant $worst
        set scored [simulated_score [dict get $front figures] [dict get $results $name]]
        if {$scored eq "" || $worst eq "" || $worst > $memory_limit_mv} {
            lappend rejected $variant
            set scored [list Inf -Inf none]
        }
        lappend candidates [dict create variant $variant name $name front $front score $scored]
    }

    # Choose the best variant left, compare the trim kinds and size the
    # chosen one's DAC on its core, and simulate the trimmed block; a block
    # that remembers its last decision beyond the limit, or does not
    # decide, rejects its variant and the next one is tried
    set trim_rejected {}
    while 1 {
        set chosen [choose $candidates $rejected]
        set front [dict get $chosen front]
        set variant [dict get $front variant]
        puts "size: chose [join $variant] ([format "excess %.3f, least margin %.3f" {*}[lrange [dict get $chosen score] 0 1]])"
        set core [sizing $variant [dict get $front point]]
        set trim [trim_stage $context $core $options]
        set trim [hold_range $trim $options]
        dict set trim model [predict_faults $context $trim]

        # Keep the search's code range on the trim line
        set line [dict get $trim trim]
        dict set line codes [list [dict get $trim clamp low] [dict get $trim clamp high]]
        set final [ilmat::trim::with_trim [ilmat::trim::with_trim [dict get $trim sizing] {}] $line]
        dict set trim trim $line
        dict set trim sizing $final
        set final_points [dict create chosen [list $final chosen] core [list [ilmat::trim::with_trim $final {}] core] \
            bare [list $final bare]]
        set batch $final_points
        if {![info exists more]} {
            set more [attempt_points $context]
            set batch [dict merge $batch $more]
        }
        set final_results [simulate $batch $options]
        set worst [memory [dict get $final_results chosen]]
        dict set trim memory $worst
        if {[simulated [dict get $final_results chosen]] ne "" && $worst ne "" && $worst <= $memory_limit_mv} {
            break
        }
        puts "size: the trimmed block of [join $variant] moves by [expr {$worst eq "" ? "an unknown amount" : [format "%.3f mV" $worst]}] or does not decide; rejected"
        lappend rejected $variant
        dict set trim_rejected $variant $worst
    }
    set results [dict merge $results $final_results]
    dict set trim rejected_blocks $trim_rejected

    # Score the trimmed block and find the part of the budget that limits it
    set predicted [predict_trimmed $context $final]
    set final_score [simulated_score $predicted [dict get $final_results chosen]]
    set split [dict get $final_results chosen {energy ff_hot 0.75}]
    set trim_added [expr {[dict get $split core_fj] - [dict get $final_results core {energy ff_hot 0.75} core_fj]}]
    set parts [budget_parts $split $trim_added]
    set limiting [limiting_part $parts]

    set points [dict merge $points $final_points $more]

    # Keep what the report is made from beside the runs
    set minutes [expr {([clock seconds] - $started) / 60.0}]
    set state [dict create first $first factors $factors probed $probed fronts $fronts candidates $candidates chosen $chosen results $results points $points \
        memories $memories rejected $rejected trim $trim predicted $predicted final_score $final_score \
        parts $parts limiting $limiting trim_added $trim_added tail_capacitor $tail_capacitor \
        minutes $minutes jobs ${-jobs}]
    ilmat::write_file [file join ${-work} state.tcl] $state\n

    write_outputs $context $state $options
}

# Write the sizing, the front and the report only once all is known
proc ilmat::size::write_outputs {context state options} {
    dict with options {}
    set report [report_text $context $state $options]
    set front_text [front_table $state]
    ilmat::write_file ${-out} [sizing_text [lindex [dict get $state points chosen] 0]]
    ilmat::write_file ${-front} $front_text
    ilmat::write_file ${-report} $report
    puts [format "size: wrote %s, %s and %s from a run of %.0f minutes" ${-out} ${-front} ${-report} [dict get $state minutes]]
}

# Write the three files again from the state that a run left in its work
# folder DIR, after a change to the report or the sizing file's text alone
proc ilmat::size::rewrite {context dir options} {
    set path [file join $dir state.tcl]
    if {![file exists $path]} {
        ilmat::fail $path "no state of an earlier run to write the sizing from"
    }
    set state [ilmat::read_file $path]
    foreach key {chosen candidates results points trim predicted minutes} {
        if {[catch {dict exists $state $key} found] || !$found} {
            ilmat::fail $path "not the state of a sizing run: no $key"
        }
    }
    write_outputs $context $state $options
}
