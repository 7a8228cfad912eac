* Stand-in comparator whose trip point moves by SHIFT volts times the sign of its last decision
.param shift=0
.subckt comparator vdd vss clk inp inn outp outn pd
* decide on the input less the shift left by the last decision
Bdecide decide vss V = tanh((V(inp) - V(inn) - shift * V(last)) * 1e6)
Bhold hold vss V = V(vdd) - V(clk)
* follow the decision while clk is high, and keep it in the reset phase
Strack decide now clk vss follow
Cnow now vss 1p
* take the decision as the last one while clk is low
Skeep now last hold vss follow
Clast last vss 1p
Boutp outp vss V = V(vdd) / 2 * (1 + V(now))
Boutn outn vss V = V(vdd) / 2 * (1 - V(now))
.model follow sw vt=0.6 vh=0.01 ron=10 roff=1e12
.ends comparator
