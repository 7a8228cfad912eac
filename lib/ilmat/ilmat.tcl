# Ilmat package
package require Tcl 8.6
package provide ilmat 0.1

namespace eval ilmat {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

foreach part {util sizing topology netlist benches layout parts kit tables pelgrom characterise simulate model varactor captail search trim size trim_step sizing_step sizing_report cli} {
    source [file join [file dirname [info script]] $part.tcl]
}
