# Case: the NOR output latch of the tail-cut case on a plain clocked tail, 6-bit width trim
design comparator
kit sky130A
vdd 1.2
variant output nor integration_reset reset helper none tail clocked
trim width bits 6 unit 0.16 l 0.35

device pi_n  sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.35 nf 1
device pi_p  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 1 nf 1
device ck1_n sky130_fd_pr__nfet_01v8_lvt w 4 l 0.35 nf 1
device pg_n  sky130_fd_pr__nfet_01v8_lvt w 4 l 0.35 nf 1
device ck1_p sky130_fd_pr__pfet_01v8_lvt w 0.6 l 0.35 nf 1
device pg_p  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 1 nf 1
device ck2_n sky130_fd_pr__nfet_01v8_lvt w 0.6 l 0.35 nf 1
device ck2_p sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 nf 1
device tail  sky130_fd_pr__nfet_01v8_lvt w 6 l 0.35 nf 2
device in_p  sky130_fd_pr__nfet_01v8_lvt w 8 l 0.35 nf 2
device in_n  sky130_fd_pr__nfet_01v8_lvt w 8 l 0.35 nf 2
device xn_p  sky130_fd_pr__nfet_01v8_lvt w 1 l 0.35 nf 1
device xn_n  sky130_fd_pr__nfet_01v8_lvt w 1 l 0.35 nf 1
device xp_p  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35 nf 1
device xp_n  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35 nf 1
device rx_p  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35 nf 1
device rx_n  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35 nf 1
device rd_p  sky130_fd_pr__pfet_01v8_lvt w 0.6 l 0.35 nf 1
device rd_n  sky130_fd_pr__pfet_01v8_lvt w 0.6 l 0.35 nf 1
device s1n_p sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.35 nf 1
device s1p_p sky130_fd_pr__pfet_01v8_lvt w 1.5 l 0.35 nf 1
device s1n_n sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.35 nf 1
device s1p_n sky130_fd_pr__pfet_01v8_lvt w 1.5 l 0.35 nf 1
device bi_n  sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.35 nf 1
device bi_p  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 1 nf 1
device bo_n  sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.35 nf 1
device bo_p  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 1 nf 1
device nsn_p sky130_fd_pr__nfet_01v8_lvt w 1 l 0.35 nf 1
device nfn_p sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.35 nf 1
device nsp_p sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 nf 1
device nfp_p sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 nf 1
device nsn_n sky130_fd_pr__nfet_01v8_lvt w 1 l 0.35 nf 1
device nfn_n sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.35 nf 1
device nsp_n sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 nf 1
device nfp_n sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 nf 1
