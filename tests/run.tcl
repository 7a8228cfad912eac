#!/usr/bin/env tclsh
# Ilmat test runner

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
lappend auto_path [file join $root lib]
package require ilmat

set passed 0
set failed 0
set missed 0
set failures {}

# Listed misses: known failing cases, one a line as "test name | reason"
set listed_misses {}
foreach line [split [read [set in [open [file join $tests_dir misses]]]][close $in] \n] {
    if {[regexp {^(.+?)\s+\|\s+(.+)$} $line -> name reason]} {
        dict set listed_misses [string trim $name] $reason
    }
}

# Run one test body; an error or a false result is a failure, unless the
# test is a listed miss, and a listed miss that passes is a failure too
proc test {name body} {
    global passed failed missed failures listed_misses
    puts -nonewline "  $name ... "
    flush stdout
    set listed [dict exists $listed_misses $name]
    if {[catch {uplevel 1 $body} message]} {
        if {$listed} {
            incr missed
            puts "listed miss: [lindex [split $message \n] 0]"
        } else {
            incr failed
            lappend failures $name
            puts "FAIL: [lindex [split $message \n] 0]"
        }
    } elseif {$listed} {
        incr failed
        lappend failures $name
        puts "FAIL: passes, so it must leave tests/misses"
    } else {
        incr passed
        puts ok
    }
}

proc check {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

# Run bin/ilmat and return {status output}
proc ilmat_cli {args} {
    global root
    set status [catch {exec tclsh [file join $root bin ilmat] {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Expect a script to fail with one line that matches a pattern
proc fails_with {script pattern} {
    set status [catch {uplevel 1 $script} message]
    check {$status != 0} "accepted"
    check {[llength [split $message \n]] == 1} "not one line: $message"
    check {[string match $pattern $message]} "unexpected message: $message"
}

# One committed characterisation table
proc committed_table {name corner} {
    global root
    return [ilmat::tables::load [ilmat::tables::path [file join $root tables] $name $corner] sky130A]
}

proc scratch {name} {
    global root
    set dir [file join $root build tests $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Run the sizing step against a copy of the tables and expect a one-line refusal
proc size_refused {name change pattern} {
    global root
    set dir [scratch size_$name]
    set tables [file join $dir tables]
    file mkdir $tables
    foreach path [glob -directory [file join $root tables] *.tsv] {
        file copy $path $tables
    }
    uplevel 1 [list set tables $tables]
    uplevel 1 $change
    set out [file join $dir sizing.tcl]
    lassign [ilmat_cli size comparator -tables $tables -out $out \
        -report [file join $dir sizing.rst] -front [file join $dir front.tsv] -work [file join $dir work]] status output
    check {$status != 0} "accepted: $output"
    check {[llength [split [string trim $output] \n]] == 1} "not one line: $output"
    check {[string match $pattern $output]} "unexpected message: $output"
    check {![file exists $out]} "wrote a sizing file"
}

set selected [lrange $argv 0 end]
foreach file [lsort [glob -directory $tests_dir test_*.tcl]] {
    set suite [file rootname [file tail $file]]
    if {[llength $selected] && $suite ni $selected} {
        continue
    }
    puts "$suite"
    source $file
}

puts ""
puts "$missed listed misses failed, as tests/misses lists them"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
