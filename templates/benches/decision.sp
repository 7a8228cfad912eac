* comparator decision time, 1 mV beyond the trip point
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
let worst_time = 0
let worst_buffer = 0
let worst_core = 0
let worst_latch = 0
let failed = 0

@CODE_RUNS@
* print no figure from a run that went wrong
if failed > 0
  echo "decision bench failed in $&failed checks"
else
  let time_ns = worst_time * 1e9
  let buffer_ns = worst_buffer * 1e9
  let core_ns = worst_core * 1e9
  let latch_ns = worst_latch * 1e9
  echo "buffer_ns = $&buffer_ns"
  echo "core_ns = $&core_ns"
  echo "latch_ns = $&latch_ns"
  echo "time_ns = $&time_ns"
end
.endc
.end
