# Comparator schematic: parts, ports and device connections

namespace eval ilmat::topology {
    # Circuit choices of each design, the first value of each being the first core's
    variable choices {
        comparator {
            output {nand nikolic pulldown}
            integration_reset {reset equaliser}
            helper {none feedback}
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

# Devices of one variant's parts; a device is {sizing-name drain gate source bulk}
proc ilmat::topology::comparator_devices {variant} {
    set variant [variant comparator $variant]
    dict with variant {}

    set buffer {
        {ck1_n clkb clk  vss vss}
        {ck1_p clkb clk  vdd vdd}
        {ck2_n clki clkb vss vss}
        {ck2_p clki clkb vdd vdd}
    }

    set core {
        {tail  tail clki vss  vss}
        {in_p  di_p inp  tail vss}
        {in_n  di_n inn  tail vss}
        {xn_p  x_p  x_n  di_p vss}
        {xn_n  x_n  x_p  di_n vss}
        {xp_p  x_p  x_n  vdd  vdd}
        {xp_n  x_n  x_p  vdd  vdd}
        {rx_p  x_p  clki vdd  vdd}
        {rx_n  x_n  clki vdd  vdd}
    }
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
    }
    # The helper finishes the losing latch node's fall once its inverter has switched
    if {$helper eq "feedback"} {
        lappend latch {hx_p x_p s_p vss vss} {hx_n x_n s_n vss vss}
    }
    return [dict create buffer $buffer core $core latch $latch]
}

# Each part is {name ports devices}; the top cell's rows are {instance master nodes}
proc ilmat::topology::comparator {variant} {
    set devices [comparator_devices $variant]
    set core_ports {vdd vss clki inp inn x_p x_n}
    set latch_ports {vdd vss x_p x_n outp outn}
    return [list \
        comparator_clock_buffer {vdd vss clk clki} [dict get $devices buffer] \
        comparator_strongarm $core_ports [dict get $devices core] \
        comparator_output_latch $latch_ports [dict get $devices latch] \
        comparator {vdd vss clk inp inn outp outn} [list \
            [list xbuffer comparator_clock_buffer {vdd vss clk clki}] \
            [list xcore comparator_strongarm $core_ports] \
            [list xlatch comparator_output_latch $latch_ports]]]
}
