# Noise check agreement

# The factor sits under 2 with room for the probit's own standard error of
# about 7 %, so that a model off by a factor of 2 fails the check
set noise_agreement 1.7

# Whether a simulated-over-predicted noise ratio agrees
proc noise_agrees {ratio} {
    global noise_agreement
    if {![string is double -strict $ratio] || $ratio <= 0 || $ratio == Inf} {
        error "noise check: ratio '$ratio' is not a positive number"
    }
    return [expr {$ratio >= 1.0 / $noise_agreement && $ratio <= $noise_agreement}]
}
