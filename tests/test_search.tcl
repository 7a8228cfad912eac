# Trim search model: hand checks, bounds, clamp, split choice, seeds, faults, input

test "with no noise the trimmed spread is that of one LSB" {
    set offsets [ilmat::search::offsets 5.8 2000 21]
    foreach lsb {1.0 1.6} {
        set residuals [ilmat::search::run $lsb 64 0.0 4 16 $offsets 22]
        set three_sigma [dict get [ilmat::search::statistics $residuals] three_sigma]
        set expected [expr {3.0 / sqrt(12.0) * $lsb}]
        check {abs($three_sigma / $expected - 1.0) < 0.05} "LSB $lsb mV: 3sigma $three_sigma mV, not $expected"
    }
}

test "with no noise the floor is where a doubled LSB spreads to 2.5 mV" {
    set bounds [ilmat::search::bounds 0.0 16 5.8]
    set expected [expr {2.5 / (2.0 * 3.0 / sqrt(12.0))}]
    set floor [dict get $bounds floor]
    check {abs($floor / $expected - 1.0) < 0.03} "floor $floor mV, not $expected"
}

# Split 3 leaves an odd window of 9, whose dither between two codes keeps
# the lower one on every other code, so it is left out here
test "a die at a code's trip point ends there with no noise" {
    set lsb 1.6
    foreach split {2 4 5 6} {
        for {set code 0} {$code < 64} {incr code} {
            set offset [expr {-($lsb * ($code - 31.5))}]
            set residual [lindex [ilmat::search::run $lsb 64 0.0 $split 16 [list $offset] 5] 0]
            check {$residual == 0.0} "split $split, code $code: residual $residual mV"
        }
    }
}

test "an LSB just past either bound is refused, one just inside kept" {
    set bounds [ilmat::search::bounds 0.67 16 5.8]
    set floor [dict get $bounds floor]
    set ceiling [dict get $bounds ceiling]
    check {$floor * 1.02 < $ceiling * 0.98} "no room between floor $floor and ceiling $ceiling mV"

    # Refuse and keep by the bounds
    check {[string match "*under the floor*" [ilmat::search::check_lsb [expr {$floor * 0.98}] $floor $ceiling]]} "kept 2 % under the floor"
    check {[ilmat::search::check_lsb [expr {$floor * 1.02}] $floor $ceiling] eq ""} "refused 2 % over the floor"
    check {[string match "*over the ceiling*" [ilmat::search::check_lsb [expr {$ceiling * 1.02}] $floor $ceiling]]} "kept 2 % over the ceiling"
    check {[ilmat::search::check_lsb [expr {$ceiling * 0.98}] $floor $ceiling] eq ""} "refused 2 % under the ceiling"

    # Confirm each criterion changes across its bound
    set arguments {0.67 16 5.8 26.1}
    check {![lindex [ilmat::search::floor_met [expr {$floor * 0.98}] {*}$arguments] 0]} "doubled LSB caught 2 % under the floor"
    check {[lindex [ilmat::search::floor_met [expr {$floor * 1.02}] {*}$arguments] 0]} "doubled LSB missed 2 % over the floor"
    check {![lindex [ilmat::search::ceiling_met [expr {$ceiling * 1.02}] {*}$arguments] 0]} "margin kept 2 % over the ceiling"
    check {[lindex [ilmat::search::ceiling_met [expr {$ceiling * 0.98}] {*}$arguments] 0]} "margin lost 2 % under the ceiling"
}

test "bounds that cross say so" {
    set bounds [ilmat::search::bounds 1.14 16 5.8]
    set floor [dict get $bounds floor]
    set ceiling [dict get $bounds ceiling]
    check {$floor > $ceiling} "floor $floor mV is not over ceiling $ceiling mV"
    check {[string match "no LSB meets both*" [dict get $bounds reason]]} "reason: [dict get $bounds reason]"
}

# A candidate split with the figures that the choice reads
proc split_candidate {split three_sigma_pass worst_pass three_sigma_median worst_median} {
    return [dict create split $split prediction [dict create \
        three_sigma_pass $three_sigma_pass worst_pass $worst_pass \
        three_sigma_median $three_sigma_median worst_median $worst_median]]
}

test "the split choice takes the better candidate, in both orders" {
    set pairs [list \
        [split_candidate 4 0.9 0.95 1.8 1.7] [split_candidate 3 0.7 0.99 1.5 1.4] \
        [split_candidate 5 0.8 0.9 1.6 1.7] [split_candidate 2 0.8 0.85 1.8 1.9] \
        [split_candidate 3 0.8 0.9 1.6 1.7] [split_candidate 5 0.8 0.9 1.6 1.7]]
    foreach {better worse} $pairs {
        foreach order [list [list $better $worse] [list $worse $better]] {
            set chosen [dict get [ilmat::search::choose $order] split]
            check {$chosen == [dict get $better split]} "chose split $chosen over [dict get $better split]"
        }
    }
}

