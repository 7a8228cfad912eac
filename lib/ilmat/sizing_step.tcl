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
    }
}

proc ilmat::size::usage {} {
    return "usage: ilmat size DESIGN \[-tables DIR\] \[-limits FILE\] \[-out FILE\] \[-report FILE\] \[-front FILE\] \[-jobs N\] \[-work DIR\] \[-fronts DIR\]"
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
        -jobs [ilmat::characterise::cores] -work [ilmat::project_path build size] -fronts none]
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

# Front of one variant: the least-cost point under each bound, each search
# starting also from the point of the looser bound before it
proc ilmat::size::front {context variant} {
    variable bounds
    set front {}
    set previous {}
    foreach bound $bounds {
        set found [search $context $variant $bound [starts $variant $previous]]
        set previous [lrange [concat [list [dict get $found point]] $previous] 0 1]
        lassign [cost [dict get $found figures] $bound] total excess
        lappend front [dict create variant $variant bound $bound point [dict get $found point] \
            figures [dict get $found figures] excess $excess evaluated [dict get $found evaluated]]
    }
    return $front
}

# Worker of the parallel front search: one variant into one file
proc ilmat::size::worker {argv} {
    lassign $argv variant tables limits out
    set context [context $tables $limits]
    set front [front $context $variant]
    ilmat::write_file $out "$front\n"
    puts "run finished"
}

# Fronts of every variant, one worker each
proc ilmat::size::fronts {options} {
    dict with options {}
    set runs {}
    set index 0
    foreach variant [variants] {
        incr index
        set dir [file normalize [file join ${-work} front_$index]]
        set out [file join $dir front.tcl]
        set command [list [info nameofexecutable] [ilmat::project_path bin ilmat] size-front \
            $variant [file normalize ${-tables}] [file normalize ${-limits}] $out]
        lappend runs [dict create id [join [dict values $variant] -] dir $dir command $command out $out]
    }
    ilmat::characterise::execute $runs ${-jobs} size
    set fronts {}
    foreach run $runs {
        lappend fronts {*}[ilmat::read_file [dict get $run out]]
    }
    return $fronts
}

# Fronts that an earlier run of the step left in its work folder DIR, one
# file a variant, read before that folder is emptied
proc ilmat::size::saved_fronts {dir} {
    set fronts {}
    set index 0
    foreach variant [variants] {
        incr index
        set path [file join $dir front_$index front.tcl]
        if {![file exists $path]} {
            ilmat::fail $path "no saved front of variant [join $variant]"
        }
        set front [ilmat::read_file $path]
        if {[catch {llength $front}] || [llength $front] != [llength $ilmat::size::bounds]
                || [dict get [lindex $front 0] variant] ne $variant} {
            ilmat::fail $path "not the front of variant [join $variant] under every bound"
        }
        lappend fronts {*}$front
    }
    puts "size: read the fronts of [llength [variants]] variants from $dir"
    return $fronts
}

# Each variant's candidate: its point under the time target at the least
# noise bound that it meets, or its least excess there if it meets none
proc ilmat::size::candidates {fronts} {
    variable targets
    set best {}
    foreach point $fronts {
        lassign [dict get $point bound] time noise
        if {$time != [dict get $targets time_ns]} {
            continue
        }
        set variant [dict get $point variant]
        set key [expr {[dict get $point excess] > 0 ? [list 1 [dict get $point excess] 0] \
            : [list 0 $noise [dict get $point figures energy_fj]]}]
        if {![dict exists $best $variant] || [ranks_before $key [dict get $best $variant key]]} {
            dict set best $variant [dict create key $key point $point]
        }
    }
    return [lmap {variant item} $best {dict get $item point}]
}

proc ilmat::size::ranks_before {first second} {
    return [ilmat::ranks_before $first $second]
}

