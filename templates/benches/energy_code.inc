* code @CODE_NAME@, @CODE@
@SET_CODE@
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

let failed = failed + wrong
let code_supply_fj = supply_energy / @CYCLES@ * 1e15
let code_clock_fj = clock_energy / @CYCLES@ * 1e15
let code_fj = code_supply_fj + code_clock_fj
echo "energy_@CODE_NAME@_fj = $&code_fj"
if code_fj > worst_energy
  let worst_energy = code_fj
  let worst_supply = code_supply_fj
  let worst_clock = code_clock_fj
end

