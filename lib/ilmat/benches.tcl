# Bench writer

namespace eval ilmat::benches {
    # Bench timing in seconds, volts and farads. A maximum step that divides
    # the clock period lands ngspice's steps on the clock's breakpoints and
    # aborted runs of more than ten cycles with 'timestep too small'.
    variable settings {
        PERIOD 10e-9
        CLOCK_DELAY 2e-9
        EDGE 50e-12
        LOAD 10e-15
        OVERDRIVE 1e-3
        SEARCH_RANGE 120e-3
        SEARCH_STEPS 16
        EVALUATION 4.8e-9
        MAX_STEP 19e-12
    }
    # Input sign in each clock cycle. The decision bench times the alternating
    # cycles 3 to 6, then repeats each sign once, so that a comparator whose
    # decision follows its previous state rather than its input fails.
    variable runs {
        decision {
            SIGNS {1 -1 1 -1 1 -1 -1 1 1}
            FIRST_CYCLE 3 LAST_TIMED 6 LAST_CYCLE 9
        }
        energy {
            SIGNS {1 -1 1 -1 1 -1 1 -1 1 -1 1 -1}
            FIRST_CYCLE 3 LAST_CYCLE 12 CYCLES 10
        }
    }
}

# Derive the timing that follows from the clock
proc ilmat::benches::timing {bench} {
    variable settings
    variable runs
    set values [dict merge $settings [dict get $runs $bench]]
    dict with values {}

    dict set values CLOCK_HIGH [expr {$PERIOD / 2 - $EDGE}]
    # Inputs change halfway through the reset phase, far from both clock edges
    dict set values INPUT_DELAY [expr {$CLOCK_DELAY + 0.75 * $PERIOD}]
    dict set values SEARCH_STOP [expr {$CLOCK_DELAY + 1.5 * $PERIOD}]
    dict set values SEARCH_READ [expr {$CLOCK_DELAY + $PERIOD + $EVALUATION}]
    dict set values STEP $MAX_STEP
    dict set values WAVE_P [wave $SIGNS up $values]
    dict set values WAVE_N [wave $SIGNS down $values]
    # ngspice's compose reads "1 -1" as one difference, so pass 1 and 0
    dict set values POSITIVE [join [lmap sign $SIGNS {expr {$sign > 0}}]]
    set last_edge [expr {$CLOCK_DELAY + ($LAST_CYCLE - 1) * $PERIOD}]
    dict set values RUN_STOP [expr {$last_edge + 0.8 * $PERIOD}]
    return $values
}

# Piecewise-linear input for one side, stepping between cycles mid-reset
proc ilmat::benches::wave {signs side values} {
    dict with values {}
    set level [dict create 1 "\$&${side}_pos" -1 "\$&${side}_neg"]
    set points [list 0 [dict get $level [lindex $signs 0]]]
    for {set cycle 1} {$cycle < [llength $signs]} {incr cycle} {
        set change [expr {$INPUT_DELAY + ($cycle - 1) * $PERIOD}]
        lappend points [format %.6g $change] [dict get $level [lindex $signs $cycle-1]]
        lappend points [format %.6g [expr {$change + $EDGE}]] [dict get $level [lindex $signs $cycle]]
    }
    return [join $points]
}

proc ilmat::benches::fill {template values} {
    set map {}
    dict for {key value} $values {
        if {[string is double -strict $value] && ![string is integer -strict $value]} {
            set value [format %.6g $value]
        }
        lappend map @$key@ $value
    }
    set text [string map $map $template]
    if {[regexp {@[A-Z_]+@} $text token]} {
        error "template placeholder $token has no value"
    }
    return $text
}

# Trim codes that the benches run: the lowest, middle and highest
proc ilmat::benches::codes {span} {
    lassign $span bits low high
    if {$bits == 0} {
        return {mid 0}
    }
    if {$low eq ""} {
        set low 0
        set high [expr {(1 << $bits) - 1}]
    }
    return [list low $low mid [expr {1 << ($bits - 1)}] high $high]
}

