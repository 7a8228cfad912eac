# Noise check agreement band

source [file join $tests_dir noise_agreement.tcl]

test "the noise check passes a model within its band" {
    foreach ratio {1.0 1.69 0.59 0.65 1.19} {
        check {[noise_agrees $ratio]} "ratio $ratio refused"
    }
}

test "the noise check fails a model off by a factor of 2, either way" {
    foreach ratio {2.0 0.5 1.71 0.58} {
        check {![noise_agrees $ratio]} "ratio $ratio accepted"
    }
}

test "the noise check refuses a garbled ratio" {
    fails_with {noise_agrees abc} "noise check: ratio 'abc' is not a positive number"
    fails_with {noise_agrees -1.0} "noise check: ratio '-1.0' is not a positive number"
}
