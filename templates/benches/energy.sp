* comparator energy per decision, 1 mV beyond the trip point, alternating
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
let worst_supply = 0
let worst_clock = 0
let worst_energy = 0
let failed = 0

@CODE_RUNS@
* print no figure from a run that went wrong
if failed > 0
  echo "energy bench failed in $&failed checks"
else
  echo "supply_fj = $&worst_supply"
  echo "clock_fj = $&worst_clock"
  echo "per_decision_fj = $&worst_energy"
end
.endc
.end
