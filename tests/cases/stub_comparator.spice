* Comparator stand-in for the bench tests
* Each output settles through its own resistance into the bench load while clk
* is high and holds while clk is low, so a crossing comes R C ln 2 after the
* clock crosses vdd/2. The inner nets clki and x_p, x_n follow the same rule with
* 30 kOhm and 40 kOhm into 10 fF. A resistor on vdd and one on clk draw known power.
* stub_memory moves the trip point by that much in the direction of the
* decision held from the previous cycle. The trim code moves the trip point by
* stub_lsb a step from the middle code 32, and stub_slow_high (stub_slow_low)
* stretches every output resistance by that fraction at the highest (lowest)
* code, in proportion to the code's distance from the other end. pd is unused.
* The decision turns over smoothly within about 10 uV of the trip point; a
* hard step in it stopped ngspice with 'timestep too small' once the memory
* fed back on it.
.subckt comparator vdd vss clk inp inn outp outn pd trim0 trim1 trim2 trim3 trim4 trim5
Bcode code vss V = (v(trim0) > v(vdd) / 2 ? 1 : 0) + (v(trim1) > v(vdd) / 2 ? 2 : 0)
+ + (v(trim2) > v(vdd) / 2 ? 4 : 0) + (v(trim3) > v(vdd) / 2 ? 8 : 0)
+ + (v(trim4) > v(vdd) / 2 ? 16 : 0) + (v(trim5) > v(vdd) / 2 ? 32 : 0)
Bslow slow vss V = 1 + {stub_slow_high} * v(code) / 63 + {stub_slow_low} * (63 - v(code)) / 63
Bopen open vss V = v(clk) > v(vdd) / 2 ? 1 : 0
Bheld vss held I = (1 - v(open)) * ((v(outp) - v(outn)) / v(vdd) - v(held)) * 1e-3
Cheld held vss 1p
Bdecide decide vss V = 0.5 + ({stub_sense} - 0.5) * tanh((v(inp) - v(inn) - {stub_trip} - {stub_lsb} * (v(code) - 32)
+ - {stub_memory} * v(held)) / 10e-6)
Bp vss outp I = v(open) * (v(decide) * v(vdd) - v(outp)) / (v(slow) * (v(decide) > 0.5 ? {stub_rp_rise} : {stub_rp_fall}))
Bn vss outn I = v(open) * ((1 - v(decide)) * v(vdd) - v(outn)) / (v(slow) * (v(decide) > 0.5 ? {stub_rn_fall} : {stub_rn_rise}))
Bclki clki_drive vss V = v(open) * v(vdd)
Rclki clki_drive clki 30k
Cclki clki vss 10f
Bx_p x_p_drive vss V = (v(clki) > v(vdd) / 2 ? v(decide) : 0) > 0.5 ? 0 : v(vdd)
Rx_p x_p_drive x_p 40k
Cx_p x_p vss 10f
Bx_n x_n_drive vss V = (v(clki) > v(vdd) / 2 ? 1 - v(decide) : 0) > 0.5 ? 0 : v(vdd)
Rx_n x_n_drive x_n 40k
Cx_n x_n vss 10f
Bsupply vdd vss I = v(vdd) / {stub_r_supply} * (1 + {stub_power_high} * v(code) / 63 + {stub_power_low} * (63 - v(code)) / 63)
Rclock clk vss {stub_r_clock}
.ends comparator
