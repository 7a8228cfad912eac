# Tail capacitor verdict

namespace eval ilmat::captail {
    # The core's share of the 3 ns decision time at ss_cold, the rest being
    # left to the clock buffer and the output stage
    variable budget_ns 2.0
    variable slow_corner ss_cold
    variable slow_vcm 0.65
    variable fast_corner ff_hot
    variable fast_vcm 0.75
    variable evaluation_ns 5

    # Share of the grounded tail's charge at ff_hot that a capacitor must
    # save to be counted. Cutting the tail after the decision already saves
    # about 17 fJ of the 54 fJ of a full discharge of the four core nodes,
    # and both remove the charge that flows late in the evaluation.
    variable least_saving 0.3

    variable columns {win_um wtail_um cload_ff ctail_ff vcm_v t_ns q_fc t_fire_ps}
}

# Both corners' tables, refused where a column that the verdict reads is missing
proc ilmat::captail::tables {context} {
    variable slow_corner
    variable fast_corner
    variable columns
    foreach name [list $slow_corner $fast_corner] {
        if {![dict exists $context corners $name]} {
            error "captail: the corners have no $name"
        }
    }
    set tables [ilmat::tables::corners [dict get $context tables] captail \
        [list $slow_corner $fast_corner] [dict get $context kit]]
    dict for {corner table} $tables {
        foreach column $columns {
            if {$column ni [dict get $table columns]} {
                ilmat::fail [dict get $table file] "no column $column"
            }
        }
    }
    return $tables
}

# One column of the row at exact keys, refused where it is not a number
proc ilmat::captail::value {table point column} {
    set value [dict get [ilmat::tables::row $table $point] $column]
    if {![string is double -strict $value]} {
        ilmat::fail [dict get $table file] "$column at [join [dict values $point] /] is '$value', not a number"
    }
    return $value
}

# Smallest tail capacitor of each circuit that fires within the budget at
# the slow corner, as a dict from {win wtail cload} to {ctail t_fire}
proc ilmat::captail::firing {table} {
    variable budget_ns
    variable slow_vcm
    variable evaluation_ns
    set file [dict get $table file]
    set columns [dict get $table columns]
    set positions [lmap column {win_um wtail_um cload_ff ctail_ff vcm_v t_ns t_fire_ps} {
        lsearch -exact $columns $column
    }]
    set smallest [dict create]
    foreach row [dict get $table rows] {
        lassign [lmap position $positions {lindex $row $position}] win wtail load cap common time fire
        if {$cap == 0 || $common != $slow_vcm || $time != $evaluation_ns} {
            continue
        }
        set circuit [list $win $wtail $load]
        if {![dict exists $smallest $circuit]} {
            dict set smallest $circuit {}
        }
        if {$fire eq "-" || $fire > $budget_ns * 1e3} {
            continue
        }
        set held [dict get $smallest $circuit]
        if {$held eq "" || $cap < [lindex $held 0]} {
            dict set smallest $circuit [list $cap $fire]
        }
    }
    if {[dict size $smallest] == 0} {
        ilmat::fail $file "no rows with a tail capacitor at $slow_vcm V and $evaluation_ns ns"
    }
    return $smallest
}

# The verdict: the smallest capacitor that fires at the slow corner, its
# charge at the fast corner beside the grounded tail's, and one line. The
# circuit whose capacitor saves the largest share is reported.
proc ilmat::captail::verdict {context} {
    variable budget_ns
    variable slow_corner
    variable slow_vcm
    variable fast_corner
    variable fast_vcm
    variable evaluation_ns
    variable least_saving
    set tables [tables $context]
    set slow [dict get $tables $slow_corner]
    set fast [dict get $tables $fast_corner]

    # Compare each circuit's firing capacitor with its grounded tail
    set best ""
    dict for {circuit held} [firing $slow] {
        if {$held eq ""} {
            continue
        }
        lassign $circuit win wtail load
        lassign $held cap fire
        set point [dict create win_um $win wtail_um $wtail cload_ff $load vcm_v $fast_vcm t_ns $evaluation_ns]
        set charge [value $fast [dict replace $point ctail_ff $cap] q_fc]
        set grounded [value $fast [dict replace $point ctail_ff 0] q_fc]
        if {$grounded <= 0} {
            ilmat::fail [dict get $fast file] "the grounded tail of [join $circuit /] draws $grounded fC"
        }
        set saving [expr {1.0 - double($charge) / $grounded}]
        if {$best eq "" || $saving > [dict get $best saving]} {
            set best [dict create win_um $win wtail_um $wtail cload_ff $load ctail_ff $cap \
                t_fire_ps $fire q_fc $charge q_grounded_fc $grounded saving $saving]
        }
    }

    # Word the verdict
    set where "within [format %.1f $budget_ns] ns at $slow_corner and $slow_vcm V"
    if {$best eq ""} {
        set largest [tcl::mathfunc::max {*}[ilmat::tables::axis $slow ctail_ff]]
        return [dict create counted 0 line \
            "tail capacitor left out: none up to [format %.4g $largest] fF fires $where"]
    }
    dict with best {}
    set counted [expr {$saving >= $least_saving}]
    set line [format "tail capacitor %s: %s fF fires %s (%s ps, pair %s um, tail %s um, %s fF loads) and draws %s fC at %s and %s V against %s fC with a grounded tail, a saving of %.1f %%, %s the %.0f %% that counts" \
        [expr {$counted ? "counted" : "left out"}] $ctail_ff $where $t_fire_ps $win_um $wtail_um $cload_ff \
        $q_fc $fast_corner $fast_vcm $q_grounded_fc [expr {$saving * 100}] \
        [expr {$counted ? "at least" : "below"}] [expr {$least_saving * 100}]]
    return [dict replace $best counted $counted line $line]
}
