# Pelgrom fit, mismatch check and the Pelgrom tables

set pelgrom_sizes {{0.42 0.35} {1 0.35} {4 0.35} {1 1} {4 1}}

# Sigma of every size for a given A
proc pelgrom_set {avt} {
    global pelgrom_sizes
    return [lmap size $pelgrom_sizes {
        lassign $size w l
        list $w $l [expr {$avt / sqrt($w * $l)}]
    }]
}

test "fit returns a known A_VT" {
    set avt [ilmat::pelgrom::fit [pelgrom_set 7.72]]
    check {abs($avt / 7.72 - 1) < 0.01} "fit gave $avt, not 7.72"
}

test "fit tells a set of twice the A_VT apart" {
    set avt [ilmat::pelgrom::fit [pelgrom_set 7.72]]
    set twice [ilmat::pelgrom::fit [pelgrom_set 15.44]]
    check {abs($twice / (2 * $avt) - 1) < 0.01} "fit of the doubled set gave $twice"
    set ratios [lmap size [pelgrom_set 15.44] {
        lassign $size w l sigma
        list $w $l [expr {$sigma * sqrt($w * $l) / $avt}]
    }]
    set misses [ilmat::pelgrom::check $ratios]
    check {[llength $misses] == 5} "check against the first A passed [expr {5 - [llength $misses]}] sizes"
}

test "fit weighs scattered sizes" {
    set set {{1 1 8.0} {4 1 3.6}}
    set avt [ilmat::pelgrom::fit $set]
    set expected [expr {(8.0 * 1 + 3.6 * 0.5) / (1 + 0.25)}]
    check {abs($avt - $expected) < 1e-9} "fit gave $avt, not $expected"
}

test "fit refuses a single size" {
    fails_with {ilmat::pelgrom::fit {{1 1 7.7}}} "pelgrom: *"
    fails_with {ilmat::pelgrom::fit {{1 1 7.7} {1 1 7.9}}} "pelgrom: *"
    fails_with {ilmat::pelgrom::fit {}} "pelgrom: *"
}

test "fit refuses a garbled set" {
    fails_with {ilmat::pelgrom::fit {{1 0.35} {4 1 3.9}}} "pelgrom: *"
    fails_with {ilmat::pelgrom::fit {{1 0.35 x} {4 1 3.9}}} "pelgrom: *"
    set unbalanced "\x7b1 0.35 13 \x7b4 1 3.9\x7d"
    fails_with {ilmat::pelgrom::fit $unbalanced} "pelgrom: *"
    fails_with {ilmat::pelgrom::fit {{1 0.35 13 2} {4 1 3.9}}} "pelgrom: *"
}

test "fit refuses a size or sigma that is not positive" {
    fails_with {ilmat::pelgrom::fit {{0 0.35 13} {4 1 3.9}}} "pelgrom: *"
    fails_with {ilmat::pelgrom::fit {{1 -0.35 13} {4 1 3.9}}} "pelgrom: *"
    fails_with {ilmat::pelgrom::fit {{1 0.35 0} {4 1 3.9}}} "pelgrom: *"
    fails_with {ilmat::pelgrom::fit {{1 0.35 13} {4 1 -3.9}}} "pelgrom: *"
}

test "check passes ratios just inside 10 %" {
    set misses [ilmat::pelgrom::check {{1 1 1.099} {4 1 0.901} {1 0.35 1.0}}]
    check {[llength $misses] == 0} "misses: $misses"
}

test "check lists ratios just past 10 %" {
    set misses [ilmat::pelgrom::check {{1 1 1.101} {4 1 0.95} {1 0.35 0.899}}]
    check {[llength $misses] == 2} "misses: $misses"
    check {[string match "1 x 1 um:*" [lindex $misses 0]]} "first miss: [lindex $misses 0]"
    check {[string match "1 x 0.35 um:*" [lindex $misses 1]]} "second miss: [lindex $misses 1]"
}

test "check takes another tolerance" {
    check {[llength [ilmat::pelgrom::check {{1 1 1.04}} 0.05]] == 0} "1.04 missed 5 %"
    check {[llength [ilmat::pelgrom::check {{1 1 1.06}} 0.05]] == 1} "1.06 met 5 %"
}

