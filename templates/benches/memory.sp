* comparator memory, trip point after a decision of each sign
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
let trips = vector(2)
@SET_CODE@

* two decisions of one sign, then bisect the third cycle's input
let side = 0
while side < 2
  let sign = 1 - 2 * side
  let before = sign * @MEMORY_LEVEL@ / 2
  let low = -@MEMORY_RANGE@
  let high = @MEMORY_RANGE@
  let count = 0
  while count < @MEMORY_STEPS@
    let mid = (low + high) / 2
    let up = mid / 2
    let down = -mid / 2
    let minus = -before
    alter @vdp[pwl] = [ 0 $&before @CHANGE@ $&before @CHANGED@ $&up ]
    alter @vdn[pwl] = [ 0 $&minus @CHANGE@ $&minus @CHANGED@ $&down ]
    tran @STEP@ @STOP@ 0 @MAX_STEP@
    let output = v(outp) - v(outn)
    meas tran first find output at=@READ_FIRST@
    meas tran second find output at=@READ_SECOND@
    meas tran decided find output at=@READ_TEST@
    if first * sign < half | second * sign < half
      echo "a decision before the test went against its input"
      let wrong = wrong + 1
    end
    if decided > 0
      let high = mid
    else
      let low = mid
    end
    destroy
    let count = count + 1
  end
  let trip = (low + high) / 2
  if abs(trip) > 0.95 * @MEMORY_RANGE@
    echo "the trip point is outside the searched range"
    let wrong = wrong + 1
  end
  let trips[side] = trip
  let side = side + 1
end

* print no figure from a run that went wrong
if wrong > 0
  echo "memory bench failed in $&wrong checks"
else
  let after_positive_mv = trips[0] * 1e3
  let after_negative_mv = trips[1] * 1e3
  let memory_mv = after_positive_mv - after_negative_mv
  echo "after_positive_mv = $&after_positive_mv"
  echo "after_negative_mv = $&after_negative_mv"
  echo "memory_mv = $&memory_mv"
end
.endc
.end
