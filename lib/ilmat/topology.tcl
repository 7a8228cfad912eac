# Comparator schematic: parts, ports and device connections

namespace eval ilmat::topology {}

# Each part is {name ports devices}; a device is {sizing-name drain gate source bulk}
proc ilmat::topology::comparator {} {
    set clock_buffer {
        comparator_clock_buffer {vdd vss clk clki} {
            {ck1_n clkb clk  vss vss}
            {ck1_p clkb clk  vdd vdd}
            {ck2_n clki clkb vss vss}
            {ck2_p clki clkb vdd vdd}
        }
    }
    set strongarm {
        comparator_strongarm {vdd vss clki inp inn x_p x_n} {
            {tail  tail clki vss  vss}
            {in_p  di_p inp  tail vss}
            {in_n  di_n inn  tail vss}
            {xn_p  x_p  x_n  di_p vss}
            {xn_n  x_n  x_p  di_n vss}
            {xp_p  x_p  x_n  vdd  vdd}
            {xp_n  x_n  x_p  vdd  vdd}
            {rd_p  di_p clki vdd  vdd}
            {rd_n  di_n clki vdd  vdd}
            {rx_p  x_p  clki vdd  vdd}
            {rx_n  x_n  clki vdd  vdd}
        }
    }
    # The latch nodes drive only inverters, whose load does not depend on the held decision
    set output_latch {
        comparator_output_latch {vdd vss x_p x_n outp outn} {
            {s1n_p s_p  x_p  vss vss}
            {s1p_p s_p  x_p  vdd vdd}
            {s1n_n s_n  x_n  vss vss}
            {s1p_n s_n  x_n  vdd vdd}
            {s2n_p sb_p s_p  vss vss}
            {s2p_p sb_p s_p  vdd vdd}
            {s2n_n sb_n s_n  vss vss}
            {s2p_n sb_n s_n  vdd vdd}
            {gin_p m_p  sb_p vss vss}
            {gfn_p outp outn m_p vss}
            {gip_p outp sb_p vdd vdd}
            {gfp_p outp outn vdd vdd}
            {gin_n m_n  sb_n vss vss}
            {gfn_n outn outp m_n vss}
            {gip_n outn sb_n vdd vdd}
            {gfp_n outn outp vdd vdd}
        }
    }
    set top {
        comparator {vdd vss clk inp inn outp outn} {
            {xbuffer comparator_clock_buffer {vdd vss clk clki}}
            {xcore comparator_strongarm {vdd vss clki inp inn x_p x_n}}
            {xlatch comparator_output_latch {vdd vss x_p x_n outp outn}}
        }
    }
    return [list {*}$clock_buffer {*}$strongarm {*}$output_latch {*}$top]
}
