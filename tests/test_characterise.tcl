# Characterisation step: corners, kit reading, run checks and the front end

set limits_file [file join $root signoff comparator.limits.toml]
set limits_text [ilmat::read_file $limits_file]

# Write a changed copy of the limits file
proc limits_variant {name old new} {
    global limits_text
    set text [string map [list $old $new] $limits_text]
    check {$text ne $limits_text} "the change to $name changed nothing"
    set path [file join [scratch limits_$name] limits.toml]
    ilmat::write_file $path $text
    return $path
}

test "corners of the locked limits" {
    set corners [ilmat::kit::corners $limits_file]
    check {[lmap corner $corners {dict get $corner name}] eq {tt ss_cold ff_hot}} "names"
    set slow [lindex $corners 1]
    check {[dict get $slow process] eq "ss" && [dict get $slow vdd] == 1.14 && [dict get $slow temp] == -40} "ss_cold $slow"
    check {[dict get $slow res] eq "high" && [dict get $slow cap] eq "high"} "ss_cold R and C"
    check {[dict get [lindex $corners 0] res] eq "nom"} "tt R"
}

test "corner with an unknown key is refused" {
    set path [limits_variant key "temp = -40" "temp = -40\nvoltage = 1"]
    fails_with {ilmat::kit::corners $path} "*: unknown corner key 'voltage'"
}

test "corner with a garbled supply is refused" {
    set path [limits_variant vdd "vdd = 1.14" "vdd = 1.1x"]
    fails_with {ilmat::kit::corners $path} "*vdd '1.1x' is not a number"
}

test "corner without a temperature is refused" {
    set path [limits_variant notemp "temp = 125\n" ""]
    fails_with {ilmat::kit::corners $path} "*corner at line * has no temp"
}

test "limits with no corner are refused" {
    set path [file join [scratch limits_none] limits.toml]
    ilmat::write_file $path "kind = \"analog\"\n"
    fails_with {ilmat::kit::corners $path} "*no ??corner?? blocks"
}

test "deck header follows the corner" {
    set corner {name ss_cold process ss vdd 1.14 temp -40 res high cap high}
    set header [ilmat::kit::header sky130A $corner]
    check {[regexp {parameters_fet_ss\.spice} $header]} "process file"
    check {[regexp {parameters_res_high\.spice} $header] && [regexp {parameters_cap_high\.spice} $header]} "R and C files"
    check {[regexp -line {^\.temp -40$} $header]} "temperature"
    check {[regexp -line {^\.param MC_MM_SWITCH=0$} $header]} "mismatch off"
    check {[regexp -line {^\.param MC_MM_SWITCH=1$} [ilmat::kit::header sky130A $corner 1]]} "mismatch on"
}

test "another kit is refused" {
    fails_with {ilmat::kit::identity nokit} "kit nokit is not one that Ilmat characterises"
}

# Hand figures from the model lines of models_global.spice and models_fet.spice
test "kit mismatch parameter and delvto factor" {
    set nfet [ilmat::kit::device nfet]
    set pfet [ilmat::kit::device pfet]
    check {[ilmat::kit::parameter sky130A sw_mm_vth0_$nfet] == 5.456e-3} "nfet sw_mm_vth0"
    check {[ilmat::kit::parameter sky130A sw_mm_vth0_$pfet] == 1.089e-2} "pfet sw_mm_vth0"
    set hand [expr {(0.020*8/0.35+0.980) * (0.017*7/1.0+0.983) * (0.0007*56/0.35+0.9993)}]
    set factor [ilmat::kit::delvto_factor sky130A $nfet 1.0 0.35]
    check {abs($factor - $hand) < 1e-9} "nfet 1 x 0.35: $factor, hand $hand"
    set hand [expr {(0.005*8/1.0+0.995) * (0.008*7/1.0+0.992) * (0.0006*56/1.0+0.9994)}]
    set factor [ilmat::kit::delvto_factor sky130A $pfet 1.0 1.0]
    check {abs($factor - $hand) < 1e-9} "pfet 1 x 1: $factor, hand $hand"
    check {[ilmat::kit::mismatch_terms sky130A $nfet] eq "delvto"} "nfet mismatch terms"
    fails_with {ilmat::kit::parameter sky130A sw_mm_vth0_nokit} "*gives no number for sw_mm_vth0_nokit"
}

test "gate steps reach vdd in steps of at most 20 mV" {
    foreach vdd {1.14 1.2 1.26 1.15} {
        set steps [ilmat::characterise::gate_steps $vdd]
        check {[lindex $steps 0] == 0 && abs([lindex $steps end] - $vdd) < 1e-12} "ends at $vdd"
        check {[lindex $steps 1] <= 0.02 + 1e-12} "step [lindex $steps 1] at $vdd"
    }
}

test "fingers are separate instances with drawn junctions" {
    set lines [ilmat::characterise::fingers in {d g s b} sky130_fd_pr__nfet_01v8_lvt 6.0 0.35]
    set rows [split [string trim $lines] \n]
    check {[llength $rows] == 3} "[llength $rows] fingers for 6 um"
    # One 2 um finger: ad = 2 x 0.29, pd = 2 (2 + 0.29)
    check {[regexp {^Xin_1 d g s b sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58$} [lindex $rows 0]]} [lindex $rows 0]
    fails_with {ilmat::characterise::fingers in {d g s b} sky130_fd_pr__nfet_01v8_lvt 5.0 0.35} "5.0 um does not split*"
}

