* Flat comparator fragment for the supply split
.subckt comparator vdd vss clk inp inn outp outn
X0 xbuffer_clkb clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X1 vdd clki xcore_di_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X2 x_n x_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X3 outp xlatch_sb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X4 xcore_di_p inp xcore_tail vss sky130_fd_pr__nfet_01v8_lvt w=1
+ l=0.35
X5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
C0 x_p vdd 1f
X6 t3n trim3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
X7 vdd xbuffer_pdb xbuffer_clkb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
.ends comparator
