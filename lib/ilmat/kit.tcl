# Kit access: corners, model headers and model parameters

namespace eval ilmat::kit {
    variable kits {sky130A}
    variable devices {
        nfet sky130_fd_pr__nfet_01v8_lvt
        pfet sky130_fd_pr__pfet_01v8_lvt
    }
}

proc ilmat::kit::root {kit} {
    variable kits
    if {$kit ni $kits} {
        error "kit $kit is not one that Ilmat characterises"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so kit $kit cannot be found"
    }
    set path [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $path]} {
        error "kit $kit is not installed under PDK_ROOT"
    }
    return $path
}

proc ilmat::kit::models {kit} {
    return [file join [root $kit] libs.tech combined continuous]
}

proc ilmat::kit::device {type} {
    variable devices
    if {![dict exists $devices $type]} {
        error "no device type $type"
    }
    return [dict get $devices $type]
}

# One line naming the kit, its device library and the simulator
proc ilmat::kit::identity {kit} {
    set info [file join [root $kit] .config nodeinfo.json]
    set text [ilmat::read_file $info]
    set library unknown
    regexp {"sky130_fd_pr"\s*:\s*"([0-9a-f]{7})} $text -> library
    set release unknown
    regexp {"build"\s*:\s*\{[^\}]*"open_pdks"\s*:\s*"([^"]+)"} $text -> release
    if {[catch {exec ngspice -v} version]} {
        error "ngspice is not on PATH"
    }
    if {![regexp {ngspice-(\S+)} $version -> number]} {
        error "ngspice -v printed no version"
    }
    return "kit $kit (sky130_fd_pr $library, open_pdks $release), ngspice-$number"
}

# Read the [[corner]] blocks of a limits file; other tables are skipped
proc ilmat::kit::corners {path} {
    set text [ilmat::read_file $path]
    set corners {}
    set current ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {\s#.*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$current ne ""} {
                lappend corners [corner_check $path $current]
            }
            set current [expr {$line eq {[[corner]]} ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            ilmat::fail $path "line $number: cannot read '$line' in a corner"
        }
        switch -- $key {
            name - process - res - cap {
                if {![regexp {^"([A-Za-z0-9_]+)"$} $value -> value]} {
                    ilmat::fail $path "line $number: $key must be a plain quoted name"
                }
            }
            vdd - temp {
                if {![string is double -strict $value]} {
                    ilmat::fail $path "line $number: $key '$value' is not a number"
                }
            }
            params {
                set pairs {}
                if {![regexp {^\{(.*)\}$} $value -> inner]} {
                    ilmat::fail $path "line $number: params must be an inline table"
                }
                foreach item [split $inner ,] {
                    if {![regexp {^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$} $item -> name amount]
                            || ![string is double -strict $amount]} {
                        ilmat::fail $path "line $number: cannot read parameter '$item'"
                    }
                    dict set pairs $name $amount
                }
                set value $pairs
            }
            default {
                ilmat::fail $path "line $number: unknown corner key '$key'"
            }
        }
        dict set current $key $value
    }
    if {$current ne ""} {
        lappend corners [corner_check $path $current]
    }
    if {[llength $corners] == 0} {
        ilmat::fail $path "no \[\[corner\]\] blocks"
    }
    return $corners
}

proc ilmat::kit::corner_check {path corner} {
    set line [dict get $corner line]
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            ilmat::fail $path "corner at line $line has no $key"
        }
    }
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key nom
        }
        if {[dict get $corner $key] ni {nom low high}} {
            ilmat::fail $path "corner [dict get $corner name]: $key '[dict get $corner $key]' is not low, nom or high"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        ilmat::fail $path "corner [dict get $corner name]: process '[dict get $corner process]' is not tt, ss, ff, sf or fs"
    }
    return [dict remove $corner line params]
}

# Words that describe a corner in a table's second line
proc ilmat::kit::describe {corner} {
    dict with corner {}
    return "corner $name: process $process, vdd $vdd V, $temp C, res $res, cap $cap"
}

