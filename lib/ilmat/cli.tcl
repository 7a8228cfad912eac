# Command-line front end

namespace eval ilmat {}

proc ilmat::usage {} {
    return "usage: ilmat netlist|benches|layout|parts DESIGN \[-sizing FILE\] \[-out DIR\], [string range [size::usage] 7 end], or [string range [characterise::usage] 7 end]"
}

# Parse "STEP DESIGN ?-sizing FILE? ?-out DIR?" into a dict
proc ilmat::parse_args {argv} {
    if {[llength $argv] < 2} {
        error [usage]
    }
    lassign $argv step design
    set options [dict create -sizing "" -out ""]
    foreach {key value} [lrange $argv 2 end] {
        if {![dict exists $options $key] || $value eq ""} {
            error "ilmat: unknown or incomplete option '$key'; [usage]"
        }
        dict set options $key $value
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $design]} {
        error "ilmat: '$design' is not a design name"
    }
    set sizing [dict get $options -sizing]
    if {$sizing eq ""} {
        set sizing [project_path designs $design sizing.tcl]
    }
    set out [dict get $options -out]
    if {$out eq ""} {
        set out [project_path build $design]
    }
    return [dict create step $step design $design sizing $sizing out $out]
}

proc ilmat::run {argv} {
    switch -- [lindex $argv 0] {
        characterise {
            characterise::run [lrange $argv 1 end]
            return
        }
        size {
            size::run [lrange $argv 1 end]
            return
        }
        size-front {
            size::worker [lrange $argv 1 end]
            return
        }
    }
    set request [parse_args $argv]
    dict with request {}
    switch -- $step {
        netlist {
            set path [netlist::write $design $sizing [file join $out netlist]]
        }
        benches {
            set path [benches::write $design $sizing [file join $out benches]]
        }
        layout {
            set path [layout::write $design $sizing [file join $out gds]]
            layout::report $design $sizing $out
        }
        parts {
            parts::run $design $sizing
            return
        }
        default {
            error "ilmat: unknown step '$step'; [usage]"
        }
    }
    puts "ilmat $step $design: wrote [join $path {, }]"
}

# Print one line for any failure and return the exit status
proc ilmat::main {argv} {
    if {[catch {run $argv} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "ILMAT"} {
            puts stderr "ilmat: $message"
        } elseif {[string match "ilmat:*" $message] || [string match "usage:*" $message]} {
            puts stderr $message
        } else {
            puts stderr "ilmat: internal error: [lindex [split $message \n] 0]"
        }
        return 1
    }
    return 0
}
