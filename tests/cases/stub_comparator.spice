* Comparator stand-in for the bench tests
* Each output settles through its own resistance into the bench load while clk
* is high and holds while clk is low, so a crossing comes R C ln 2 after the
* clock crosses vdd/2. The inner nets clki and x_p, x_n follow the same rule with
* 30 kOhm and 40 kOhm into 10 fF. A resistor on vdd and one on clk draw known power.
* stub_memory moves the trip point by that much in the direction of the
* decision held from the previous cycle.
.subckt comparator vdd vss clk inp inn outp outn
Bopen open vss V = v(clk) > v(vdd) / 2 ? 1 : 0
Bheld vss held I = (1 - v(open)) * ((v(outp) - v(outn)) / v(vdd) - v(held)) * 1e-3
Cheld held vss 1p
Bdecide decide vss V = (v(inp) - v(inn) > {stub_trip} + {stub_memory} * v(held)) ? {stub_sense} : 1 - {stub_sense}
Bp vss outp I = v(open) * (v(decide) * v(vdd) - v(outp)) / (v(decide) > 0.5 ? {stub_rp_rise} : {stub_rp_fall})
Bn vss outn I = v(open) * ((1 - v(decide)) * v(vdd) - v(outn)) / (v(decide) > 0.5 ? {stub_rn_fall} : {stub_rn_rise})
Bclki clki_drive vss V = v(open) * v(vdd)
Rclki clki_drive clki 30k
Cclki clki vss 10f
Bx_p x_p_drive vss V = (v(clki) > v(vdd) / 2 ? v(decide) : 0) > 0.5 ? 0 : v(vdd)
Rx_p x_p_drive x_p 40k
Cx_p x_p vss 10f
Bx_n x_n_drive vss V = (v(clki) > v(vdd) / 2 ? 1 - v(decide) : 0) > 0.5 ? 0 : v(vdd)
Rx_n x_n_drive x_n 40k
Cx_n x_n vss 10f
Rsupply vdd vss {stub_r_supply}
Rclock clk vss {stub_r_clock}
.ends comparator
