# Comparator schematic: parts, ports and device connections

namespace eval ilmat::topology {
    # Circuit choices of each design, the first value of each being the first core's
    variable choices {
        comparator {
            output {nand nikolic pulldown nor}
            integration_reset {reset equaliser}
            helper {none feedback}
            tail {clocked cut}
        }
    }
}

# Check a variant against the design's choices; return it with every key in order
proc ilmat::topology::variant {design variant} {
    variable choices
    if {![dict exists $choices $design]} {
        error "Ilmat has no schematic for design $design"
    }
    if {[llength $variant] % 2} {
        error "variant must come as choice value pairs"
    }
    set known [dict get $choices $design]
    dict for {key value} $variant {
        if {![dict exists $known $key]} {
            error "variant: unknown choice '$key' (known: [join [dict keys $known] {, }])"
        }
        if {$value ni [dict get $known $key]} {
            error "variant: $key '$value' is not one of [join [dict get $known $key] {, }]"
        }
    }
    set full {}
    dict for {key values} $known {
        if {![dict exists $variant $key]} {
            error "variant: no value for '$key'"
        }
        dict set full $key [dict get $variant $key]
    }
    return $full
}

# Devices of one variant's parts; a device is {name drain gate source bulk
# ?sized-as?}, where a device repeated once a trim bit names the sizing
# device that it copies
proc ilmat::topology::comparator_devices {variant {trim {}}} {
    set variant [variant comparator $variant]
    dict with variant {}

    # The first stage is a NAND of clk and the inverted pd, so that pd holds
    # clki low and the latch in reset
    set buffer {
        {pi_n  pdb  pd   vss  vss}
        {pi_p  pdb  pd   vdd  vdd}
        {ck1_n clkb clk  cks  vss}
        {pg_n  cks  pdb  vss  vss}
        {ck1_p clkb clk  vdd  vdd}
        {pg_p  clkb pdb  vdd  vdd}
        {ck2_n clki clkb vss  vss}
        {ck2_p clki clkb vdd  vdd}
    }

    # A cut tail stops the integration nodes' discharge once either
    # inverter on the latch nodes has switched: go, the NOR of s_p and s_n,
    # turns off a device in series with the clocked tail
    switch -- $tail {
        clocked {
            set core {{tail tail clki vss vss}}
        }
        cut {
            set core {
                {tail tail clki tl   vss}
                {tc   tl   go   vss  vss}
                {gn_p go   s_p  vss  vss}
                {gn_n go   s_n  vss  vss}
                {gp_p gm   s_p  vdd  vdd}
                {gp_n go   s_n  gm   vdd}
            }
        }
    }
    lappend core \
        {in_p  di_p inp  tail vss} \
        {in_n  di_n inn  tail vss} \
        {xn_p  x_p  x_n  di_p vss} \
        {xn_n  x_n  x_p  di_n vss} \
        {xp_p  x_p  x_n  vdd  vdd} \
        {xp_n  x_n  x_p  vdd  vdd} \
        {rx_p  x_p  clki vdd  vdd} \
        {rx_n  x_n  clki vdd  vdd}
    # Without their own reset the integration nodes charge through the latch
    # to about vdd - Vth; the equaliser starts them level
    switch -- $integration_reset {
        reset {
            lappend core {rd_p di_p clki vdd vdd} {rd_n di_n clki vdd vdd}
        }
        equaliser {
            lappend core {eq di_p clki di_n vdd}
        }
    }

    # Inverters on the latch nodes load both nodes alike whatever the held decision
    set latch {
        {s1n_p s_p x_p vss vss}
        {s1p_p s_p x_p vdd vdd}
        {s1n_n s_n x_n vss vss}
        {s1p_n s_n x_n vdd vdd}
    }
    switch -- $output {
        nand {
            lappend latch \
                {s2n_p sb_p s_p  vss vss} {s2p_p sb_p s_p  vdd vdd} \
                {s2n_n sb_n s_n  vss vss} {s2p_n sb_n s_n  vdd vdd} \
                {gin_p m_p  sb_p vss vss} {gfn_p outp outn m_p vss} \
                {gip_p outp sb_p vdd vdd} {gfp_p outp outn vdd vdd} \
                {gin_n m_n  sb_n vss vss} {gfn_n outn outp m_n vss} \
                {gip_n outn sb_n vdd vdd} {gfp_n outn outp vdd vdd}
        }
        nikolic {
            # Each output is pulled up by its own latch node and pulled
            # down through the inverter on the other one
            lappend latch \
                {pu_p outp x_p vdd vdd} {pd_p outp s_n vss vss} \
                {pu_n outn x_n vdd vdd} {pd_n outn s_p vss vss} \
                {kn_p outp outn vss vss} {kp_p outp outn vdd vdd} \
                {kn_n outn outp vss vss} {kp_n outn outp vdd vdd}
        }
        pulldown {
            # The inverters set a cross-coupled pair through nMOS pull-downs
            lappend latch \
                {pd_p outp s_n vss vss} {pd_n outn s_p vss vss} \
                {kn_p outp outn vss vss} {kp_p outp outn vdd vdd} \
                {kn_n outn outp vss vss} {kp_n outn outp vdd vdd}
        }
        nor {
            # The inverters set a NOR latch; no device fights another
            lappend latch \
                {nsn_p outp s_n  vss  vss} {nfn_p outp outn vss  vss} \
                {nsp_p nm_p s_n  vdd  vdd} {nfp_p outp outn nm_p vdd} \
                {nsn_n outn s_p  vss  vss} {nfn_n outn outp vss  vss} \
                {nsp_n nm_n s_p  vdd  vdd} {nfp_n outn outp nm_n vdd}
        }
    }
    # The helper finishes the losing latch node's fall once its inverter has switched
    if {$helper eq "feedback"} {
        lappend latch {hx_p x_p s_p vss vss} {hx_n x_n s_n vss vss}
    }
    foreach {name drain gate source} [trim_devices $trim] {
        lappend core [list $name $drain $gate $source [expr {[string match tk* $name] ? "vdd" : "vss"}]]
    }
    set bits [expr {[dict size $trim] ? [dict get $trim bits] : 0}]
    set buffers {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend buffers \
            [list bi${bit}_n t${bit}n trim$bit vss vss bi_n] \
            [list bi${bit}_p t${bit}n trim$bit vdd vdd bi_p] \
            [list bo${bit}_n t${bit}b t${bit}n vss vss bo_n] \
            [list bo${bit}_p t${bit}b t${bit}n vdd vdd bo_p]
    }
    return [dict create buffer $buffer core $core latch $latch trim $buffers]
}

