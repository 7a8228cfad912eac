# Front end: bad input to every step

set good_sizing [file join $tests_dir cases sizing_small.tcl]
set bad_sizing [file join [scratch cli_bad] sizing.tcl]
ilmat::write_file $bad_sizing [string map {"device tail " "device tail \{"} [ilmat::read_file $good_sizing]]

# Expect a one-line error and no output folder
proc refused_step {step sizing pattern} {
    set out [file join [scratch cli_$step] out]
    lassign [ilmat_cli $step comparator -sizing $sizing -out $out] status output
    check {$status != 0} "accepted: $output"
    check {[llength [split [string trim $output] \n]] == 1} "not one line: $output"
    check {[string match $pattern $output]} "unexpected message: $output"
    check {![file exists $out]} "left output in $out"
}

foreach step {netlist benches layout} {
    test "$step refuses a garbled sizing file" {
        refused_step $step $bad_sizing "*sizing.tcl: line *"
    }
    test "$step refuses a missing sizing file" {
        refused_step $step [file join [scratch cli_missing] nothere.tcl] "*nothere.tcl: no such file*"
    }
}

test "unknown step" {
    lassign [ilmat_cli draw comparator] status output
    check {$status != 0 && [string match "*unknown step 'draw'*" $output]} $output
}

test "design with no schematic" {
    set path [file join [scratch cli_design] sizing.tcl]
    ilmat::write_file $path [string map {"design comparator" "design rival"} [ilmat::read_file $good_sizing]]
    lassign [ilmat_cli netlist rival -sizing $path -out [file join [file dirname $path] out]] status output
    check {$status != 0 && [string match "*no schematic for design rival*" $output]} $output
}

test "bad design name" {
    lassign [ilmat_cli netlist Comparator] status output
    check {$status != 0 && [string match "*'Comparator' is not a design name*" $output]} $output
}

test "unknown option" {
    lassign [ilmat_cli netlist comparator -size x] status output
    check {$status != 0 && [string match "*unknown or incomplete option '-size'*" $output]} $output
}