# Trim ports, their sources and the lines that set one code
proc ilmat::benches::trim_values {span} {
    set bits [lindex $span 0]
    set ports {}
    set sources {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend ports trim$bit
        lappend sources "Vtrim$bit trim$bit 0 dc 0"
    }
    return [dict create TRIM_PORTS [join $ports] TRIM_SOURCES [join $sources \n]]
}

proc ilmat::benches::set_code {span code} {
    set bits [lindex $span 0]
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? {$&supply} : 0}]
        lappend lines "alter @vtrim$bit\[dc\] = $level"
    }
    return [join $lines \n]
}

# Timing of one bench with the shared trip search and cycle check filled
# in, at the middle code
proc ilmat::benches::values {bench {bits 0}} {
    set values [dict merge [timing $bench] [trim_values $bits]]
    dict set values CODE_NAME mid
    dict set values CODE [dict get [codes $bits] mid]
    dict set values SET_CODE [set_code $bits [dict get $values CODE]]
    foreach {key file} {TRIP_SEARCH trip_search.inc CYCLE_CHECK cycle_check.inc} {
        set path [ilmat::project_path templates benches $file]
        if {[catch {fill [ilmat::read_file $path] $values} text]} {
            ilmat::fail $path $text
        }
        dict set values $key $text
    }
    return $values
}

# Values of a bench that repeats its code block at the lowest, middle and
# highest code, or at the codes named in NAMES; EXTRA overrides the timing
proc ilmat::benches::code_values {bench bits {names {}} {extra {}}} {
    set timing_bench [expr {$bench eq "memory" ? "decision" : $bench}]
    set values [dict merge [timing $timing_bench] [trim_values $bits] $extra]
    set block_path [ilmat::project_path templates benches ${bench}_code.inc]
    set block [ilmat::read_file $block_path]
    set runs ""
    foreach {name code} [codes $bits] {
        if {[llength $names] && $name ni $names} {
            continue
        }
        set here [dict merge $values [dict create CODE_NAME $name CODE $code SET_CODE [set_code $bits $code]]]
        foreach {key file} {TRIP_SEARCH trip_search.inc CYCLE_CHECK cycle_check.inc} {
            set path [ilmat::project_path templates benches $file]
            if {[catch {fill [ilmat::read_file $path] $here} text]} {
                ilmat::fail $path $text
            }
            dict set here $key $text
        }
        if {[catch {fill $block $here} text]} {
            ilmat::fail $block_path $text
        }
        append runs $text
    }
    dict set values CODE_RUNS $runs
    return $values
}

# Write the benches of one design into build/DESIGN/benches
proc ilmat::benches::write {design sizing_path out_dir} {
    set sizing [ilmat::sizing::load $sizing_path $design]
    set trim [dict get $sizing trim]
    set bits [ilmat::sizing::span $trim]
    set written {}
    set texts {}
    foreach bench {decision energy} {
        set template_path [ilmat::project_path templates benches $bench.sp]
        if {[catch {
            set text [fill [ilmat::read_file $template_path] [code_values $bench $bits]]
        } message]} {
            ilmat::fail $template_path $message
        }
        dict set texts $bench $text
    }

    # The cycle-cost deck keeps the library, netlist and length for make
    set template_path [ilmat::project_path templates benches cycle_cost.sp]
    dict set texts cycle_cost [string map [list @TRIM_PORTS@ [dict get [trim_values $bits] TRIM_PORTS] \
        @TRIM_SOURCES@ [dict get [trim_values $bits] TRIM_SOURCES]] [ilmat::read_file $template_path]]

    # Write only once every bench has been filled
    dict for {bench text} $texts {
        set path [file join $out_dir $bench.sp]
        ilmat::write_file $path $text
        lappend written $path
    }
    return $written
}
