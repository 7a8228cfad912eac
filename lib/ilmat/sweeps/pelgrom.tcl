# Pelgrom sweep: Monte Carlo VGS mismatch of device pairs at tt

namespace eval ilmat::sweeps::pelgrom {
    variable corner_name tt
    variable sizes {{0.42 0.35} {1 0.35} {4 0.35} {1 1} {4 1}}
    variable pairs 25
    variable batches 16
    variable seeds {nfet 1001 pfet 2001}
    variable current_per_square 1e-6
    variable shift 0.01
    variable columns {
        w_um l_um pairs seed_first seed_last id_ua vgs_v sigma_mv mean_mv
        sensitivity expected_mv ratio
    }
    variable fit_columns {
        avt_fit_mv_um avt_kit_mv_um avt_expected_mv_um sw_mm_vth0_mv_um abeta_pct_um worst_ratio
    }
}

proc ilmat::sweeps::pelgrom::runs {kit corner} {
    variable corner_name
    variable batches
    variable seeds
    if {[dict get $corner name] ne $corner_name} {
        return {}
    }
    set runs {}
    foreach type {nfet pfet} {
        mismatch_check $kit [ilmat::kit::device $type]
        for {set batch 0} {$batch < $batches} {incr batch} {
            set seed [expr {[dict get $seeds $type] + $batch}]
            lappend runs [format pelgrom_%s_%02d $type [expr {$batch + 1}]] \
                [mismatch_deck $kit $corner $type $seed]
        }
        lappend runs pelgrom_${type}_nominal [nominal_deck $kit $corner $type]
    }
    return $runs
}

# Stop when the kit's mismatch switch reaches any term but delvto, because
# the sweep measures delvto alone and would miss the others
proc ilmat::sweeps::pelgrom::mismatch_check {kit device} {
    set terms [ilmat::kit::mismatch_terms $kit $device]
    if {$terms ne "delvto"} {
        error "the kit's mismatch of $device reaches [join $terms {, }], not delvto alone,\
            and the Pelgrom sweep models only delvto"
    }
}

proc ilmat::sweeps::pelgrom::current {w l} {
    variable current_per_square
    return [expr {$current_per_square * $w / $l}]
}

# Instance lines of one diode-connected device fed by its own current. An
# nfet takes the current into its gate-drain node; a pfet, whose source is
# at ground, gives it out of that node, which then sits below ground.
proc ilmat::sweeps::pelgrom::diode {name type w l} {
    set device [ilmat::kit::device $type]
    set current [format %.6g [current $w $l]]
    if {$type eq "nfet"} {
        set text "I$name 0 $name dc $current\n"
    } else {
        set text "I$name $name 0 dc $current\n"
    }
    append text "X$name $name $name 0 0 $device W=[ilmat::um $w] L=[ilmat::um $l] nf=1 ad=0 as=0 pd=0 ps=0\n"
    return $text
}

# One batch: pairs of every size with the kit's mismatch on and a fixed seed
proc ilmat::sweeps::pelgrom::mismatch_deck {kit corner type seed} {
    variable sizes
    variable pairs
    set text "* $type mismatch pairs, seed $seed\n[ilmat::kit::header $kit $corner 1]"
    append text ".option seed=$seed\n"
    set nodes {}
    set index 0
    foreach size $sizes {
        lassign $size w l
        incr index
        for {set pair 1} {$pair <= $pairs} {incr pair} {
            foreach side {a b} {
                append text [diode $side${index}_$pair $type $w $l]
                lappend nodes $side${index}_$pair
            }
        }
    }
    append text ".control\nset num_threads=1\nset filetype=ascii\n"
    append text "save [join $nodes]\nop\nwrite vgs.raw\n"
    append text "echo sweep finished\n.endc\n.end\n"
    return $text
}

# Value of the corner parameter sw_vth0 of a device at a corner, from the
# kit's parameter file with corner_factor 1 as the deck header sets it
proc ilmat::sweeps::pelgrom::vth0_corner {kit corner device} {
    set path [file join [ilmat::kit::models $kit] parameters_fet_[dict get $corner process].spice]
    set text [ilmat::read_file $path]
    set pattern "^\\.param\\s+sw_vth0_$device\\s*=\\s*\\x7b(\[^\\x7d\]*)\\x7d"
    if {![regexp -line $pattern $text -> expression]} {
        error "the kit's [file tail $path] has no sw_vth0_$device"
    }
    set expression [regsub -all {\mcorner_factor\M} $expression 1]
    if {![regexp {^[-+*/(). 0-9eE]+$} $expression] || [catch {expr $expression} value]} {
        error "sw_vth0_$device is '$expression' in [file tail $path], which Ilmat cannot evaluate"
    }
    return $value
}

# One device of each size with the mismatch off, at the corner value of
# sw_vth0 and again with it shifted, for the sensitivity of VGS to delvto
proc ilmat::sweeps::pelgrom::nominal_deck {kit corner type} {
    variable sizes
    variable shift
    set device [ilmat::kit::device $type]
    set text "* $type VGS sensitivity to delvto\n[ilmat::kit::header $kit $corner 0]"
    set nodes {}
    set index 0
    foreach size $sizes {
        lassign $size w l
        incr index
        append text [diode n$index $type $w $l]
        lappend nodes n$index
    }
    set shifted [expr {[vth0_corner $kit $corner $device] + $shift}]
    append text ".control\nset num_threads=1\nset filetype=ascii\nset appendwrite\n"
    append text "save [join $nodes]\nop\nwrite vgs.raw\n"
    append text [format "alterparam sw_vth0_%s = %.6g\nreset\n" $device $shifted]
    append text "op\nwrite vgs.raw\n"
    append text "echo sweep finished\n.endc\n.end\n"
    return $text
}