# Trim ports and the two lines of each bit: t<k>n is the inverted bit and
# t<k>b the bit again, both driven inside the block
proc ilmat::topology::trim_ports {trim} {
    set bits [expr {[dict size $trim] ? [dict get $trim bits] : 0}]
    set ports {}
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend ports trim$bit
        lappend lines t${bit}n t${bit}b
    }
    return [list $ports $lines]
}

# Trim devices as {name drain gate source}. Bit k moves unit * 2^k um of
# width from one side to the other, in the sense that raises the trip point.
# A step narrower than the narrowest device is the difference of two devices
# on each side driven in opposite senses; their currents differ far less
# than their widths, so such a bit moves the trip point far less than its
# binary share, and the trip point is not monotonic in the code.
#
# capacitance: nMOS varactors with the gate on an integration node and the
# drain and source on a bit line, inverted while the line is at 0 V; a set
# bit adds to di_p, which then falls more slowly.
# width: devices beside the input pair, each switched to the tail by a bit
# line at vdd; a set bit adds to the n side. While its switch is off, a
# pMOS tie on the same line holds the source of each device at its drain,
# up to the supply in reset, so that no node floats.
proc ilmat::topology::trim_devices {trim} {
    if {![dict size $trim]} {
        return {}
    }
    set kind [dict get $trim kind]
    if {$kind ni {capacitance width}} {
        error "Ilmat draws the capacitance and width trims, not $kind"
    }
    set devices {}
    for {set bit 0} {$bit < [dict get $trim bits]} {incr bit} {
        set step [expr {[dict get $trim unit] * (1 << $bit)}]
        set single [expr {$step >= $ilmat::sizing::min_finger_w - 1e-9}]
        # Each member is {suffix side line}, the line that turns it on
        if {$single} {
            set members [list "" p t${bit}n "" n t${bit}b]
        } else {
            set members [list a p t${bit}n b p t${bit}b a n t${bit}b b n t${bit}n]
        }
        foreach {suffix side line} $members {
            set input [expr {$side eq "p" ? "inp" : "inn"}]
            if {$kind eq "capacitance"} {
                lappend devices tv$suffix${bit}_$side $line di_$side $line
            } else {
                set source ws$suffix${bit}_$side
                lappend devices tw$suffix${bit}_$side di_$side $input $source \
                    ts$suffix${bit}_$side $source $line tail \
                    tk$suffix${bit}_$side di_$side $line $source
            }
        }
    }
    return $devices
}

# Each part is {name ports devices}; the top cell's rows are {instance master nodes}
proc ilmat::topology::comparator {variant {trim {}}} {
    set devices [comparator_devices $variant $trim]
    lassign [trim_ports $trim] trim_ports lines
    set buffer_ports {vdd vss clk pd clki}
    set core_ports [concat {vdd vss clki inp inn x_p x_n} $lines]
    if {[dict get [variant comparator $variant] tail] eq "cut"} {
        set core_ports [linsert $core_ports 7 s_p s_n]
    }
    set latch_ports {vdd vss x_p x_n outp outn}
    if {"s_p" in $core_ports} {
        lappend latch_ports s_p s_n
    }
    set cells [list \
        comparator_clock_buffer $buffer_ports [dict get $devices buffer] \
        comparator_strongarm $core_ports [dict get $devices core] \
        comparator_output_latch $latch_ports [dict get $devices latch]]
    set rows [list \
        [list xbuffer comparator_clock_buffer $buffer_ports] \
        [list xcore comparator_strongarm $core_ports] \
        [list xlatch comparator_output_latch $latch_ports]]
    if {[llength $trim_ports]} {
        set ports [concat {vdd vss} $trim_ports $lines]
        lappend cells comparator_trim_buffer $ports [dict get $devices trim]
        lappend rows [list xtrim comparator_trim_buffer $ports]
    }
    lappend cells comparator [ports $trim] $rows
    return $cells
}

# Ports of the top cell in order
proc ilmat::topology::ports {trim} {
    lassign [trim_ports $trim] trim_ports
    return [concat {vdd vss clk inp inn outp outn pd} $trim_ports]
}
