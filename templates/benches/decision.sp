* comparator decision time, 1 mV beyond the trip point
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

* time each alternating cycle to the later output crossing
let worst = 0
let cycle = @FIRST_CYCLE@
while cycle <= @LAST_TIMED@
  let index = cycle - 1
  let sign = 2 * positive[index] - 1
  let edge = @CLOCK_DELAY@ + (cycle - 1) * @PERIOD@ + @EDGE@ / 2
  let before = edge - @EDGE@
  let to_outp = -1
  let to_outn = -1
  let to_buffer = -1
  let to_latch = -1
  meas tran to_outp trig v(clk) val=$&half rise=1 td=$&before targ v(outp) val=$&half cross=1 td=$&before
  meas tran to_outn trig v(clk) val=$&half rise=1 td=$&before targ v(outn) val=$&half cross=1 td=$&before
  meas tran to_buffer trig v(clk) val=$&half rise=1 td=$&before targ v(xdut.clki) val=$&half rise=1 td=$&before
  if sign > 0
    meas tran to_latch trig v(clk) val=$&half rise=1 td=$&before targ v(xdut.x_p) val=$&half fall=1 td=$&before
  else
    meas tran to_latch trig v(clk) val=$&half rise=1 td=$&before targ v(xdut.x_n) val=$&half fall=1 td=$&before
  end
  if to_outp < 0 | to_outn < 0 | to_buffer < 0 | to_latch < 0
    echo "cycle $&cycle has a crossing missing"
    let wrong = wrong + 1
  end
  let later = to_outp
  if to_outn > later
    let later = to_outn
  end
  echo "cycle $&cycle sign $&sign outp $&to_outp outn $&to_outn"
  if later > worst
    let worst = later
    let worst_buffer = to_buffer
    let worst_core = to_latch - to_buffer
    let worst_latch = later - to_latch
  end
  let cycle = cycle + 1
end

* print no figure from a run that went wrong
if wrong > 0
  echo "decision bench failed in $&wrong checks"
else
  let time_ns = worst * 1e9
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
