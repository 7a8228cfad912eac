# Trim search model

namespace eval ilmat::search {
    # Offset rows of the limits file: both rows at 2.0 mV on 40 samples
    variable limit_mv 2.0
    variable dies 40

    # Doubled-LSB fault must raise the 3sigma to this to be caught with margin
    variable caught_mv 2.5

    # Trimmed 3sigma must stay this factor under its row
    variable margin 1.25

    # Share of sample sets that must meet the worst row at the ceiling
    variable worst_share 0.9

    # Sample sets: for choosing a split, for the pooled 3sigma of the doubled
    # fault, and for the rows at the ceiling and in the fault predictions
    variable split_sets 100
    variable fault_sets 100
    variable row_sets 400

    # LSB interval of the bounds and its bisection. The interval starts where
    # the code range reaches 4.5 sigma of the die offset on either side,
    # because below that saturation raises every 3sigma again.
    variable range_sigmas 4.5
    variable bisection_steps 10

    # Unit Gaussians by seed and count
    variable normals_cache [dict create]
}

# Input checks

proc ilmat::search::number {name value least {strict 0}} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "search: $name '$value' is not a number"
    }
    if {$strict && $value <= $least} {
        error "search: $name $value is not above $least"
    }
    if {$value < $least} {
        error "search: $name $value is under $least"
    }
    return $value
}

proc ilmat::search::whole {name value least {most ""}} {
    if {![string is entier -strict $value]} {
        error "search: $name '$value' is not a whole number"
    }
    if {$value < $least || ($most ne "" && $value > $most)} {
        if {$most eq ""} {
            error "search: $name $value is under $least"
        }
        error "search: $name $value is not within $least to $most"
    }
    return [expr {$value}]
}

# Averaging window of the tracking phase, or an error if it is under two steps
proc ilmat::search::window {bits split budget} {
    whole bits $bits 2 30
    whole budget $budget 1
    whole split $split 1 $bits
    set travel [expr {$split < $bits ? 1 << ($bits - $split - 1) : 1}]
    set window [expr {$budget - $split - $travel}]
    if {$window < 2} {
        error "search: split $split of $bits bits leaves $window of $budget decisions to average, under 2"
    }
    return $window
}

proc ilmat::search::numbers {name values} {
    if {[catch {llength $values}]} {
        error "search: the $name are not a list"
    }
    foreach value $values {
        number "one of the $name" $value -Inf
    }
    return $values
}

# Random numbers

# Mix a seed into a nonzero xorshift state
proc ilmat::search::state {seed} {
    whole seed $seed 0 4294967295
    set x [expr {($seed + 0x9E3779B9) & 0xFFFFFFFF}]
    set x [expr {(($x ^ ($x >> 16)) * 0x85EBCA6B) & 0xFFFFFFFF}]
    set x [expr {(($x ^ ($x >> 13)) * 0xC2B2AE35) & 0xFFFFFFFF}]
    set x [expr {$x ^ ($x >> 16)}]
    return [expr {$x == 0 ? 0x6D2B79F5 : $x}]
}

