* code @CODE_NAME@, @CODE@
@SET_CODE@
@TRIP_SEARCH@

tran @STEP@ @RUN_STOP@ 0 @MAX_STEP@
let output = v(outp) - v(outn)

@CYCLE_CHECK@

* time each alternating cycle to the later output crossing
let worst_here = 0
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
  if later > worst_here
    let worst_here = later
  end
  if later > worst_time
    let worst_time = later
    let worst_buffer = to_buffer
    let worst_core = to_latch - to_buffer
    let worst_latch = later - to_latch
  end
  let cycle = cycle + 1
end

let failed = failed + wrong
let code_ns = worst_here * 1e9
echo "time_@CODE_NAME@_ns = $&code_ns"