test "the same seed repeats the residuals, another seed changes them" {
    set offsets [ilmat::search::offsets 5.8 40 31]
    set first [ilmat::search::run 1.6 64 1.14 4 16 $offsets 32]

    # Draw again from a cleared cache with the global generator moved
    set ilmat::search::normals_cache [dict create]
    expr {srand(99)}
    expr {rand()}
    check {[ilmat::search::offsets 5.8 40 31] eq $offsets} "offsets changed"
    check {[ilmat::search::run 1.6 64 1.14 4 16 $offsets 32] eq $first} "residuals changed"

    check {[ilmat::search::run 1.6 64 1.14 4 16 $offsets 33] ne $first} "another seed gave the same residuals"
    check {[ilmat::search::offsets 5.8 40 30] ne $offsets} "another seed gave the same offsets"
}

test "a die beyond the range ends at a code end" {
    set lsb 1.6
    set half_range [expr {$lsb * 63 / 2.0}]
    foreach offset {200.0 -200.0} {
        set residual [lindex [ilmat::search::run $lsb 64 1.14 4 16 [list $offset] 41] 0]
        set expected [expr {$offset > 0 ? $offset - $half_range : $offset + $half_range}]
        check {abs($residual - $expected) < 1e-9} "offset $offset mV: residual $residual, not $expected"
    }
}

test "the clamp keeps the fewest codes that reach the range, centred on the full code" {
    # 26.1 mV at 1.3 mV needs 40.2 steps, so 41 steps and an even 42 codes
    check {[ilmat::search::covering 1.3 26.1] == 42} "covering [ilmat::search::covering 1.3 26.1]"
    check {[ilmat::search::covering 1.3 26.0] == 42} "exactly 40 steps: [ilmat::search::covering 1.3 26.0]"
    check {[ilmat::search::covering 1.3 26.01] == 42} "just past 40 steps: [ilmat::search::covering 1.3 26.01]"
    check {[ilmat::search::covering 1.3 26.66] == 44} "just past 41 steps: [ilmat::search::covering 1.3 26.66]"
    foreach {codes bits low high} {42 6 11 52 64 6 0 63 66 7 31 96 4 2 0 3} {
        set space [ilmat::search::clamp $codes]
        check {$space eq [list bits $bits low $low high $high]} "$codes codes: $space"
    }
}

test "a die beyond the clamp ends at the clamp's end, one inside it is trimmed" {
    set lsb 1.3
    foreach noise {0.0 1.14} {
        foreach offset {60.0 -60.0 26.0 -26.0} {
            set residual [lindex [ilmat::search::run $lsb 42 $noise 4 16 [list $offset] 41] 0]
            # Codes 11 to 52 around 31.5 reach 20.5 LSB on either side
            set end [expr {$offset > 0 ? $offset - 20.5 * $lsb : $offset + 20.5 * $lsb}]
            if {abs($offset) > 30} {
                check {abs($residual - $end) < 1e-9} "noise $noise, offset $offset mV: residual $residual, not $end"
            } else {
                check {abs($residual) <= $lsb / 2 + 3 * $noise + 1e-9} "noise $noise, offset $offset mV: residual $residual"
            }
        }
    }
}

test "a doubled LSB inside the bounds is caught" {
    set faults [ilmat::search::faults 1.3 42 0.67 4 16 5.8 0.0 0.0]
    lassign [ilmat::search::seeds 1] offset_seed noise_seed
    set residuals [ilmat::search::run 1.3 42 0.67 4 16 [ilmat::search::offsets 5.8 40 $offset_seed] $noise_seed]
    set expected [dict get [ilmat::search::statistics $residuals] three_sigma]
    check {[dict get $faults nominal three_sigma] == $expected} "nominal 3sigma [dict get $faults nominal three_sigma], not $expected"
    check {[dict get $faults nominal pass_fraction] >= 0.9} "nominal passes in [dict get $faults nominal pass_fraction] of the sets"
    check {[dict get $faults doubled_lsb caught_fraction] >= 0.9} "doubled LSB caught in [dict get $faults doubled_lsb caught_fraction] of the sets"
}

# Differences between the halved-width case of ilmat::search::faults and
# the same seeds run here: each set's dies drawn from the unit normals,
# moved by the shift and spread by the widened sigma, then searched
proc halved_width_misfits {lsb codes noise split sigma shift extra} {
    set budget 16
    set faults [ilmat::search::faults $lsb $codes $noise $split $budget $sigma $shift $extra]
    set found [dict get $faults halved_width]
    set spread [expr {sqrt($sigma * $sigma + $extra * $extra)}]
    set caught 0
    set sets $ilmat::search::row_sets
    for {set index 1} {$index <= $sets} {incr index} {
        set offsets [lmap z [ilmat::search::normals 40 [expr {2 * $index}]] {expr {$shift + $spread * $z}}]
        set residuals [ilmat::search::run $lsb $codes $noise $split $budget $offsets [expr {2 * $index + 1}]]
        set figures [ilmat::search::statistics $residuals]
        if {$index == 1} {
            set first $figures
        }
        incr caught [expr {[dict get $figures three_sigma] > 2.0}]
    }
    set misfits {}
    foreach key {three_sigma worst} {
        if {abs([dict get $found $key] - [dict get $first $key]) > 1e-9} {
            lappend misfits "$key [dict get $found $key], here [dict get $first $key]"
        }
    }
    set fraction [expr {double($caught) / $sets}]
    if {abs([dict get $found caught_fraction] - $fraction) > 1e-9} {
        lappend misfits "caught in [dict get $found caught_fraction] of the sets, here $fraction"
    }
    if {[dict get $found caught] != ([dict get $first three_sigma] > 2.0)} {
        lappend misfits "set 1 caught [dict get $found caught]"
    }
    return [list $misfits [dict get $found caught_fraction]]
}

