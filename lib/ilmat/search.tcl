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

    # Range of the clamped code in untrimmed offset sigmas, and the LSB
    # interval of the bounds with its bisection
    variable range_sigmas 4.5
    variable least_lsb 0.25
    variable bisection_steps 6

    # Best splits already chosen, by their arguments
    variable split_cache [dict create]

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

# Bits, lowest and highest code of a clamp that keeps CODES codes centred
# on the full code. The count is even, because the full code's middle lies
# between two codes.
proc ilmat::search::clamp {codes} {
    whole codes $codes 2 [expr {1 << 30}]
    if {$codes % 2} {
        error "search: codes $codes is odd, so they cannot lie centred on the full code"
    }
    set bits 2
    while {(1 << $bits) < $codes} {
        incr bits
    }
    set low [expr {((1 << $bits) - $codes) / 2}]
    return [dict create bits $bits low $low high [expr {(1 << $bits) - 1 - $low}]]
}

# Fewest codes whose clamp reaches REACH mV on either side at LSB
proc ilmat::search::covering {lsb reach} {
    number lsb $lsb 0 1
    number reach $reach 0
    set codes [expr {int(ceil(2.0 * $reach / $lsb * (1 - 1e-12))) + 1}]
    return [expr {max(2, $codes + $codes % 2)}]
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

# Residual trip point of each die, drawing BUDGET normals per die in order.
# The DAC takes every trial code within the clamp, so a code beyond it
# acts as the clamp's end.
proc ilmat::search::settle {lsb codes noise split budget offsets normals} {
    set space [clamp $codes]
    set bits [dict get $space bits]
    set low [dict get $space low]
    set high [dict get $space high]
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
            set applied [expr {min(max($trial, $low), $high)}]
            if {0.0 > $offset + $lsb * ($applied - $centre) + $noise * [lindex $normals $index]} {
                set code $trial
            }
            incr index
        }
        set code [expr {min(max($code | $middle, $low), $high)}]

        # Track one code a step and average the codes at which the last decisions were taken
        set sum 0
        for {set step 1} {$step <= $tracking} {incr step} {
            if {$step > $travel} {
                incr sum $code
            }
            if {0.0 > $offset + $lsb * ($code - $centre) + $noise * [lindex $normals $index]} {
                if {$code < $high} {
                    incr code
                }
            } elseif {$code > $low} {
                incr code -1
            }
            incr index
        }
        set kept [expr {(2 * $sum + $window) / (2 * $window)}]
        lappend residuals [expr {$offset + $lsb * ($kept - $centre)}]
    }
    return $residuals
}

