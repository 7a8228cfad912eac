* comparator memory, trip point after a decision of each sign at each code
Xdut vdd vss clk inp inn outp outn pd @TRIM_PORTS@ comparator
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} @CLOCK_DELAY@ @EDGE@ @EDGE@ @CLOCK_HIGH@ @PERIOD@)
Vcm cm 0 {vcm}
Vdp inp cm dc 0 pwl(0 0 1 0)
Vdn inn cm dc 0 pwl(0 0 1 0)
Vpd pd 0 0
@TRIM_SOURCES@
Cp outp 0 @LOAD@
Cn outn 0 @LOAD@
* Gear integration and a tight charge tolerance: the trapezoidal rule, and
* with the power-down gate the default tolerance too, stopped with
* 'timestep too small' at the clock's falling edge
.option method=gear chgtol=1e-16
.csparam supply={vdd}
.control
set num_threads=1
let half = supply / 2
let wrong = 0
let worst_memory = 0

@CODE_RUNS@
* print no figure from a run that went wrong
if wrong > 0
  echo "memory bench failed in $&wrong checks"
else
  echo "memory_mv = $&worst_memory"
end
.endc
.end
