* find the trip point by bisection, both inputs steady
let low = -@SEARCH_RANGE@
let high = @SEARCH_RANGE@
let count = 0
while count < @SEARCH_STEPS@
  let mid = (low + high) / 2
  let up = mid / 2
  let down = -mid / 2
  alter @vdp[pwl] = [ 0 $&up 1 $&up ]
  alter @vdn[pwl] = [ 0 $&down 1 $&down ]
  tran @STEP@ @SEARCH_STOP@ 0 @MAX_STEP@
  let output = v(outp) - v(outn)
  meas tran decided find output at=@SEARCH_READ@
  if decided > 0
    let high = mid
  else
    let low = mid
  end
  destroy
  let count = count + 1
end
let trip = (low + high) / 2
let trip_mv = trip * 1e3
echo "trip_@CODE_NAME@_mv = $&trip_mv"

* step 1 mV beyond the trip point, cycle by cycle in the order of signs
let up_pos = (trip + @OVERDRIVE@) / 2
let up_neg = (trip - @OVERDRIVE@) / 2
let down_pos = -up_pos
let down_neg = -up_neg
compose positive values @POSITIVE@
alter @vdp[pwl] = [ @WAVE_P@ ]
alter @vdn[pwl] = [ @WAVE_N@ ]