test "a log with an error or without its end is a failed run" {
    check {[ilmat::characterise::problem "x\nsweep finished\n"] eq ""} "good log"
    check {[ilmat::characterise::problem "Error: no such vector vg\nsweep finished\n"] ne ""} "error"
    check {[ilmat::characterise::problem "doAnalyses: TRAN:  Timestep too small\nsweep finished\n"] ne ""} "time step"
    check {[ilmat::characterise::problem "x\n"] eq "the run did not finish"} "no end"
}

test "a failing deck fails the step and names its run" {
    set dir [scratch characterise_fail]
    set good "* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho sweep finished\n.endc\n.end\n"
    set bad "* bad\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\necho sweep finished\n.endc\n.end\n"
    set runs [list [dict create id tt/good dir [file join $dir good] deck $good] \
        [dict create id tt/bad dir [file join $dir bad] deck $bad]]
    fails_with {ilmat::characterise::execute $runs 2} "1 of 2 runs failed; first: tt/bad: *"
}

test "raw reader refuses a garbled file" {
    set dir [scratch characterise_raw]
    set runs [dict create one [dict create log "" dir $dir]]
    ilmat::write_file [file join $dir ok.raw] "Title: t\nPlotname: p\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nValues:\n 0\t1.0\n\t2.0\n\n 1\t3.0\n\t4.0\n"
    set plots [ilmat::characterise::raw $runs one ok.raw]
    check {[dict get [lindex $plots 0] v(b)] eq {2.0 4.0}} "values [lindex $plots 0]"
    ilmat::write_file [file join $dir bad.raw] "Title: t\nPlotname: p\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nValues:\n 0\t1.0\n\t2.x\n"
    fails_with {ilmat::characterise::raw $runs one bad.raw} "*'2.x' is not a number"
}

test "characterise refuses bad options in one line" {
    lassign [ilmat_cli characterise -jobs 0] status output
    check {$status != 0 && [string match "*-jobs '0' is not a positive whole number*" $output]} $output
    lassign [ilmat_cli characterise -only gain] status output
    check {$status != 0 && [string match "*no sweep 'gain'*" $output]} $output
    lassign [ilmat_cli characterise -limits [file join [scratch cli_limits] none.toml]] status output
    check {$status != 0 && [string match "*none.toml: no such file*" $output]} $output
    check {[llength [split [string trim $output] \n]] == 1} "not one line: $output"
}

# Hand figure: Cox = 3.9 e0 / toxe with toxe = 4.148 nm from the model card,
# 8.33 fF/um2; a channel in strong inversion at VDS = 0.05 V carries about
# Cox W L, less the inversion layer's own capacitance
test "gate capacitance per um against Cox L" {
    set tables [file join $root tables]
    set cox [expr {3.9 * 8.854e-12 / 4.148e-9 * 1e3}]
    foreach type {nfet pfet} {
        set table [ilmat::tables::load [ilmat::tables::path $tables device_$type tt] sky130A]
        set cgg [ilmat::tables::lookup $table cgg_ff_per_um {l_um 2.0 w_um 1 vds_v 0.05 vsb_v 0 vgs_v 1.2}]
        set hand [expr {$cox * 2.0}]
        puts -nonewline "($type: [format %.2f $cgg] fF/um against Cox L [format %.2f $hand]) "
        check {$cgg > 0.8 * $hand && $cgg < 1.2 * $hand} "$type Cgg $cgg fF/um, hand $hand"
    }
}

test "plots are drawn from the tables, and a garbled table stops them" {
    set out [scratch plots]
    set script [file join $root doc plots.py]
    set status [catch {exec /usr/bin/python3 $script [file join $root tables] $out 2>@1} output]
    check {$status == 0} "plots.py failed: $output"
    foreach name {gm_id regeneration pelgrom} {
        check {[file size [file join $out $name.png]] > 1000} "no $name.png"
    }
    set tables [scratch plots_garbled]
    foreach path [glob [file join $root tables *.tsv]] {
        file copy $path $tables
    }
    set path [file join $tables pelgrom_nfet_tt.tsv]
    ilmat::write_file $path [string map {"\t400\t" "\t400\tx\t"} [ilmat::read_file $path]]
    set status [catch {exec /usr/bin/python3 $script $tables [scratch plots_none] 2>@1} output]
    check {$status != 0 && [string match "*pelgrom_nfet_tt.tsv: line 5 has 13 values for 12 columns*" $output]} $output
}

test "grid product keeps the first list outermost" {
    check {[ilmat::characterise::product {{1 2} {a b}}] eq {{1 a} {1 b} {2 a} {2 b}}} "order"
    check {[ilmat::characterise::gate_steps 1.0 0.3] eq {0.0 0.25 0.5 0.75 1.0}} [ilmat::characterise::gate_steps 1.0 0.3]
}