# Deck header for one corner. Only the FET parameter and model files are
# included: the whole library spends about 3 s loading legacy models that no
# sweep uses, and the FET models themselves are the same files.
proc ilmat::kit::header {kit corner {mismatch 0}} {
    set models [models $kit]
    set text ""
    foreach {name value} [list MC_MM_SWITCH $mismatch MC_PR_SWITCH 0 corner_factor 1 \
            process_mc_factor 1 mismatch_factor 1] {
        append text ".param $name=$value\n"
    }
    foreach file [list parameters_fet_[dict get $corner process] \
            parameters_res_[dict get $corner res] parameters_cap_[dict get $corner cap] \
            models_global models_fet] {
        set path [file join $models $file.spice]
        if {![file exists $path]} {
            error "the kit has no model file $file.spice"
        }
        append text ".include $path\n"
    }
    append text ".temp [dict get $corner temp]\n"
    return $text
}

# Body of the kit's subcircuit of one device, continuation lines joined.
# A non-greedy match over the 2 MB model file takes minutes in Tcl, so the
# body is cut out between its own .subckt line and the next .ends.
proc ilmat::kit::subckt {kit device} {
    set text [ilmat::read_file [file join [models $kit] models_fet.spice]]
    regsub -all -line {^\*.*$} $text {} text
    regsub -all {\n\+} $text { } text
    if {![regexp -indices "\n\\.subckt\\s+$device\\s\[^\n\]*\n" $text head]} {
        error "the kit's models_fet.spice has no subcircuit $device"
    }
    set start [expr {[lindex $head 1] + 1}]
    set end [string first "\n.ends" $text $start]
    if {$end < 0 || ![regexp "^\n\\.ends\\s+$device\\M" [string range $text $end [expr {$end + 200}]]]} {
        error "the kit's models_fet.spice has no end of subcircuit $device"
    }
    return [string range $text $start [expr {$end - 1}]]
}

# Value of one global model parameter, such as sw_mm_vth0 of a device
proc ilmat::kit::parameter {kit name} {
    set text [ilmat::read_file [file join [models $kit] models_global.spice]]
    if {![regexp -line "^\\+?\\s*$name\\s*=\\s*(\\S+)" $text -> value]
            || ![string is double -strict $value]} {
        error "the kit's models_global.spice gives no number for $name"
    }
    return $value
}

# Instance parameters of a device that its mismatch switch reaches
proc ilmat::kit::mismatch_terms {kit device} {
    set terms {}
    foreach {-> name} [regexp -all -inline {(\w+)\s*=\s*\{[^\}]*MC_MM_SWITCH} [subckt $kit $device]] {
        lappend terms $name
    }
    return $terms
}

# Factor by which the kit's delvto follows its corner parameter sw_vth0 at
# one W and L, evaluated from the delvto expression with every other term zero
proc ilmat::kit::delvto_factor {kit device w l} {
    set body [subckt $kit $device]
    if {![regexp {delvto\s*=\s*\{([^\}]*)\}} $body -> expression]} {
        error "$device has no delvto expression"
    }
    set values [dict create l $l w $w mult 1 mismatch_factor 1 MC_MM_SWITCH 0 \
        sw_vth0_$device 1 sw_vth0_${device}_mc 0]
    foreach {-> name value} [regexp -all -inline {(\w+)\s*=\s*\{([^\}]*)\}} $body] {
        if {$name eq "swx_vth"} {
            set expression [regsub -all {\mswx_vth\M} $expression "($value)"]
        }
    }
    set expression [regsub -all -nocase {AGAUSS\([^)]*\)} $expression 0]
    set expression [regsub -all {\msw_mm_vth0_\w+} $expression 0]
    set names [lsort -unique [regexp -all -inline {\m[A-Za-z_]\w*\M} $expression]]
    foreach name $names {
        if {$name eq "sqrt"} {
            continue
        }
        if {![dict exists $values $name]} {
            error "$device: delvto names $name, which Ilmat does not know"
        }
        set expression [regsub -all "\\m$name\\M" $expression [dict get $values $name]]
    }
    return [expr $expression]
}
