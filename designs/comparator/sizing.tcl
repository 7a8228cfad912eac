# Comparator device sizes: a hand-chosen starting point.
# These sizes were not produced by `ilmat size`; that step will rewrite this
# file in the same format once the characterisation tables exist.
design comparator
kit sky130A
vdd 1.2

# clock buffer
device ck1_n sky130_fd_pr__nfet_01v8_lvt w 1.0  l 0.35 nf 1
device ck1_p sky130_fd_pr__pfet_01v8_lvt w 0.42 l 1.0  nf 1
device ck2_n sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.35 nf 1
device ck2_p sky130_fd_pr__pfet_01v8_lvt w 3.0  l 0.35 nf 2

# StrongARM latch
device tail  sky130_fd_pr__nfet_01v8_lvt w 4.0  l 0.35 nf 2
device in_p  sky130_fd_pr__nfet_01v8_lvt w 4.0  l 0.35 nf 2
device in_n  sky130_fd_pr__nfet_01v8_lvt w 4.0  l 0.35 nf 2
device xn_p  sky130_fd_pr__nfet_01v8_lvt w 1.5  l 0.35 nf 1
device xn_n  sky130_fd_pr__nfet_01v8_lvt w 1.5  l 0.35 nf 1
device xp_p  sky130_fd_pr__pfet_01v8_lvt w 0.6  l 0.35 nf 1
device xp_n  sky130_fd_pr__pfet_01v8_lvt w 0.6  l 0.35 nf 1
device rd_p  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.5  nf 1
device rd_n  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.5  nf 1
device rx_p  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.5  nf 1
device rx_n  sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.5  nf 1

# output latch
device s1n_p sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.35 nf 1
device s1p_p sky130_fd_pr__pfet_01v8_lvt w 0.6  l 0.5  nf 1
device s1n_n sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.35 nf 1
device s1p_n sky130_fd_pr__pfet_01v8_lvt w 0.6  l 0.5  nf 1
device s2n_p sky130_fd_pr__nfet_01v8_lvt w 0.8  l 0.35 nf 1
device s2p_p sky130_fd_pr__pfet_01v8_lvt w 0.42 l 1.0  nf 1
device s2n_n sky130_fd_pr__nfet_01v8_lvt w 0.8  l 0.35 nf 1
device s2p_n sky130_fd_pr__pfet_01v8_lvt w 0.42 l 1.0  nf 1
device gin_p sky130_fd_pr__nfet_01v8_lvt w 1.2  l 0.35 nf 1
device gfn_p sky130_fd_pr__nfet_01v8_lvt w 1.2  l 0.35 nf 1
device gip_p sky130_fd_pr__pfet_01v8_lvt w 1.2  l 0.45 nf 1
device gfp_p sky130_fd_pr__pfet_01v8_lvt w 1.2  l 0.45 nf 1
device gin_n sky130_fd_pr__nfet_01v8_lvt w 1.2  l 0.35 nf 1
device gfn_n sky130_fd_pr__nfet_01v8_lvt w 1.2  l 0.35 nf 1
device gip_n sky130_fd_pr__pfet_01v8_lvt w 1.2  l 0.45 nf 1
device gfp_n sky130_fd_pr__pfet_01v8_lvt w 1.2  l 0.45 nf 1