test "a halved width is predicted on the same seeds as a search run here" {
    # 6 bits clamped to 42 codes reach 26.65 mV, so a 20 mV shift saturates
    # most dies; the full 64 codes reach 40.95 mV and absorb it
    lassign [halved_width_misfits 1.3 42 0.67 4 5.8 20.0 3.0] misfits clamped
    check {$misfits eq ""} "clamped: [join $misfits {; }]"
    lassign [halved_width_misfits 1.3 64 0.67 4 5.8 20.0 3.0] misfits full
    check {$misfits eq ""} "full code: [join $misfits {; }]"
    puts -nonewline "(caught in [format %.0f [expr {100 * $clamped}]] % of the sets clamped, [format %.0f [expr {100 * $full}]] % with the full code) "
    check {$clamped >= 0.9} "clamped code catches a 20 mV shift in only $clamped of the sets"
    check {$full < $clamped} "the full code catches as often as the clamp: $full"
}

test "a search model that ignores the halved-width shift fails the check" {
    global root tests_dir
    set dir [scratch search_shift_ignored]
    file mkdir [file join $dir lib]
    file copy [file join $root lib ilmat] [file join $dir lib ilmat]
    set patch [file join $tests_dir cases search_ignores_shift.patch]
    set status [catch {exec patch -s -p1 -d $dir -i $patch 2>@1} message]
    check {$status == 0} "patch: $message"

    # Load the patched copy alone in a child interpreter
    set child [interp create]
    $child eval [list source [file join $dir lib ilmat ilmat.tcl]]
    $child eval [list proc halved_width_misfits [info args halved_width_misfits] [info body halved_width_misfits]]
    set status [catch {$child eval halved_width_misfits 1.3 42 0.67 4 5.8 20.0 3.0} result]
    interp delete $child
    check {$status == 0} "the patched copy did not run: $result"
    lassign $result misfits
    check {$misfits ne ""} "the check passed on the patched copy"
}

test "garbled input fails with one line" {
    set offsets {1.0 -2.0}
    fails_with {ilmat::search::run 1.6 64 -1.0 4 16 $offsets 1} "search: noise -1.0 is under 0"
    fails_with {ilmat::search::run 1.6 1 1.14 1 16 $offsets 1} "search: codes 1 is not within 2 to *"
    fails_with {ilmat::search::run 1.6 41 1.14 4 16 $offsets 1} "search: codes 41 is odd*"
    fails_with {ilmat::search::run 1.6 6.5 1.14 4 16 $offsets 1} "search: codes '6.5' is not a whole number"
    fails_with {ilmat::search::run 1.6 64 1.14 7 16 $offsets 1} "search: split 7 is not within 1 to 6"
    fails_with {ilmat::search::run 1.6 64 1.14 1 16 $offsets 1} "search: split 1 of 6 bits leaves -1 of 16 decisions*"
    fails_with {ilmat::search::run abc 64 1.14 4 16 $offsets 1} "search: lsb 'abc' is not a number"
    fails_with {ilmat::search::run -1.6 64 1.14 4 16 $offsets 1} "search: lsb -1.6 is not above 0"
    fails_with {ilmat::search::run 1.6 64 1.14 4 16 {1.0 x} 1} "search: one of the offsets 'x' is not a number"
    fails_with {ilmat::search::predict 1.6 64 1.14 4 16 -5.8 10} "search: sigma -5.8 is under 0"
    fails_with {ilmat::search::offsets 5.8 40 -3} "search: seed -3 is not within 0 to *"
    fails_with {ilmat::search::bounds nan 16 5.8} "search: noise 'nan' is not a number"
    fails_with {ilmat::search::bounds 0.67 16 5.8 -1} "search: reach -1 is not above 0"
    fails_with {ilmat::search::covering 1.3 {}} "search: reach '' is not a number"
    fails_with {ilmat::search::faults 1.3 42 0.67 4 16 5.8 x 3.0} "search: halved-width shift 'x' is not a number"
    fails_with {ilmat::search::faults 1.3 42 0.67 4 16 5.8 20.0 -3.0} "search: halved-width extra sigma -3.0 is under 0"
}
