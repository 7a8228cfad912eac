* code @CODE_NAME@, @CODE@
@SET_CODE@
@TRIP_SEARCH@

* two decisions of one sign, then bisect the third cycle's input about the
* code's own trip point
let centre = trip
let trips = vector(2)
let side = 0
while side < 2
  let sign = 1 - 2 * side
  let before = centre / 2 + sign * @MEMORY_LEVEL@ / 2
  let minus = -before
  let low = centre - @MEMORY_RANGE@
  let high = centre + @MEMORY_RANGE@
  let count = 0
  while count < @MEMORY_STEPS@
    let mid = (low + high) / 2
    let up = mid / 2
    let down = -mid / 2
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
  let found = (low + high) / 2
  if abs(found - centre) > 0.95 * @MEMORY_RANGE@
    echo "the trip point is outside the searched range"
    let wrong = wrong + 1
  end
  let trips[side] = found
  let side = side + 1
end
let after_positive_mv = trips[0] * 1e3
let after_negative_mv = trips[1] * 1e3
let code_memory_mv = after_positive_mv - after_negative_mv
echo "after_positive_@CODE_NAME@_mv = $&after_positive_mv"
echo "after_negative_@CODE_NAME@_mv = $&after_negative_mv"
echo "memory_@CODE_NAME@_mv = $&code_memory_mv"
if abs(code_memory_mv) > abs(worst_memory)
  let worst_memory = code_memory_mv
end
