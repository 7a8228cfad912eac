# Shared helpers: errors, output files, formatting

namespace eval ilmat {}

# Raise an error that the front end prints as one line
proc ilmat::fail {file problem} {
    return -code error -errorcode {ILMAT USER} "$file: $problem"
}

# Write a file through a temporary name, so a failed step leaves no partial output
proc ilmat::write_file {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set out [open $tmp w]
    puts -nonewline $out $text
    close $out
    file rename -force $tmp $path
}

proc ilmat::read_file {path} {
    if {![file exists $path]} {
        fail $path "no such file"
    }
    if {[catch {open $path r} in]} {
        fail $path "cannot be read"
    }
    set text [read $in]
    close $in
    return $text
}

# Format a length in um on the 5 nm grid, without trailing zeros
proc ilmat::um {value} {
    set text [format %.3f [expr {round($value * 200.0) / 200.0}]]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

proc ilmat::project_path {args} {
    variable root
    return [file join $root {*}$args]
}

# Options given as "-key value" pairs over DEFAULTS, with -jobs a positive whole number
proc ilmat::options {defaults argv usage} {
    if {[llength $argv] % 2} {
        error "ilmat: incomplete options; $usage"
    }
    set options $defaults
    foreach {key value} $argv {
        if {![dict exists $options $key] || $value eq ""} {
            error "ilmat: unknown or incomplete option '$key'; $usage"
        }
        dict set options $key $value
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "ilmat: -jobs '$jobs' is not a positive whole number"
    }
    return $options
}

# Whether key list FIRST orders before SECOND, element by element
proc ilmat::ranks_before {first second} {
    foreach a $first b $second {
        if {$a < $b - 1e-9} {
            return 1
        }
        if {$a > $b + 1e-9} {
            return 0
        }
    }
    return 0
}