proc ilmat::search::run {lsb codes noise split budget offsets seed} {
    number lsb $lsb 0 1
    number noise $noise 0
    window [dict get [clamp $codes] bits] $split $budget
    numbers offsets $offsets
    set normals [normals [expr {[llength $offsets] * $budget}] $seed]
    return [settle $lsb $codes $noise $split $budget $offsets $normals]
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
proc ilmat::search::sample {lsb codes noise split budget spread shift index} {
    variable dies
    lassign [seeds $index] offset_seed noise_seed
    set offsets [lmap z [normals $dies $offset_seed] {expr {$shift + $spread * $z}}]
    return [settle $lsb $codes $noise $split $budget $offsets [normals [expr {$dies * $budget}] $noise_seed]]
}

proc ilmat::search::predict {lsb codes noise split budget sigma sets {shift 0.0} {extra 0.0}} {
    variable limit_mv
    number lsb $lsb 0 1
    number noise $noise 0
    number sigma $sigma 0
    number shift $shift -Inf
    number "extra sigma" $extra 0
    whole sets $sets 1
    window [dict get [clamp $codes] bits] $split $budget
    set spread [expr {hypot($sigma, $extra)}]

    # Score each seed set against both rows
    set pooled {}
    set three_sigmas {}
    set worsts {}
    set passes {three_sigma 0 worst 0 both 0}
    for {set index 1} {$index <= $sets} {incr index} {
        set residuals [sample $lsb $codes $noise $split $budget $spread $shift $index]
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

proc ilmat::search::best_split {lsb codes noise budget sigma} {
    variable split_sets
    variable split_cache
    set key [list $lsb $codes $noise $budget $sigma]
    if {[dict exists $split_cache $key]} {
        return [dict get $split_cache $key]
    }
    set bits [dict get [clamp $codes] bits]
    set candidates {}
    for {set split 1} {$split <= $bits} {incr split} {
        if {[catch {window $bits $split $budget}]} {
            continue
        }
        set prediction [predict $lsb $codes $noise $split $budget $sigma $split_sets]
        lappend candidates [dict create split $split prediction $prediction]
    }
    if {[llength $candidates] == 0} {
        error "search: no split of $bits bits leaves 2 of $budget decisions to average"
    }
    set best [choose $candidates]
    dict set split_cache $key $best
    return $best
}

# LSB bounds. The clamp follows the LSB: at every LSB tried, the search
# keeps the fewest codes that reach the range.

# Best split at LSB, and whether the doubled-LSB fault is caught with it
proc ilmat::search::floor_met {lsb noise budget sigma reach} {
    variable fault_sets
    variable caught_mv
    set codes [covering $lsb $reach]
    set split [dict get [best_split $lsb $codes $noise $budget $sigma] split]
    set prediction [predict [expr {2.0 * $lsb}] $codes $noise $split $budget $sigma $fault_sets]
    return [list [expr {[dict get $prediction pooled_three_sigma] >= $caught_mv}] $split]
}

# Best split at LSB, and whether the trimmed offset keeps both rows with margin
proc ilmat::search::ceiling_met {lsb noise budget sigma reach} {
    variable row_sets
    variable limit_mv
    variable margin
    variable worst_share
    set codes [covering $lsb $reach]
    set split [dict get [best_split $lsb $codes $noise $budget $sigma] split]
    set prediction [predict $lsb $codes $noise $split $budget $sigma $row_sets]
    set met [expr {[dict get $prediction pooled_three_sigma] <= $limit_mv / $margin
        && [dict get $prediction worst_pass] >= $worst_share}]
    return [list $met $split]
}

# LSBs at which the bounds are looked for, from the highest down, a
# quarter of an octave apart
proc ilmat::search::ladder {} {
    variable least_lsb
    variable limit_mv
    set rungs {}
    set lsb [expr {2.0 * $limit_mv}]
    while {$lsb >= $least_lsb * (1 - 1e-9)} {
        lappend rungs $lsb
        set lsb [expr {$lsb / pow(2.0, 0.25)}]
    }
    return $rungs
}

# Walk TEST down the ladder to the first rung whose verdict differs from
# the top's, and bisect between that rung and the one above it. Returns
# the top's verdict and the LSB and split at the met side of the turn, or
# no LSB where the verdict never turns. A small LSB takes more bits and
# leaves fewer decisions to average, so the rows can be missed again
# below the ceiling, and a walk from the top finds the upper turn.
proc ilmat::search::edge {test arguments} {
    variable bisection_steps
    set rungs [ladder]
    set upper [lindex $rungs 0]
    lassign [$test $upper {*}$arguments] top_met upper_split
    foreach lower [lrange $rungs 1 end] {
        lassign [$test $lower {*}$arguments] lower_met lower_split
        if {$lower_met != $top_met} {
            for {set step 0} {$step < $bisection_steps} {incr step} {
                set middle [expr {sqrt($lower * $upper)}]
                lassign [$test $middle {*}$arguments] met split
                if {$met == $lower_met} {
                    set lower $middle
                    set lower_split $split
                } else {
                    set upper $middle
                    set upper_split $split
                }
            }
            if {$top_met} {
                return [list $top_met $upper $upper_split]
            }
            return [list $top_met $lower $lower_split]
        }
        set upper $lower
        set upper_split $lower_split
    }
    return [list $top_met "" {}]
}

# Floor and ceiling of the LSB at one corner, where the clamp must reach
# REACH mV on either side, by default the range's sigmas of SIGMA
proc ilmat::search::bounds {noise budget sigma {reach ""}} {
    variable range_sigmas
    variable least_lsb
    whole budget $budget 1
    number noise $noise 0
    number sigma $sigma 0 1
    if {$reach eq ""} {
        set reach [expr {$range_sigmas * $sigma}]
    }
    number reach $reach 0 1
    set arguments [list $noise $budget $sigma $reach]
    set rungs [ladder]
    set top [lindex $rungs 0]
    set least [lindex $rungs end]

    # Doubled-LSB fault caught from the floor up
    lassign [edge floor_met $arguments] met floor floor_split
    if {!$met} {
        set floor Inf
    } elseif {$floor eq ""} {
        set floor $least
        set floor_split [lindex [floor_met $least {*}$arguments] 1]
    }

    # Both rows kept with margin up to the ceiling
    lassign [edge ceiling_met $arguments] met ceiling ceiling_split
    if {$met} {
        set ceiling $top
        set ceiling_split [lindex [ceiling_met $top {*}$arguments] 1]
    } elseif {$ceiling eq ""} {
        set ceiling 0.0
    }

    set reason {}
    if {$floor == Inf} {
        set reason "the doubled-LSB fault stays under its catch up to an LSB of [format %.3f $top] mV"
    } elseif {$ceiling == 0.0} {
        set reason "the trimmed offset misses its margin at every LSB from [format %.3f $least] to [format %.3f $top] mV"
    } elseif {$floor > $ceiling} {
        set reason "no LSB meets both: the floor [format %.3f $floor] mV is over the ceiling [format %.3f $ceiling] mV"
    }
    return [dict create floor $floor ceiling $ceiling floor_split $floor_split ceiling_split $ceiling_split \
        interval [list $least $top] reach $reach reason $reason]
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

proc ilmat::search::faults {lsb codes noise split budget sigma halved_shift halved_extra} {
    variable row_sets
    variable limit_mv
    number lsb $lsb 0 1
    number "halved-width shift" $halved_shift -Inf
    number "halved-width extra sigma" $halved_extra 0
    set doubled [expr {2.0 * $lsb}]
    set cases [list \
        nominal [list $lsb 0.0 0.0] \
        doubled_lsb [list $doubled 0.0 0.0] \
        halved_width [list $lsb $halved_shift $halved_extra]]
    set result {}
    foreach {name case} $cases {
        lassign $case step shift extra
        set prediction [predict $step $codes $noise $split $budget $sigma $row_sets $shift $extra]
        set spread [expr {hypot($sigma, $extra)}]
        set figures [statistics [sample $step $codes $noise $split $budget $spread $shift 1]]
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
