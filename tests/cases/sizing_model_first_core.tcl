# Case: the first core's hand sizes with the power-down gate and the 6-bit
# width trim that the sizing model gave them, for the model's comparison
design comparator
kit sky130A
vdd 1.2
variant output nand integration_reset reset helper none tail clocked
trim width bits 6 unit 0.13 l 0.35

# clock buffer and power-down
device pi_n  sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.35 nf 1
device pi_p  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 1 nf 1
device ck1_n sky130_fd_pr__nfet_01v8_lvt w 2.90 l 0.35 nf 2
device pg_n  sky130_fd_pr__nfet_01v8_lvt w 2.90 l 0.35 nf 2
device ck1_p sky130_fd_pr__pfet_01v8_lvt w 0.48 l 0.54 nf 1
device pg_p  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 1 nf 1
device ck2_n sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.35 nf 1
device ck2_p sky130_fd_pr__pfet_01v8_lvt w 1.88 l 0.36 nf 1

# StrongARM latch
device tail  sky130_fd_pr__nfet_01v8_lvt w 4.02 l 0.35 nf 3
device in_p  sky130_fd_pr__nfet_01v8_lvt w 8.00 l 0.39 nf 4
device in_n  sky130_fd_pr__nfet_01v8_lvt w 8.00 l 0.39 nf 4
device xn_p  sky130_fd_pr__nfet_01v8_lvt w 0.59 l 0.39 nf 1
device xn_n  sky130_fd_pr__nfet_01v8_lvt w 0.59 l 0.39 nf 1
device xp_p  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35 nf 1
device xp_n  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35 nf 1
device rd_p  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.50 nf 1
device rd_n  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.50 nf 1
device rx_p  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.38 nf 1
device rx_n  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.38 nf 1

# output latch
device s1n_p sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.36 nf 1
device s1p_p sky130_fd_pr__pfet_01v8_lvt w 0.65 l 0.35 nf 1
device s1n_n sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.36 nf 1
device s1p_n sky130_fd_pr__pfet_01v8_lvt w 0.65 l 0.35 nf 1
device s2n_p sky130_fd_pr__nfet_01v8_lvt w 1.03 l 0.35 nf 1
device s2p_p sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.56 nf 1
device s2n_n sky130_fd_pr__nfet_01v8_lvt w 1.03 l 0.35 nf 1
device s2p_n sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.56 nf 1
device gin_p sky130_fd_pr__nfet_01v8_lvt w 1.17 l 0.35 nf 1
device gfn_p sky130_fd_pr__nfet_01v8_lvt w 0.61 l 0.35 nf 1
device gip_p sky130_fd_pr__pfet_01v8_lvt w 1.64 l 0.35 nf 1
device gfp_p sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.53 nf 1
device gin_n sky130_fd_pr__nfet_01v8_lvt w 1.17 l 0.35 nf 1
device gfn_n sky130_fd_pr__nfet_01v8_lvt w 0.61 l 0.35 nf 1
device gip_n sky130_fd_pr__pfet_01v8_lvt w 1.64 l 0.35 nf 1
device gfp_n sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.53 nf 1

# trim bit buffers
device bi_n  sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.35 nf 1
device bi_p  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 1 nf 1
device bo_n  sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.35 nf 1
device bo_p  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 1 nf 1
