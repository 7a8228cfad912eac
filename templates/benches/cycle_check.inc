* every counted cycle must decide with its input
let wrong = 0
let cycle = @FIRST_CYCLE@
while cycle <= @LAST_CYCLE@
  let index = cycle - 1
  let sign = 2 * positive[index] - 1
  let after = @CLOCK_DELAY@ + (cycle - 1) * @PERIOD@ + @EDGE@ / 2 + @EVALUATION@
  let state = 0
  meas tran state find output at=$&after
  if state * sign < half
    echo "cycle $&cycle decided against its input"
    let wrong = wrong + 1
  end
  let cycle = cycle + 1
end
