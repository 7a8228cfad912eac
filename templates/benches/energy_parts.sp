* comparator energy per decision, split by the part that draws it
.include @HEADER@
.include @NETLIST@
Xdut vdd vss clk inp inn outp outn pd @TRIM_PORTS@ vdd_buffer vdd_core vdd_latch vdd_trim comparator
Vdd vdd 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}
Vcore vdd_core 0 {vdd}
Vlatch vdd_latch 0 {vdd}
Vtrim_supply vdd_trim 0 {vdd}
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

@SET_CODE@
@TRIP_SEARCH@

tran @STEP@ @RUN_STOP@ 0 @MAX_STEP@
let output = v(outp) - v(outn)

@CYCLE_CHECK@

* integrate each source over the counted cycles
let from = @CLOCK_DELAY@ + (@FIRST_CYCLE@ - 1) * @PERIOD@ - 0.35 * @PERIOD@
let to = from + @CYCLES@ * @PERIOD@
let p_wiring = -v(vdd) * i(vdd)
let p_buffer = -v(vdd_buffer) * i(vbuffer)
let p_core = -v(vdd_core) * i(vcore)
let p_latch = -v(vdd_latch) * i(vlatch)
let p_trim = -v(vdd_trim) * i(vtrim_supply)
let p_clock = -v(clk) * i(vclk)
meas tran e_wiring integ p_wiring from=$&from to=$&to
meas tran e_buffer integ p_buffer from=$&from to=$&to
meas tran e_core integ p_core from=$&from to=$&to
meas tran e_latch integ p_latch from=$&from to=$&to
meas tran e_trim integ p_trim from=$&from to=$&to
meas tran e_clock integ p_clock from=$&from to=$&to

let scale = 1e15 / @CYCLES@
let buffer_all = e_buffer * scale
let core_all = e_core * scale
let latch_all = e_latch * scale
let trim_all = e_trim * scale
let clock_fj = e_clock * scale
let wiring_fj = e_wiring * scale
let total_fj = buffer_all + core_all + latch_all + trim_all + clock_fj + wiring_fj

* keep the name of this run's plot, which the leakage run below replaces
set dynamic = $curplot

* hold the clock high, then low, long enough for every current to settle
* Tight tolerances, because at the default ones the supply currents carry
* numerical noise of several hundred nA, more than the leakage itself.
option reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear
alter @vclk[pulse] = [ 0 $&supply @CLOCK_DELAY@ @EDGE@ @EDGE@ @LEAKAGE_HOLD@ 1 ]
alter @vdp[pwl] = [ 0 $&up_pos 1 $&up_pos ]
alter @vdn[pwl] = [ 0 $&down_pos 1 $&down_pos ]
tran @STEP@ @LEAKAGE_STOP@ 0 @MAX_STEP@
meas tran i_buffer_high avg i(vbuffer) from=@HIGH_START@ to=@HIGH_END@
meas tran i_buffer_low avg i(vbuffer) from=@LOW_START@ to=@LOW_END@
meas tran i_core_high avg i(vcore) from=@HIGH_START@ to=@HIGH_END@
meas tran i_core_low avg i(vcore) from=@LOW_START@ to=@LOW_END@
meas tran i_latch_high avg i(vlatch) from=@HIGH_START@ to=@HIGH_END@
meas tran i_latch_low avg i(vlatch) from=@LOW_START@ to=@LOW_END@
meas tran i_trim_high avg i(vtrim_supply) from=@HIGH_START@ to=@HIGH_END@
meas tran i_trim_low avg i(vtrim_supply) from=@LOW_START@ to=@LOW_END@

let leak = -supply * @PERIOD@ / 2 * 1e15
let buffer_leakage_fj = (i_buffer_high + i_buffer_low) * leak
let core_leakage_fj = (i_core_high + i_core_low) * leak
let latch_leakage_fj = (i_latch_high + i_latch_low) * leak
let trim_leakage_fj = (i_trim_high + i_trim_low) * leak
let leakage_fj = buffer_leakage_fj + core_leakage_fj + latch_leakage_fj + trim_leakage_fj

* each part's own figure is what it draws in a cycle less its leakage; the
* trim devices sit in the core cell, so core_fj holds their charge, and
* trim_fj is the bit buffers alone
let buffer_fj = {$dynamic}.buffer_all - buffer_leakage_fj
let core_fj = {$dynamic}.core_all - core_leakage_fj
let latch_fj = {$dynamic}.latch_all - latch_leakage_fj
let trim_fj = {$dynamic}.trim_all - trim_leakage_fj
let clock_fj = {$dynamic}.clock_fj
let wiring_fj = {$dynamic}.wiring_fj
let total_fj = {$dynamic}.total_fj
let wrong = {$dynamic}.wrong
* print no energy from a run that went wrong
if wrong > 0
  echo "energy split failed in $&wrong checks"
else
  echo "buffer_fj = $&buffer_fj"
  echo "core_fj = $&core_fj"
  echo "latch_fj = $&latch_fj"
  echo "trim_fj = $&trim_fj"
  echo "clock_fj = $&clock_fj"
  echo "wiring_fj = $&wiring_fj"
  echo "buffer_leakage_fj = $&buffer_leakage_fj"
  echo "core_leakage_fj = $&core_leakage_fj"
  echo "latch_leakage_fj = $&latch_leakage_fj"
  echo "trim_leakage_fj = $&trim_leakage_fj"
  echo "leakage_fj = $&leakage_fj"
  echo "total_fj = $&total_fj"
end
.endc
.end
