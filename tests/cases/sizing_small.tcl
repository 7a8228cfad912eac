# Comparator sizes for the netlist tests, every device distinct
design comparator
kit sky130A
vdd 1.2
variant output nand integration_reset reset helper none tail clocked

device ck1_n sky130_fd_pr__nfet_01v8_lvt w 0.5  l 0.35 nf 1
device ck1_p sky130_fd_pr__pfet_01v8_lvt w 0.45 l 0.8  nf 1
device ck2_n sky130_fd_pr__nfet_01v8_lvt w 0.6  l 0.35 nf 1
device ck2_p sky130_fd_pr__pfet_01v8_lvt w 2.4  l 0.4  nf 2
device tail  sky130_fd_pr__nfet_01v8_lvt w 3.0  l 0.36 nf 3
device in_p  sky130_fd_pr__nfet_01v8_lvt w 2.2  l 0.37 nf 2
device in_n  sky130_fd_pr__nfet_01v8_lvt w 2.3  l 0.38 nf 2
device xn_p  sky130_fd_pr__nfet_01v8_lvt w 1.1  l 0.39 nf 1
device xn_n  sky130_fd_pr__nfet_01v8_lvt w 1.2  l 0.41 nf 1
device xp_p  sky130_fd_pr__pfet_01v8_lvt w 0.7  l 0.42 nf 1
device xp_n  sky130_fd_pr__pfet_01v8_lvt w 0.75 l 0.43 nf 1
device rd_p  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.5  nf 1
device rd_n  sky130_fd_pr__pfet_01v8_lvt w 0.43 l 0.51 nf 1
device rx_p  sky130_fd_pr__pfet_01v8_lvt w 0.44 l 0.52 nf 1
device rx_n  sky130_fd_pr__pfet_01v8_lvt w 0.46 l 0.53 nf 1
device s1n_p sky130_fd_pr__nfet_01v8_lvt w 0.47 l 0.35 nf 1
device s1p_p sky130_fd_pr__pfet_01v8_lvt w 0.61 l 0.5  nf 1
device s1n_n sky130_fd_pr__nfet_01v8_lvt w 0.48 l 0.35 nf 1
device s1p_n sky130_fd_pr__pfet_01v8_lvt w 0.62 l 0.5  nf 1
device s2n_p sky130_fd_pr__nfet_01v8_lvt w 0.81 l 0.35 nf 1
device s2p_p sky130_fd_pr__pfet_01v8_lvt w 0.49 l 1.0  nf 1
device s2n_n sky130_fd_pr__nfet_01v8_lvt w 0.82 l 0.35 nf 1
device s2p_n sky130_fd_pr__pfet_01v8_lvt w 0.51 l 1.0  nf 1
device gin_p sky130_fd_pr__nfet_01v8_lvt w 1.21 l 0.35 nf 1
device gfn_p sky130_fd_pr__nfet_01v8_lvt w 1.22 l 0.35 nf 1
device gip_p sky130_fd_pr__pfet_01v8_lvt w 1.23 l 0.45 nf 1
device gfp_p sky130_fd_pr__pfet_01v8_lvt w 1.24 l 0.45 nf 1
device gin_n sky130_fd_pr__nfet_01v8_lvt w 1.25 l 0.35 nf 1
device gfn_n sky130_fd_pr__nfet_01v8_lvt w 1.26 l 0.35 nf 1
device gip_n sky130_fd_pr__pfet_01v8_lvt w 1.27 l 0.45 nf 1
device gfp_n sky130_fd_pr__pfet_01v8_lvt w 1.28 l 0.45 nf 1
trim width bits 3 unit 0.3
device pi_n  sky130_fd_pr__nfet_01v8_lvt w 0.52 l 0.35 nf 1
device pi_p  sky130_fd_pr__pfet_01v8_lvt w 0.53 l 0.9  nf 1
device pg_n  sky130_fd_pr__nfet_01v8_lvt w 0.54 l 0.35 nf 1
device pg_p  sky130_fd_pr__pfet_01v8_lvt w 0.55 l 0.6  nf 1
device bi_n  sky130_fd_pr__nfet_01v8_lvt w 0.56 l 0.35 nf 1
device bi_p  sky130_fd_pr__pfet_01v8_lvt w 0.57 l 1.0  nf 1
device bo_n  sky130_fd_pr__nfet_01v8_lvt w 0.58 l 0.35 nf 1
device bo_p  sky130_fd_pr__pfet_01v8_lvt w 0.59 l 1.0  nf 1
