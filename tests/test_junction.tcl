# Junction tables against the kit's model cards

# Model card figures of the bins at W 1 um, L 0.35 um (nlowvt_model.30 and
# plowvt_model.28): cjs in fF/um2, cjsws in fF/um, pbs in V, mjs
set junction_cards {
    nfet {cjs 1.210 cjsws 0.03230 pbs 0.7477 mjs 0.42197}
    pfet {cjs 0.7682 cjsws 0.09160 pbs 0.6587 mjs 0.3362}
}

proc junction_row {type corner vr} {
    set table [committed_table junction_$type $corner]
    return [ilmat::tables::row $table [list vr_v $vr]]
}

proc junction_near {value reference what} {
    check {abs($value / $reference - 1) <= 0.03} "$what: $value against $reference"
}

test "area figure at tt and zero bias is the card's cjs" {
    foreach type {nfet pfet} {
        set row [junction_row $type tt 0]
        junction_near [dict get $row cj_area_ff_per_um2] [dict get $junction_cards $type cjs] "$type area"
    }
}

test "perimeter figure at tt and zero bias is the card's cjsws" {
    foreach type {nfet pfet} {
        set row [junction_row $type tt 0]
        junction_near [dict get $row cj_perimeter_ff_per_um] [dict get $junction_cards $type cjsws] "$type perimeter"
    }
}

test "area figure at 0.6 V follows the grading law" {
    foreach type {nfet pfet} {
        set card [dict get $junction_cards $type]
        set law [expr {[dict get $card cjs] * (1 + 0.6 / [dict get $card pbs]) ** -[dict get $card mjs]}]
        set row [junction_row $type tt 0.6]
        junction_near [dict get $row cj_area_ff_per_um2] $law "$type area at 0.6 V"
    }
}

test "junction figures fall with reverse bias at every corner" {
    foreach corner [ilmat::kit::corners [file join $root signoff comparator.limits.toml]] {
        set name [dict get $corner name]
        set vdd [dict get $corner vdd]
        foreach type {nfet pfet} {
            set previous {}
            foreach vr [list 0 [expr {$vdd / 2.0}] $vdd] {
                set row [junction_row $type $name $vr]
                set values [list [dict get $row cj_area_ff_per_um2] [dict get $row cj_perimeter_ff_per_um]]
                foreach value $values {
                    check {$value > 0} "$type at $name, vr $vr: $value"
                }
                if {$previous ne ""} {
                    foreach value $values before $previous {
                        check {$value <= $before} "$type at $name: $value at vr $vr above $before"
                    }
                }
                set previous $values
            }
        }
    }
}
