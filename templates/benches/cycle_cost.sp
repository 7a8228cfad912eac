* comparator simulation cost per clock cycle
.lib @LIBRARY@ tt
.include @NETLIST@
.temp 27
.param vdd=1.2 vcm=0.7
Xdut vdd vss clk inp inn outp outn pd @TRIM_PORTS@ comparator
Vpd pd 0 0
@TRIM_SOURCES@
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
Vp inp 0 pulse({vcm+0.5m} {vcm-0.5m} 9.5n 50p 50p 9.95n 20n)
Vn inn 0 pulse({vcm-0.5m} {vcm+0.5m} 9.5n 50p 50p 9.95n 20n)
Cp outp 0 10f
Cn outn 0 10f
.option method=gear chgtol=1e-16
.control
set num_threads=1
tran 19p @STOP@ 0 19p
.endc
.end