# COUNT unit Gaussians of one seed, by Box-Muller on a 32-bit xorshift
proc ilmat::search::normals {count seed} {
    variable normals_cache
    set key [list $seed $count]
    if {[dict exists $normals_cache $key]} {
        return [dict get $normals_cache $key]
    }
    set x [state $seed]
    set values {}
    set turn [expr {2.0 * acos(-1.0)}]
    while {[llength $values] < $count} {
        set x [expr {$x ^ (($x << 13) & 0xFFFFFFFF)}]
        set x [expr {$x ^ ($x >> 17)}]
        set x [expr {$x ^ (($x << 5) & 0xFFFFFFFF)}]
        set first [expr {$x / 4294967296.0}]
        set x [expr {$x ^ (($x << 13) & 0xFFFFFFFF)}]
        set x [expr {$x ^ ($x >> 17)}]
        set x [expr {$x ^ (($x << 5) & 0xFFFFFFFF)}]
        set angle [expr {$turn * $x / 4294967296.0}]
        set radius [expr {sqrt(-2.0 * log($first))}]
        lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    set values [lrange $values 0 $count-1]
    dict set normals_cache $key $values
    return $values
}

# Seeds of the die offsets and of the decision noise of seed set INDEX
proc ilmat::search::seeds {index} {
    return [list [expr {2 * $index}] [expr {2 * $index + 1}]]
}

proc ilmat::search::offsets {sigma count seed {shift 0.0}} {
    number sigma $sigma 0
    whole count $count 0
    number shift $shift -Inf
    return [lmap z [normals $count $seed] {expr {$shift + $sigma * $z}}]
}

# Search

# Residual trip point of each die, drawing BUDGET normals per die in order
proc ilmat::search::settle {lsb bits noise split budget offsets normals} {
    set top [expr {(1 << $bits) - 1}]
    set centre [expr {$top / 2.0}]
    set lower [expr {$bits - $split}]
    set middle [expr {$lower > 0 ? 1 << ($lower - 1) : 0}]
    set travel [expr {$lower > 0 ? $middle : 1}]
    set tracking [expr {$budget - $split}]
    set window [expr {$tracking - $travel}]
    set index 0
    set residuals {}
    foreach offset $offsets {

        # Take the upper bits by successive approximation
        set code 0
        for {set bit [expr {$bits - 1}]} {$bit >= $lower} {incr bit -1} {
            set trial [expr {$code | (1 << $bit)}]
            if {0.0 > $offset + $lsb * ($trial - $centre) + $noise * [lindex $normals $index]} {
                set code $trial
            }
            incr index
        }
        set code [expr {$code | $middle}]

        # Track one code a step and average the codes at which the last decisions were taken
        set sum 0
        for {set step 1} {$step <= $tracking} {incr step} {
            if {$step > $travel} {
                incr sum $code
            }
            if {0.0 > $offset + $lsb * ($code - $centre) + $noise * [lindex $normals $index]} {
                if {$code < $top} {
                    incr code
                }
            } elseif {$code > 0} {
                incr code -1
            }
            incr index
        }
        set kept [expr {(2 * $sum + $window) / (2 * $window)}]
        lappend residuals [expr {$offset + $lsb * ($kept - $centre)}]
    }
    return $residuals
}

proc ilmat::search::run {lsb bits noise split budget offsets seed} {
    number lsb $lsb 0 1
    number noise $noise 0
    window $bits $split $budget
    numbers offsets $offsets
    set normals [normals [expr {[llength $offsets] * $budget}] $seed]
    return [settle $lsb $bits $noise $split $budget $offsets $normals]
}

# Figures

proc ilmat::search::statistics {residuals} {
    numbers residuals $residuals
    set count [llength $residuals]
    if {$count < 2} {
        error "search: statistics need at least 2 residuals, not $count"
    }
    set sum 0.0
    set worst 0.0
    foreach value $residuals {
        set sum [expr {$sum + $value}]
        set worst [expr {max($worst, abs($value))}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $residuals {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set three_sigma [expr {3.0 * sqrt($squares / ($count - 1))}]
    return [dict create three_sigma $three_sigma worst $worst mean $mean]
}

proc ilmat::search::median {values} {
    set values [lsort -real $values]
    set count [llength $values]
    set half [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $values $half]
    }
    return [expr {([lindex $values $half-1] + [lindex $values $half]) / 2.0}]
}

# Residuals of the dies of seed set INDEX
proc ilmat::search::sample {lsb bits noise split budget spread shift index} {
    variable dies
    lassign [seeds $index] offset_seed noise_seed
    set offsets [lmap z [normals $dies $offset_seed] {expr {$shift + $spread * $z}}]
    return [settle $lsb $bits $noise $split $budget $offsets [normals [expr {$dies * $budget}] $noise_seed]]
}

proc ilmat::search::predict {lsb bits noise split budget sigma sets {shift 0.0} {extra 0.0}} {
    variable limit_mv
    number lsb $lsb 0 1
    number noise $noise 0
    number sigma $sigma 0
    number shift $shift -Inf
    number "extra sigma" $extra 0
    whole sets $sets 1
    window $bits $split $budget
    set spread [expr {hypot($sigma, $extra)}]

    # Score each seed set against both rows
    set pooled {}
    set three_sigmas {}
    set worsts {}
    set passes {three_sigma 0 worst 0 both 0}
    for {set index 1} {$index <= $sets} {incr index} {
        set residuals [sample $lsb $bits $noise $split $budget $spread $shift $index]
        lappend pooled {*}$residuals
        set figures [statistics $residuals]
        set three_sigma [dict get $figures three_sigma]
        set worst [dict get $figures worst]
        lappend three_sigmas $three_sigma
        lappend worsts $worst
        dict incr passes three_sigma [expr {$three_sigma <= $limit_mv}]
        dict incr passes worst [expr {$worst <= $limit_mv}]
        dict incr passes both [expr {$three_sigma <= $limit_mv && $worst <= $limit_mv}]
    }

    # Pool every die and take out the quantisation
    set figures [statistics $pooled]
    set pooled_three_sigma [dict get $figures three_sigma]
    set variance [expr {($pooled_three_sigma / 3.0) ** 2}]
    set sigma_s [expr {sqrt(max(0.0, $variance - $lsb * $lsb / 12.0))}]

    return [dict create sets $sets \
        three_sigma_pass [expr {double([dict get $passes three_sigma]) / $sets}] \
        worst_pass [expr {double([dict get $passes worst]) / $sets}] \
        both_pass [expr {double([dict get $passes both]) / $sets}] \
        three_sigma_median [median $three_sigmas] \
        worst_median [median $worsts] \
        pooled_three_sigma $pooled_three_sigma \
        pooled_mean [dict get $figures mean] \
        sigma_s $sigma_s]
}

# Split choice

# Order two candidates {split prediction}: the better first
proc ilmat::search::rank {first second} {
    variable limit_mv
    set keys {}
    foreach candidate [list $first $second] {
        set prediction [dict get $candidate prediction]
        set passing [expr {min([dict get $prediction three_sigma_pass], [dict get $prediction worst_pass])}]
        set margin [expr {$limit_mv - max([dict get $prediction three_sigma_median], [dict get $prediction worst_median])}]
        lappend keys [list $passing $margin [dict get $candidate split]]
    }
    lassign $keys a b
    foreach i {0 1} {
        if {[lindex $a $i] != [lindex $b $i]} {
            return [expr {[lindex $a $i] > [lindex $b $i] ? -1 : 1}]
        }
    }
    return [expr {[lindex $a 2] < [lindex $b 2] ? -1 : [lindex $a 2] > [lindex $b 2]}]
}

proc ilmat::search::choose {candidates} {
    if {[llength $candidates] == 0} {
        error "search: no split to choose from"
    }
    return [lindex [lsort -command ilmat::search::rank $candidates] 0]
}

proc ilmat::search::best_split {lsb bits noise budget sigma} {
    variable split_sets
    whole bits $bits 2 30
    set candidates {}
    for {set split 1} {$split <= $bits} {incr split} {
        if {[catch {window $bits $split $budget}]} {
            continue
        }
        set prediction [predict $lsb $bits $noise $split $budget $sigma $split_sets]
        lappend candidates [dict create split $split prediction $prediction]
    }
    if {[llength $candidates] == 0} {
        error "search: no split of $bits bits leaves 2 of $budget decisions to average"
    }
    return [choose $candidates]
}

# LSB bounds

# Best split at LSB, and whether the doubled-LSB fault is caught with it
proc ilmat::search::floor_met {lsb bits noise budget sigma} {
    variable fault_sets
    variable caught_mv
    set split [dict get [best_split $lsb $bits $noise $budget $sigma] split]
    set prediction [predict [expr {2.0 * $lsb}] $bits $noise $split $budget $sigma $fault_sets]
    return [list [expr {[dict get $prediction pooled_three_sigma] >= $caught_mv}] $split]
}

# Best split at LSB, and whether the trimmed offset keeps both rows with margin
proc ilmat::search::ceiling_met {lsb bits noise budget sigma} {
    variable row_sets
    variable limit_mv
    variable margin
    variable worst_share
    set split [dict get [best_split $lsb $bits $noise $budget $sigma] split]
    set prediction [predict $lsb $bits $noise $split $budget $sigma $row_sets]
    set met [expr {[dict get $prediction pooled_three_sigma] <= $limit_mv / $margin
        && [dict get $prediction worst_pass] >= $worst_share}]
    return [list $met $split]
}

# Bisect for the bound of TEST between LOW and HIGH, where MET_AT names the
# end at which TEST is met; return the last LSB found met and its split
proc ilmat::search::bisect {test low high met_at arguments} {
    variable bisection_steps
    lassign [$test $low {*}$arguments] low_met low_split
    lassign [$test $high {*}$arguments] high_met high_split
    if {$met_at eq "high"} {
        if {$low_met} {
            return [list $low $low_split]
        }
        if {!$high_met} {
            return [list Inf {}]
        }
    } else {
        if {!$low_met} {
            return [list 0.0 {}]
        }
        if {$high_met} {
            return [list $high $high_split]
        }
    }
    for {set step 0} {$step < $bisection_steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        lassign [$test $middle {*}$arguments] met split
        if {$met == ($met_at eq "high")} {
            set high $middle
            set high_split $split
        } else {
            set low $middle
            set low_split $split
        }
    }
    return [expr {$met_at eq "high" ? [list $high $high_split] : [list $low $low_split]}]
}

proc ilmat::search::bounds {bits noise budget sigma} {
    variable range_sigmas
    variable limit_mv
    whole bits $bits 2 30
    whole budget $budget 1
    number noise $noise 0
    number sigma $sigma 0 1
    set low [expr {2.0 * $range_sigmas * $sigma / ((1 << $bits) - 1)}]
    set high [expr {2.0 * $limit_mv}]
    set arguments [list $bits $noise $budget $sigma]

    if {$low >= $high} {
        return [dict create floor Inf ceiling 0.0 floor_split {} ceiling_split {} interval [list $low $high] \
            reason "$bits bits cover $range_sigmas sigma of $sigma mV only with an LSB of [format %.3f $low] mV or more"]
    }
    lassign [bisect floor_met $low $high high $arguments] floor floor_split
    lassign [bisect ceiling_met $low $high low $arguments] ceiling ceiling_split

    set reason {}
    if {$floor == Inf} {
        set reason "the doubled-LSB fault stays under its catch up to an LSB of [format %.3f $high] mV"
    } elseif {$ceiling == 0.0} {
        set reason "the trimmed offset misses its margin already at an LSB of [format %.3f $low] mV"
    } elseif {$floor > $ceiling} {
        set reason "no LSB meets both: the floor [format %.3f $floor] mV is over the ceiling [format %.3f $ceiling] mV"
    }
    return [dict create floor $floor ceiling $ceiling floor_split $floor_split ceiling_split $ceiling_split \
        interval [list $low $high] reason $reason]
}

proc ilmat::search::check_lsb {lsb floor ceiling} {
    number lsb $lsb 0 1
    number floor $floor 0
    if {![string is double -strict $ceiling] || $ceiling != $ceiling} {
        error "search: ceiling '$ceiling' is not a number"
    }
    if {$lsb < $floor} {
        return "LSB [format %.3f $lsb] mV is under the floor [format %.3f $floor] mV, where a doubled LSB would pass the 3sigma row unseen"
    }
    if {$lsb > $ceiling} {
        return "LSB [format %.3f $lsb] mV is over the ceiling [format %.3f $ceiling] mV, where the trimmed offset loses its margin to the 2.0 mV rows"
    }
    return {}
}

# Planted faults

proc ilmat::search::faults {lsb bits noise split budget sigma halved_shift halved_extra} {
    variable row_sets
    variable limit_mv
    number lsb $lsb 0 1
    set doubled [expr {2.0 * $lsb}]
    set cases [list \
        nominal [list $lsb 0.0 0.0] \
        doubled_lsb [list $doubled 0.0 0.0] \
        halved_width [list $lsb $halved_shift $halved_extra]]
    set result {}
    foreach {name case} $cases {
        lassign $case step shift extra
        set prediction [predict $step $bits $noise $split $budget $sigma $row_sets $shift $extra]
        set spread [expr {hypot($sigma, $extra)}]
        set figures [statistics [sample $step $bits $noise $split $budget $spread $shift 1]]
        set three_sigma [dict get $figures three_sigma]
        set worst [dict get $figures worst]
        set entry [dict create three_sigma $three_sigma worst $worst]
        if {$name eq "nominal"} {
            dict set entry pass [expr {$three_sigma <= $limit_mv && $worst <= $limit_mv}]
            dict set entry pass_fraction [dict get $prediction both_pass]
        } else {
            dict set entry caught [expr {$three_sigma > $limit_mv}]
            dict set entry caught_fraction [expr {1.0 - [dict get $prediction three_sigma_pass]}]
        }
        dict set result $name $entry
    }
    return $result
}
