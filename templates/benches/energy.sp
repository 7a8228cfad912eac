* comparator energy per decision, 1 mV beyond the trip point, alternating
Xdut vdd vss clk inp inn outp outn comparator
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} @CLOCK_DELAY@ @EDGE@ @EDGE@ @CLOCK_HIGH@ @PERIOD@)
Vcm cm 0 {vcm}
Vdp inp cm dc 0 pwl(0 0 1 0)
Vdn inn cm dc 0 pwl(0 0 1 0)
Cp outp 0 @LOAD@
Cn outn 0 @LOAD@
* Gear integration: the trapezoidal rule stopped with 'timestep too small'
* at the clock's falling edge on some sizings; on the chosen sizing both
* gave the same decision time, energy and memory within 0.1 %
.option method=gear
.csparam supply={vdd}
.control
set num_threads=1
let half = supply / 2

@TRIP_SEARCH@

tran @STEP@ @RUN_STOP@ 0 @MAX_STEP@
let output = v(outp) - v(outn)

@CYCLE_CHECK@

* integrate the power from vdd and from the clock source
let from = @CLOCK_DELAY@ + (@FIRST_CYCLE@ - 1) * @PERIOD@ - 0.35 * @PERIOD@
let to = from + @CYCLES@ * @PERIOD@
let supply_power = -v(vdd) * i(vdd)
let clock_power = -v(clk) * i(vclk)
let supply_energy = -1
let clock_energy = -1
meas tran supply_energy integ supply_power from=$&from to=$&to
meas tran clock_energy integ clock_power from=$&from to=$&to
if supply_energy < 0
  echo "the supply energy was not measured"
  let wrong = wrong + 1
end

* print no figure from a run that went wrong
if wrong > 0
  echo "energy bench failed in $&wrong checks"
else
  let supply_fj = supply_energy / @CYCLES@ * 1e15
  let clock_fj = clock_energy / @CYCLES@ * 1e15
  let per_decision_fj = supply_fj + clock_fj
  echo "supply_fj = $&supply_fj"
  echo "clock_fj = $&clock_fj"
  echo "per_decision_fj = $&per_decision_fj"
end
.endc
.end
