# Case: Nikolic output stage, an equaliser on the integration nodes and a
# capacitance trim with as many bits as the sign-off configuration has trim
# ports, the lowest made as differences of two varactors.
design comparator
kit sky130A
vdd 1.2
variant output nikolic integration_reset equaliser helper none tail clocked

device ck1_n sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.35 nf 1
device ck1_p sky130_fd_pr__pfet_01v8_lvt w 0.84 l 0.35 nf 1
device ck2_n sky130_fd_pr__nfet_01v8_lvt w 0.84 l 0.35 nf 1
device ck2_p sky130_fd_pr__pfet_01v8_lvt w 2.0 l 0.35 nf 1
device tail  sky130_fd_pr__nfet_01v8_lvt w 3 l 0.35 nf 2
device in_p  sky130_fd_pr__nfet_01v8_lvt w 6 l 0.35 nf 3
device in_n  sky130_fd_pr__nfet_01v8_lvt w 6 l 0.35 nf 3
device xn_p  sky130_fd_pr__nfet_01v8_lvt w 1 l 0.35 nf 1
device xn_n  sky130_fd_pr__nfet_01v8_lvt w 1 l 0.35 nf 1
device xp_p  sky130_fd_pr__pfet_01v8_lvt w 0.6 l 0.35 nf 1
device xp_n  sky130_fd_pr__pfet_01v8_lvt w 0.6 l 0.35 nf 1
device rx_p  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35 nf 1
device rx_n  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35 nf 1
device eq    sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35 nf 1
device s1n_p sky130_fd_pr__nfet_01v8_lvt w 0.84 l 0.35 nf 1
device s1p_p sky130_fd_pr__pfet_01v8_lvt w 0.84 l 0.35 nf 1
device s1n_n sky130_fd_pr__nfet_01v8_lvt w 0.84 l 0.35 nf 1
device s1p_n sky130_fd_pr__pfet_01v8_lvt w 0.84 l 0.35 nf 1
device pu_p  sky130_fd_pr__pfet_01v8_lvt w 1.2 l 0.35 nf 1
device pd_p  sky130_fd_pr__nfet_01v8_lvt w 1.5 l 0.35 nf 1
device pu_n  sky130_fd_pr__pfet_01v8_lvt w 1.2 l 0.35 nf 1
device pd_n  sky130_fd_pr__nfet_01v8_lvt w 1.5 l 0.35 nf 1
device kn_p  sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.35 nf 1
device kp_p  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.5 nf 1
device kn_n  sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.35 nf 1
device kp_n  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.5 nf 1
trim capacitance bits 7 unit 0.1
device pi_n  sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.35 nf 1
device pi_p  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 1 nf 1
device pg_n  sky130_fd_pr__nfet_01v8_lvt w 0.84 l 0.35 nf 1
device pg_p  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.5 nf 1
device bi_n  sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.35 nf 1
device bi_p  sky130_fd_pr__pfet_01v8_lvt w 0.84 l 0.5 nf 1
device bo_n  sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.35 nf 1
device bo_p  sky130_fd_pr__pfet_01v8_lvt w 0.84 l 0.5 nf 1
