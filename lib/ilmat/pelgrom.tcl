# Pelgrom fit and mismatch check

namespace eval ilmat::pelgrom {
    variable tolerance 0.10
}

# Read a list of {w l value} with positive numbers; name says what value is
proc ilmat::pelgrom::sizes {sizes name} {
    if {[catch {llength $sizes} count]} {
        error "pelgrom: the sizes are not a list"
    }
    set checked {}
    foreach size $sizes {
        if {[catch {llength $size} length] || $length != 3} {
            error "pelgrom: '$size' is not a size as {w l $name}"
        }
        foreach value $size {
            if {![string is double -strict $value] || $value != $value} {
                error "pelgrom: '$size' holds '$value', which is not a number"
            }
            if {$value <= 0} {
                error "pelgrom: '$size' holds $value, which is not positive"
            }
        }
        lappend checked $size
    }
    return $checked
}

# Least-squares A of sigma = A / sqrt(W L) through the origin, in the units
# of sigma times um. Every size is {w l sigma}.
proc ilmat::pelgrom::fit {sizes} {
    set sizes [sizes $sizes sigma]
    set areas [lsort -real -unique [lmap size $sizes {expr {[lindex $size 0] * [lindex $size 1]}}]]
    if {[llength $areas] < 2} {
        error "pelgrom: a fit needs at least two sizes of different area, not [llength $areas]"
    }
    set products 0.0
    set squares 0.0
    foreach size $sizes {
        lassign $size w l sigma
        set x [expr {1.0 / sqrt($w * $l)}]
        set products [expr {$products + $sigma * $x}]
        set squares [expr {$squares + $x * $x}]
    }
    return [expr {$products / $squares}]
}

# Size whose ratio lies furthest from one; the first of equal ones. Every
# size is {w l ratio}.
proc ilmat::pelgrom::worst {sizes} {
    set sizes [sizes $sizes ratio]
    if {[llength $sizes] == 0} {
        error "pelgrom: no sizes to compare"
    }
    set worst ""
    foreach size $sizes {
        set distance [expr {abs([lindex $size 2] - 1.0)}]
        if {$worst eq "" || $distance > $farthest} {
            set worst $size
            set farthest $distance
        }
    }
    return $worst
}

# Sizes whose Monte Carlo sigma misses the expected sigma by more than the
# tolerance, each as a line of text; none when all are within it
proc ilmat::pelgrom::check {sizes {tolerance ""}} {
    if {$tolerance eq ""} {
        set tolerance $ilmat::pelgrom::tolerance
    }
    if {![string is double -strict $tolerance] || $tolerance < 0} {
        error "pelgrom: tolerance '$tolerance' is not a number of zero or more"
    }
    set sizes [sizes $sizes ratio]
    if {[llength $sizes] == 0} {
        error "pelgrom: no sizes to check"
    }
    set misses {}
    foreach size $sizes {
        lassign $size w l ratio
        if {abs($ratio - 1.0) > $tolerance} {
            lappend misses [format "%s x %s um: sigma is %.3f times the expected one, outside 1 +- %g" \
                $w $l $ratio $tolerance]
        }
    }
    return $misses
}
