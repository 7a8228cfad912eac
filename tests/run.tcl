#!/usr/bin/env tclsh
# Ilmat test runner

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
lappend auto_path [file join $root lib]
package require ilmat

set passed 0
set failed 0
set failures {}

# Run one test body; an error or a false result is a failure
proc test {name body} {
    global passed failed failures
    puts -nonewline "  $name ... "
    flush stdout
    if {[catch {uplevel 1 $body} message]} {
        incr failed
        lappend failures $name
        puts "FAIL: [lindex [split $message \n] 0]"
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
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
