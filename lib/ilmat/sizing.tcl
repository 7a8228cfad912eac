# Sizing file reader

namespace eval ilmat::sizing {
    # Devices that Ilmat may place, by kit
    variable devices {
        sky130A {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}
    }
    variable min_l 0.35
    variable min_finger_w 0.42
    variable state
}

# Read and check a sizing file of one design; returns a dict with design, kit, vdd and devices
proc ilmat::sizing::load {path design} {
    variable state
    set text [ilmat::read_file $path]
    set state [dict create file $path design "" kit "" vdd "" variant "" devices {} order {}]

    set slave [interp create -safe]
    foreach command {design kit vdd variant device} {
        $slave alias $command ilmat::sizing::cmd_$command
    }
    foreach command [$slave eval {info commands}] {
        if {$command ni {design kit vdd variant device}} {
            $slave hide $command
        }
    }

    # Run one command at a time, so a problem names its line
    set line 1
    set chunk ""
    set start 1
    foreach row [split $text \n] {
        append chunk $row \n
        if {[info complete $chunk]} {
            if {[string trim $chunk] ne ""} {
                if {[catch {$slave invokehidden eval $chunk} message]} {
                    interp delete $slave
                    ilmat::fail $path "line $start: [lindex [split $message \n] 0]"
                }
            }
            set chunk ""
            set start [expr {$line + 1}]
        }
        incr line
    }
    interp delete $slave
    if {[string trim $chunk] ne ""} {
        ilmat::fail $path "line $start: unterminated command (an unbalanced brace or quote)"
    }

    foreach key {design kit vdd variant} {
        if {[dict get $state $key] eq ""} {
            ilmat::fail $path "no '$key' line"
        }
    }
    if {[dict size [dict get $state devices]] == 0} {
        ilmat::fail $path "no devices"
    }
    if {[dict get $state design] ne $design} {
        ilmat::fail $path "sizes design [dict get $state design], not $design"
    }
    if {[catch {ilmat::topology::variant $design [dict get $state variant]} variant]} {
        ilmat::fail $path $variant
    }
    dict set state variant $variant
    return $state
}

proc ilmat::sizing::number {what value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$what '$value' is not a positive number"
    }
    return $value
}

proc ilmat::sizing::cmd_design {name} {
    variable state
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "design name '$name' is not a plain lower-case name"
    }
    dict set state design $name
}

proc ilmat::sizing::cmd_kit {name} {
    variable state
    variable devices
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so kit $name cannot be found"
    }
    if {![dict exists $devices $name] || ![file isdirectory [file join $::env(PDK_ROOT) $name]]} {
        error "kit $name is not installed under PDK_ROOT or not supported"
    }
    dict set state kit $name
}

proc ilmat::sizing::cmd_variant {args} {
    variable state
    if {[llength $args] == 0} {
        error "the variant names no choices"
    }
    dict set state variant $args
}

proc ilmat::sizing::cmd_vdd {value} {
    variable state
    dict set state vdd [number vdd $value]
}

proc ilmat::sizing::cmd_device {name type args} {
    variable state
    variable devices
    variable min_l
    variable min_finger_w

    set kit [dict get $state kit]
    if {$kit eq ""} {
        error "device $name comes before the 'kit' line"
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "device name '$name' is not a plain lower-case name"
    }
    if {[dict exists $state devices $name]} {
        error "device $name is sized twice"
    }
    if {$type ni [dict get $devices $kit]} {
        error "device $name: $type is not a device that Ilmat places in kit $kit"
    }
    if {[llength $args] % 2} {
        error "device $name: sizes must come as name value pairs"
    }
    set size [dict create nf 1]
    foreach {key value} $args {
        if {$key ni {w l nf}} {
            error "device $name: unknown size '$key'"
        }
        dict set size $key $value
    }
    foreach key {w l} {
        if {![dict exists $size $key]} {
            error "device $name: no $key"
        }
        number "device $name: $key" [dict get $size $key]
    }
    set nf [dict get $size nf]
    if {![string is integer -strict $nf] || $nf < 1} {
        error "device $name: nf '$nf' is not a whole number of fingers"
    }
    set w [dict get $size w]
    set l [dict get $size l]
    if {$l < $min_l - 1e-9} {
        error "device $name: l $l um is below the $min_l um that Ilmat allows"
    }
    set finger [expr {double($w) / $nf}]
    if {$finger < $min_finger_w - 1e-9} {
        error "device $name: finger width [format %.3f $finger] um is below $min_finger_w um"
    }
    # The PDK's Magic device generators draw W and L on a 10 nm grid
    foreach {what value} [list "finger width" $finger l $l] {
        if {abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
            error "device $name: $what $value um is off the 10 nm grid that the layout draws"
        }
    }
    dict set state devices $name [dict create type $type w $w l $l nf $nf]
}

# Sizes of one device, or an error naming the sizing file
proc ilmat::sizing::device {sizing name} {
    if {![dict exists $sizing devices $name]} {
        ilmat::fail [dict get $sizing file] "no size for device $name"
    }
    return [dict get $sizing devices $name]
}