# The chosen point: among the candidates of the variants that the memory
# check kept, the one that meets the least noise bound, then the least energy
proc ilmat::size::choose {candidates rejected} {
    set best ""
    foreach point $candidates {
        if {[dict get $point variant] in $rejected} {
            continue
        }
        set key [expr {[dict get $point excess] > 0 ? [list 1 [dict get $point excess] 0] \
            : [list 0 [lindex [dict get $point bound] 1] [dict get $point figures energy_fj]]}]
        if {$best eq "" || [ranks_before $key $best_key]} {
            set best $point
            set best_key $key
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
    append text "# Wiring allowance assumed on every net in fF: [join $allowance { }] (\"*\" is every other net).\n"
    append text "# Rerun `make size` rather than editing this file.\n"
    append text "design comparator\nkit [dict get $sizing kit]\nvdd [dict get $sizing vdd]\n"
    append text "variant [dict get $sizing variant]\n"
    set trim [dict get $sizing trim]
    append text "trim [dict get $trim kind] bits [dict get $trim bits] unit [dict get $trim unit] l [dict get $trim l]\n\n"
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

# Simulation requests of a chosen, a front and an attempt point, and of a memory check
proc ilmat::size::requests {kind} {
    set timing {{decision ss_cold 0.65} {decision ss_cold 0.75} {energy ff_hot 0.65} {energy ff_hot 0.75}}
    set memory {{memory ss_cold 0.7} {memory ff_hot 0.7}}
    switch -- $kind {
        chosen {return [concat $timing $memory]}
        front - attempt {return $timing}
        memory {return $memory}
        bare {return {{decision ss_cold 0.65} {energy ff_hot 0.75}}}
    }
}

# Simulate every point at once; return a dict from each name to its results
proc ilmat::size::simulate {points options} {
    variable allowance
    dict with options {}
    set runs {}
    set planned {}
    dict for {name item} $points {
        lassign $item sizing kind
        set wiring [expr {$kind eq "bare" ? {} : $allowance}]
        set work [file join ${-work} sim $name]
        dict set planned $name [ilmat::simulate::plan comparator $sizing $wiring [requests $kind] $work ${-limits}]
    }
    return [run_batch $planned $options]
}

# Memory of one simulated point: the largest magnitude over its corners,
# or "" where a run printed no figure
proc ilmat::size::memory {results} {
    set worst 0.0
    foreach corner {ss_cold ff_hot} {
        set key [list memory $corner 0.7]
        if {![dict exists $results $key memory_mv]} {
            return ""
        }
        set worst [expr {max($worst, abs([dict get $results $key memory_mv]))}]
    }
    return $worst
}

# Worst simulated decision time and energy over both common modes, or "" for a run that failed
proc ilmat::size::simulated {results} {
    set time 0.0
    set energy 0.0
    foreach vcm {0.65 0.75} {
        if {![dict exists $results [list decision ss_cold $vcm] time_ns]
                || ![dict exists $results [list energy ff_hot $vcm] total_fj]} {
            return ""
        }
        set time [expr {max($time, [dict get $results [list decision ss_cold $vcm] time_ns])}]
        set energy [expr {max($energy, [dict get $results [list energy ff_hot $vcm] total_fj])}]
    }
    return [dict create time_ns $time energy_fj $energy]
}

# Sizing dict of a hand sizing kept as an earlier attempt
proc ilmat::size::attempt_sizing {name} {
    return [ilmat::sizing::load [ilmat::project_path designs comparator attempts $name.tcl] comparator]
}

proc ilmat::size::run {argv} {
    variable memory_limit_mv
    variable attempts
    set options [options $argv]
    dict with options {}
    set context [context ${-tables} ${-limits}]
    foreach attempt [dict keys $attempts] {
        attempt_sizing $attempt
    }
    if {${-fronts} ne "none"} {
        set fronts [saved_fronts ${-fronts}]
    }
    file delete -force ${-work}
    if {${-fronts} eq "none"} {
        puts "size: searching [llength [variants]] variants on ${-jobs} jobs"
        set fronts [fronts $options]
    }

    # Simulate each variant's candidate, with its model-sized trim, for
    # memory; reject variants that remember their last decision
    set candidates [candidates $fronts]
    set rejected {}
    set points {}
    set index 0
    foreach point $candidates {
        incr index
        dict set points variant_$index [list [trimmed $context [sizing [dict get $point variant] [dict get $point point]]] \
            memory $point]
    }
    set results [simulate $points $options]
    set trim_rejected {}
    set memories {}
    dict for {name item} $points {
        lassign $item sizing kind point
        set worst [memory [dict get $results $name]]
        dict set memories [dict get $point variant] $worst
        if {$worst eq "" || $worst > $memory_limit_mv} {
            lappend rejected [dict get $point variant]
        }
    }

    # Choose the best variant left, compare the trim kinds and size the
    # chosen one's DAC on its core, check the DAC by simulation, and simulate
    # the trimmed block; a block that remembers its last decision beyond the
    # limit, or does not decide, rejects its variant and the next one is tried
    while 1 {
        set chosen [choose $candidates $rejected]
        puts "size: chose [join [dict get $chosen variant]] at [format %.2f [dict get $chosen figures time_ns]] ns, [format %.0f [dict get $chosen figures energy_fj]] fJ predicted"
        set trim [trim_stage $context [sizing [dict get $chosen variant] [dict get $chosen point]] $options]
        set trim [hold_range $trim $options]
        dict set trim model [predict_faults $context $trim]
        set final [dict get $trim sizing]
        set trimmed_results [simulate [dict create chosen [list $final chosen $chosen]] $options]
        set worst [memory [dict get $trimmed_results chosen]]
        dict set trim memory $worst
        if {[simulated [dict get $trimmed_results chosen]] ne "" && $worst ne "" && $worst <= $memory_limit_mv} {
            break
        }
        puts "size: the trimmed block of [join [dict get $chosen variant]] moves by [expr {$worst eq "" ? "an unknown amount" : [format "%.3f mV" $worst]}] or does not decide; rejected"
        lappend rejected [dict get $chosen variant]
        dict set trim_rejected [dict get $chosen variant] $worst
    }
    set results [dict merge $results $trimmed_results]

    # Simulate the block without the allowance, two looser points of its
    # front and the hand attempts, each with a model-sized trim
    set more {}
    dict set more bare [list $final bare $chosen]
    set noise [lindex [dict get $chosen bound] 1]
    set index 0
    foreach point $fronts {
        incr index
        lassign [dict get $point bound] time level
        if {[dict get $point variant] eq [dict get $chosen variant] && $level == $noise
                && $time in {2.8 3.2}} {
            dict set more front_$index [list [trimmed $context [sizing [dict get $point variant] [dict get $point point]]] \
                front $point]
        }
    }
    dict for {attempt about} $attempts {
        dict set more attempt_$attempt [list [trimmed $context [attempt_sizing $attempt]] attempt ""]
    }
    set results [dict merge $results [simulate $more $options]]
    set points [dict merge $points [dict create chosen [list $final chosen $chosen]] $more]
    dict set trim rejected_blocks $trim_rejected

    # Keep what the report is made from beside the runs
    ilmat::write_file [file join ${-work} state.tcl] [list fronts $fronts chosen $chosen results $results \
        points $points memories $memories rejected $rejected trim $trim]\n

    # Write the sizing, the front and the report only once all is known
    set report [report_text $context $fronts $chosen $results $points $memories $rejected $options $trim]
    set front_text [front_table $fronts $chosen]
    ilmat::write_file ${-out} [sizing_text $final]
    ilmat::write_file ${-front} $front_text
    ilmat::write_file ${-report} $report
    puts "size: wrote ${-out}, ${-front} and ${-report}"
}
