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
    set state [dict create file $path design "" kit "" vdd "" variant "" devices {} order {} trim {}]

    set commands {design kit vdd variant trim device}
    set slave [interp create -safe]
    foreach command $commands {
        $slave alias $command ilmat::sizing::cmd_$command
    }
    foreach command [$slave eval {info commands}] {
        if {$command ni $commands} {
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
    if {[catch {varactors [dict get $state trim]} devices]} {
        ilmat::fail $path $devices
    }
    dict for {name size} $devices {
        if {[dict exists $state devices $name]} {
            ilmat::fail $path "device $name is sized by its own line and by the trim line"
        }
        dict set state devices $name $size
    }
    return $state
}

# Sizes of the trim devices that follow from the trim line. Devices are
# made of equal fingers, so that the kit simulates the single bits in one
# model bin: a step of at least 0.42 um is fingers as wide as the first such
# step, and a step below it the difference of fingers of 0.42 um plus the
# unit and of 0.42 um, as many as the bit's weight.
proc ilmat::sizing::varactors {trim} {
    variable min_finger_w
    set devices {}
    if {![dict size $trim]} {
        return $devices
    }
    set type sky130_fd_pr__nfet_01v8_lvt
    set unit [dict get $trim unit]
    set first [dict get $trim bits]
    for {set bit 0} {$bit < [dict get $trim bits]} {incr bit} {
        if {$unit * (1 << $bit) >= $min_finger_w - 1e-9} {
            set first $bit
            break
        }
    }
    foreach {name drain gate source} [ilmat::topology::trim_devices $trim] {
        regexp {^t[vwsk](a|b)?(\d+)_[pn]$} $name -> pair bit
        set l [dict get $trim l]
        # A tie carries no current, so it is as narrow as the kit allows; it is a
        # pMOS, which passes the supply that the integration node holds in reset
        if {[string match tk* $name]} {
            dict set devices $name [dict create type sky130_fd_pr__pfet_01v8_lvt w $min_finger_w l $l nf 1]
            continue
        }
        switch -- $pair {
            "" {
                set finger [expr {$unit * (1 << $first)}]
                set nf [expr {1 << ($bit - $first)}]
            }
            a {
                set finger [expr {$min_finger_w + $unit}]
                set nf [expr {1 << $bit}]
            }
            b {
                set finger $min_finger_w
                set nf [expr {1 << $bit}]
            }
        }
        set finger [expr {round($finger * 100) / 100.0}]
        dict set devices $name [dict create type $type w [expr {round($finger * $nf * 100) / 100.0}] l $l nf $nf]
    }
    return $devices
}

# Trim DAC: its kind, bits and the width step of its least significant bit in um
proc ilmat::sizing::cmd_trim {kind args} {
    variable state
    variable min_l
    if {[dict size [dict get $state trim]]} {
        error "a second trim line"
    }
    if {$kind ni {capacitance width reference}} {
        error "trim kind '$kind' is not capacitance, width or reference"
    }
    set trim [dict create kind $kind l $min_l]
    set rest $args
    while {[llength $rest]} {
        set rest [lassign $rest key]
        if {$key eq "codes"} {
            if {[llength $rest] < 2} {
                error "trim: codes needs its lowest and highest code"
            }
            set rest [lassign $rest low high]
            dict set trim codes [list $low $high]
            continue
        }
        if {$key ni {bits unit l}} {
            error "trim: unknown value '$key'"
        }
        if {![llength $rest]} {
            error "trim: values must come as name value pairs"
        }
        set rest [lassign $rest value]
        dict set trim $key $value
    }
    foreach key {bits unit} {
        if {![dict exists $trim $key]} {
            error "trim: no $key"
        }
    }
    set bits [dict get $trim bits]
    if {![string is integer -strict $bits] || $bits < 2 || $bits > 10} {
        error "trim: bits '$bits' is not a whole number from 2 to 10"
    }
    # The search keeps the codes within a range centred on the middle of the full code
    if {[dict exists $trim codes]} {
        lassign [dict get $trim codes] low high
        set top [expr {(1 << $bits) - 1}]
        if {![string is integer -strict $low] || ![string is integer -strict $high] || $low < 0 || $high > $top
                || $low >= $high || $low + $high != $top} {
            error "trim: codes '$low $high' are not a range of 0 to $top centred on its middle"
        }
    }
    number "trim unit" [dict get $trim unit]
    number "trim l" [dict get $trim l]
    if {[dict get $trim l] < $min_l - 1e-9} {
        error "trim: l [dict get $trim l] um is below the $min_l um that Ilmat allows"
    }
    on_grid trim [list unit [dict get $trim unit] l [dict get $trim l]]
    dict set state trim $trim
}

# The PDK's Magic device generators draw W and L on a 10 nm grid
proc ilmat::sizing::on_grid {owner sizes} {
    foreach {what value} $sizes {
        if {abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
            error "$owner: $what $value um is off the 10 nm grid that the layout draws"
        }
    }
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
    on_grid "device $name" [list "finger width" $finger l $l]
    dict set state devices $name [dict create type $type w $w l $l nf $nf]
}

# Sizes of one device, or an error naming the sizing file
proc ilmat::sizing::device {sizing name} {
    if {![dict exists $sizing devices $name]} {
        ilmat::fail [dict get $sizing file] "no size for device $name"
    }
    return [dict get $sizing devices $name]
}

# Trim code span as the benches take it: the bits, and the lowest and
# highest code that the search keeps where the trim line gives them
proc ilmat::sizing::span {trim} {
    if {![dict size $trim]} {
        return 0
    }
    if {[dict exists $trim codes]} {
        return [concat [dict get $trim bits] [dict get $trim codes]]
    }
    return [dict get $trim bits]
}