# Gate voltage of one node from an operating-point plot
proc ilmat::sweeps::pelgrom::voltage {plot node} {
    if {![dict exists $plot v($node)]} {
        error "no voltage of node $node"
    }
    return [lindex [dict get $plot v($node)] 0]
}

proc ilmat::sweeps::pelgrom::tables {kit corner logs} {
    variable corner_name
    variable sizes
    variable pairs
    variable batches
    variable seeds
    variable shift
    variable columns
    variable fit_columns
    if {[dict get $corner name] ne $corner_name} {
        return {}
    }
    set tables {}
    foreach type {nfet pfet} {
        set device [ilmat::kit::device $type]
        set mismatch [ilmat::kit::parameter $kit sw_mm_vth0_$device]
        set first [dict get $seeds $type]
        set last [expr {$first + $batches - 1}]

        # Collect delta VGS of every pair by size
        set deltas [dict create]
        for {set batch 1} {$batch <= $batches} {incr batch} {
            set run [format pelgrom_%s_%02d $type $batch]
            set plots [ilmat::characterise::raw $logs $run vgs.raw]
            if {[llength $plots] != 1} {
                error "$run: [llength $plots] operating points, expected 1"
            }
            set plot [lindex $plots 0]
            for {set index 1} {$index <= [llength $sizes]} {incr index} {
                for {set pair 1} {$pair <= $pairs} {incr pair} {
                    set a [voltage $plot a${index}_$pair]
                    set b [voltage $plot b${index}_$pair]
                    dict lappend deltas $index [expr {1000.0 * ($a - $b)}]
                }
            }
        }

        # Read VGS at the corner value of sw_vth0 and with it shifted
        set run pelgrom_${type}_nominal
        set plots [ilmat::characterise::raw $logs $run vgs.raw]
        if {[llength $plots] != 2} {
            error "$run: [llength $plots] operating points, expected 2"
        }
        lassign $plots nominal shifted

        set rows {}
        set ratios {}
        set measured {}
        set expected {}
        set index 0
        foreach size $sizes {
            lassign $size w l
            incr index
            set values [dict get $deltas $index]
            set count [llength $values]
            set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
            set squares 0.0
            foreach value $values {
                set squares [expr {$squares + ($value - $mean) ** 2}]
            }
            set sigma [expr {sqrt($squares / ($count - 1))}]

            set vgs [voltage $nominal n$index]
            set moved [voltage $shifted n$index]
            set delvto [expr {$shift * [ilmat::kit::delvto_factor $kit $device $w $l]}]
            set sensitivity [expr {($moved - $vgs) / $delvto}]
            if {$sensitivity <= 0} {
                error "$type $w x $l: VGS does not follow delvto (sensitivity $sensitivity)"
            }
            set sigma_expected [expr {1000.0 * $mismatch * $sensitivity * sqrt(2.0 / ($w * $l))}]
            set ratio [expr {$sigma / $sigma_expected}]
            lappend rows [list $w $l $count $first $last [expr {1e6 * [current $w $l]}] \
                [expr {abs($vgs)}] $sigma $mean $sensitivity $sigma_expected $ratio]
            lappend ratios [list $w $l $ratio]
            lappend measured [list $w $l $sigma]
            lappend expected [list $w $l $sigma_expected]
        }

        # Report sizes that miss and keep the table as measured
        foreach miss [ilmat::pelgrom::check $ratios] {
            puts "characterise: pelgrom $type miss, $miss"
        }

        set fit [list [ilmat::pelgrom::fit $measured] [expr {1000.0 * $mismatch * sqrt(2.0)}] \
            [ilmat::pelgrom::fit $expected] [expr {1000.0 * $mismatch}] - \
            [lindex [ilmat::pelgrom::worst $ratios] 2]]
        lappend tables pelgrom_$type \
            "VGS mismatch of diode-connected pairs of $device, one finger each, at [format %g [expr {1e6 * [current 1 1]}]] uA\
            times W/L, mismatch on with one seed per batch of $pairs pairs of every size. sigma_mv and mean_mv\
            of the pair's delta VGS, vgs_v the magnitude with mismatch off, sensitivity = dVGS / d(delvto) from a\
            [format %g [expr {1000 * $shift}]] mV step of sw_vth0, expected_mv = sw_mm_vth0 x sensitivity\
            x sqrt(2 / (W L)), ratio = sigma / expected" \
            {w_um l_um} $columns $rows
        lappend tables pelgrom_fit_$type \
            "Pelgrom fit of $device: sigma = A / sqrt(W L) through the origin by least squares over the sizes\
            of pelgrom_$type, for the Monte Carlo sigma (avt_fit) and the expected one (avt_expected). avt_kit is\
            sw_mm_vth0 x sqrt 2, the kit's pair figure without the sensitivity. The kit models no current-factor\
            mismatch for this device, so abeta is not defined. worst_ratio is the ratio furthest from one" \
            {} $fit_columns [list $fit]
    }
    return $tables
}