test "check refuses garbled or no ratios" {
    fails_with {ilmat::pelgrom::check {}} "pelgrom: *"
    fails_with {ilmat::pelgrom::check {{1 1}}} "pelgrom: *"
    fails_with {ilmat::pelgrom::check {{1 1 high}}} "pelgrom: *"
}

test "worst ratio in both orders" {
    foreach set {{{1 1 0.95} {4 1 1.08}} {{4 1 1.08} {1 1 0.95}}} {
        set worst [ilmat::pelgrom::worst $set]
        check {$worst eq {4 1 1.08}} "worst of $set is $worst"
    }
    foreach set {{{1 1 0.90} {4 1 1.05}} {{4 1 1.05} {1 1 0.90}}} {
        set worst [ilmat::pelgrom::worst $set]
        check {$worst eq {1 1 0.90}} "worst of $set is $worst"
    }
    fails_with {ilmat::pelgrom::worst {}} "pelgrom: *"
}

test "sweep stops on a mismatch term other than delvto" {
    rename ::ilmat::kit::mismatch_terms ::pelgrom_saved_terms
    proc ::ilmat::kit::mismatch_terms {kit device} {return {delvto mulu0}}
    set status [catch {ilmat::sweeps::pelgrom::mismatch_check sky130A sky130_fd_pr__nfet_01v8_lvt} message]
    rename ::ilmat::kit::mismatch_terms {}
    rename ::pelgrom_saved_terms ::ilmat::kit::mismatch_terms
    check {$status == 1} "accepted a second mismatch term"
    check {[string match "*mulu0*" $message]} "message names no term: $message"
}

test "sweep runs at tt only" {
    set corner {name ss_cold process ss vdd 1.14 temp -40 res high cap high}
    check {[llength [ilmat::sweeps::pelgrom::runs sky130A $corner]] == 0} "runs at ss_cold"
    check {[llength [ilmat::sweeps::pelgrom::tables sky130A $corner {}]] == 0} "tables at ss_cold"
}

test "every Pelgrom ratio within 10 % for both types" {
    set misses {}
    foreach type {nfet pfet} {
        set table [committed_table pelgrom_$type tt]
        set ratios {}
        foreach row [dict get $table rows] {
            set values [dict create {*}[concat {*}[lmap column [dict get $table columns] value $row {list $column $value}]]]
            lappend ratios [list [dict get $values w_um] [dict get $values l_um] [dict get $values ratio]]
        }
        check {[llength $ratios] == 5} "$type: [llength $ratios] sizes"
        foreach miss [ilmat::pelgrom::check $ratios] {
            lappend misses "$type $miss"
        }
    }
    check {[llength $misses] == 0} [join $misses "; "]
}

test "Pelgrom fit table agrees with the sizes" {
    foreach type {nfet pfet} {
        set table [committed_table pelgrom_$type tt]
        set measured {}
        foreach size $pelgrom_sizes {
            lassign $size w l
            set row [ilmat::tables::row $table [list w_um $w l_um $l]]
            check {[dict get $row pairs] == 400} "$type $w x $l: [dict get $row pairs] pairs"
            lappend measured [list $w $l [dict get $row sigma_mv]]
        }
        set fit [committed_table pelgrom_fit_$type tt]
        set row [ilmat::tables::row $fit {}]
        set avt [ilmat::pelgrom::fit $measured]
        check {abs([dict get $row avt_fit_mv_um] / $avt - 1) < 0.002} "$type: table $row, refit $avt"
        check {[dict get $row abeta_pct_um] eq "-"} "$type: abeta is [dict get $row abeta_pct_um]"
    }
}

test "nfet sensitivity at 1 x 0.35 close to one" {
    set row [ilmat::tables::row [committed_table pelgrom_nfet tt] {w_um 1 l_um 0.35}]
    set sensitivity [dict get $row sensitivity]
    check {abs($sensitivity - 1) < 0.05} "sensitivity $sensitivity"
}

test "pfet sensitivity at 1 x 1 below 0.9" {
    set row [ilmat::tables::row [committed_table pelgrom_pfet tt] {w_um 1 l_um 1}]
    set sensitivity [dict get $row sensitivity]
    check {$sensitivity < 0.9 && $sensitivity > 0} "sensitivity $sensitivity"
}
