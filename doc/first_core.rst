First StrongARM core
====================

The first block is the comparator core without trim: a clock buffer, an
nMOS-input StrongARM latch and a NAND set-reset output latch, laid out by
``bin/ilmat layout`` and signed off after extraction. This report gives its
decision time and energy after extraction, splits both into their parts, and
redoes the CI budget from the measured cost of simulating the extracted block.
It answers findings 9, 10 and 12 of the design review.

Every figure below comes from the hand sizing that ``designs/comparator/sizing.tcl``
held in the commit that adds this report, and the layout drawn from it. Those
sizes are kept in ``designs/comparator/attempts/first_core.tcl``; the sizing
step has since replaced them (*Sizing the comparator*). The run that made each
figure is named with it.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Notes
   * - clock buffer
     - ``ck1_*``, ``ck2_*``
     - two inverters from ``clk`` to ``clki``, which drives the tail and the
       four reset switches
   * - StrongARM latch
     - ``tail``, ``in_*``, ``xn_*``, ``xp_*``, ``rd_*``, ``rx_*``
     - integration nodes ``di_p``, ``di_n``; latch nodes ``x_p``, ``x_n``,
       which fall on a decision
   * - output latch
     - ``s1*``, ``s2*``, ``g*``
     - two inverters on each latch node, then a NAND set-reset latch on
       ``outp`` and ``outn``

Two choices differ from the plan's first sketch, and both come from
simulation of this core:

* The latch nodes drive inverters, not the NAND latch. A NAND gate whose
  input is a latch node loads that node by an amount that depends on the
  decision it holds. On the schematic this gave 5 to 10 mV of hysteresis at
  ``ss_cold`` and a reversed decision for a 1 mV input at ``ff_hot``. An
  inverter's input load is the same in every held state. In the NAND gates
  the set input drives the transistor next to ground for the same reason.
* The falling edge of ``clki`` starts the reset. With the wiring of the
  layout, a buffer sized only for the rising edge left the latch nodes 20 mV
  short of ``vdd`` at the next evaluation, and the trip point moved by 3 mV
  with the previous decision. The ``decision`` bench now repeats each input
  sign once, so a comparator whose trip point follows its previous decision
  by more than the 1 mV overdrive prints no figure. Probed on this sizing by
  bisecting the trip point after a +20 mV and after a -20 mV decision on the
  extracted netlist, the shift is 0.02 mV at ``ss_cold`` and 0.65 V, and below
  0.01 mV at ``tt`` and ``ff_hot``.

The sizes are a hand-chosen starting point. They were picked by trial runs of
the ``decision`` bench at ``ss_cold`` and the ``energy`` bench at ``ff_hot`` on
the extracted layout, keeping the decision time near 4 ns and lowering the
energy. The sizing step has since replaced them.

The block measures 17.54 um by 29.20 um (516 um2, under the 800 um2 stretch
limit) and carries 67.4 fF of extracted wiring capacitance (``signoff run``,
figures ``comparator.area_um2`` and ``comparator.wiring_fF``). Its parasitics
are mirror-symmetric: the trip point of the nominal die lies between 0.15 mV
and 0.56 mV at the three corners (``trip_mv`` of the ``decision`` bench).

Results after extraction
------------------------

Figures from ``signoff run signoff/comparator.toml`` on this commit, which ends
in ``SIGNOFF OPEN``. DRC, LVS and extraction pass.

.. list-table:: Decision time, 1 mV beyond the trip point, 10 fF loads (limit 3 ns)
   :header-rows: 1

   * - Corner
     - 0.65 V
     - 0.75 V
   * - ``tt``
     - 2.53 ns
     - 2.36 ns
   * - ``ss_cold``
     - 3.99 ns
     - 3.49 ns
   * - ``ff_hot``
     - 2.00 ns
     - 1.92 ns

.. list-table:: Energy per decision at 100 MHz (limit 150 fJ)
   :header-rows: 1

   * - Corner
     - 0.65 V
     - 0.75 V
   * - ``tt``
     - 192 fJ
     - 200 fJ
   * - ``ss_cold``
     - 156 fJ
     - 162 fJ
   * - ``ff_hot``
     - 284 fJ
     - 293 fJ

Neither row is met. Decision time misses at ``ss_cold`` at both common modes,
by 1.0 ns at 0.65 V. Energy misses at every corner, by 143 fJ at ``ff_hot``.
The stretch row at 0.57 V prints no figure at ``ss_cold``, because the latch
does not decide within the 5 ns evaluation phase. At ``tt`` it takes 3.48 ns
and at ``ff_hot`` 2.27 ns.

Decision time by part
---------------------

The ``decision`` bench prints the parts of its slowest cycle: ``buffer_ns``
from ``clk`` to ``clki`` crossing ``vdd``/2, ``core_ns`` from there to the
falling latch node crossing ``vdd``/2, and ``latch_ns`` from there to the
later of the two outputs. Figures from the same ``signoff run``, ``ss_cold``.

.. list-table::
   :header-rows: 1

   * - Part
     - Target in the plan
     - 0.65 V
     - 0.75 V
     - Distance at 0.65 V
   * - clock buffer
     - 0.25 ns
     - 0.22 ns
     - 0.22 ns
     - 0.03 ns inside
   * - StrongARM core, with drawn junctions and wiring
     - 2.0 ns
     - 1.77 ns
     - 1.08 ns
     - 0.23 ns inside
   * - output latch on 10 fF
     - 0.3 ns
     - 2.00 ns
     - 2.19 ns
     - 1.70 ns over
   * - trim loading
     - 0.15 ns
     - not built
     - not built
     -
   * - total
     - 3 ns limit, 2.5 ns target
     - 3.99 ns
     - 3.49 ns
     - 0.99 ns over the limit

The output latch is the part that fails. Its time starts when the falling
latch node crosses ``vdd``/2, and at ``ss_cold`` the node falls slowly from
there: the last of its charge leaves through the latch nMOS, the input device
and the tail in series, and the input device runs close to threshold (0.65 V
against about 0.62 V). A probe of one decision with a 0.5 mV input (the
bench's deck on the extracted netlist, ``ss_cold``, 0.65 V) shows the stages.
The first inverter, whose threshold sits low at this corner, crosses
``vdd``/2 0.82 ns after the latch node, when the node is below 0.25 V. The
second inverter takes 0.29 ns, the first NAND transition 0.30 ns and the
second, on 10 fF, 0.57 ns. The plan's 0.3 ns assumed a NAND latch on the latch
nodes and no inverters. The next steps are a faster final discharge of the
latch node (a wider input pair, which this sizing has already pushed to 8 um,
or less wiring on ``x`` and ``di``), a first inverter with a higher threshold
that still does not trip on the common-mode dip of both latch nodes, and an
output latch that switches both outputs together.

The equation for the latch delay in the dissertation (Section IV.2.1,
equation 14) puts the regeneration time at C/gm times the log of the gain
needed. The core part stays inside its target here because the input pair was
made wide. Its capacitance is what the energy pays for below.

Energy by part
--------------

The ``energy_parts`` bench splits the supply into one source for each part of
the extracted netlist (``bin/ilmat parts`` assigns each transistor on ``vdd``
to its part by the net on its other side). Capacitance from signal nets to the
``vdd`` net stays on the common source, reported as wiring. Leakage is the
supply current averaged over the last 10 ns of 40 ns with the clock held high
and then 40 ns held low. Figures from ``signoff sim signoff/comparator.toml
energy_parts --corner ff_hot`` (and ``tt``, ``ss_cold``) on this commit, at
the corners' common mode of 0.70 V.

.. list-table::
   :header-rows: 1

   * - Part
     - ``ff_hot``
     - of it leakage
     - ``tt``
     - ``ss_cold``
   * - clock buffer
     - 71.6 fJ
     - 6.5 fJ
     - 53.1 fJ
     - 43.7 fJ
   * - StrongARM core nodes
     - 99.5 fJ
     - 6.5 fJ
     - 71.2 fJ
     - 56.2 fJ
   * - output latch
     - 112.5 fJ
     - 25.3 fJ
     - 67.9 fJ
     - 55.6 fJ
   * - clock source
     - 4.9 fJ
     -
     - 4.1 fJ
     - 3.4 fJ
   * - wiring to ``vdd``
     - -0.1 fJ
     -
     - -0.1 fJ
     - -0.1 fJ
   * - total
     - 288.4 fJ
     - 38.3 fJ
     - 196.2 fJ
     - 158.7 fJ

The totals agree with the ``energy`` bench, which gives 284 fJ and 293 fJ at
0.65 V and 0.75 V at ``ff_hot``. The test ``parts add up to the energy bench
on the schematic`` holds the two benches within 2 % of each other.

Against the plan's target of 130 fJ at ``ff_hot`` the block is 158 fJ over.
Leakage (38 fJ) is close to what the review expected (17.5 fJ in the core
and 13 fJ more), and most of it is in the output latch, whose two pMOS
devices on the low output and whose first inverters leak at 125 C. The
remaining 250 fJ is switched capacitance, about 160 fF at 1.26 V. Of that,
67 fF is wiring and much of the rest is the 8 um input pair, the 4 um tail
and the 1.6 um output pull-ups that the decision time asked for. Even at
``ss_cold``, where leakage is negligible, the block takes 159 fJ. So the
energy row cannot close by leakage alone; it needs less switched capacitance,
which the joint sizing of time, energy and noise must find.

The output latch's leakage was checked by hand. One ``op`` run at ``ff`` and
125 C of single ``sky130_fd_pr__pfet_01v8_lvt`` devices with VGS = 0 and
|VDS| = 1.26 V gives 0.614 uA for W/L = 0.65/0.35, 1.024 uA for 1.64/0.35,
0.050 uA for 0.42/0.53 and 0.041 uA for 0.42/0.56. In the reset phase both
first-inverter pMOS (0.65/0.35) and both pMOS of the NAND on the low output
(1.64/0.35 and 0.42/0.53) are off, 2.30 uA in all. After a decision one
first-inverter pMOS turns on and the winning side's second-inverter pMOS
(0.42/0.56) turns off, 1.73 uA. Half a period of each at 1.26 V gives 25.4 fJ,
against 25.3 fJ from the bench.

Simulation cost and CI budget
-----------------------------

``make cycle-cost`` runs the extracted block (40 transistors and 106
capacitors) at ``tt`` on one ngspice thread with a 19 ps maximum step, for 0
and for 400 clock cycles. On this machine it took 3.1 s and 34.2 s, so the
models and the operating point cost about 3 s a run and one clock cycle costs
78 ms. The plan's bare latch took 22 ms a cycle at a 50 ps step. The whole
``signoff run`` took 7.4 s of wall time and 48 s of CPU time on 8 cores, most
of it the 15 runs of the ``decision`` and ``energy`` benches.

The maximum step is 19 ps, not 20 ps. With 20 ps, which divides the clock
period and the edges, runs longer than about ten cycles aborted with
'timestep too small' on a clock or input edge.

The budget below redoes the plan's table with 3 s a run and 78 ms a cycle.
Rows whose work is not built yet remain estimates. Noise and offset runs are
costed at three times and twice the cycle cost, for their noise generators.

.. list-table::
   :header-rows: 1

   * - Work
     - CPU time
     - Basis
   * - characterisation rebuilt and compared
     - 3 min
     - the plan's estimate; not built
   * - netlist, benches, layout
     - 1 s
     - measured; a Verilator build is not built yet
   * - DRC, LVS, extraction
     - 5 s
     - measured in ``signoff run``
   * - decision and energy at 3 corners
     - 48 s
     - measured in ``signoff run``
   * - powerup, leakage, kickback at 3 corners
     - 1 min
     - estimate, about 25 cycles a run
   * - noise at 3 corners
     - 5 min
     - estimate, 400 cycles a corner at 0.23 s a cycle
   * - offset, 40 samples at each of 3 corners
     - 20 min
     - estimate, about 60 cycles of search and 28 of bisection a sample at
       0.16 s a cycle
   * - two fault entries, each with the 3 sigma offset row
     - 40 min
     - the offset row twice more, layout rebuilt
   * - project tests
     - 19 s
     - measured, ``make test``
   * - total
     - about 70 min of CPU, about 36 min on 2 cores
     -

The faults remain the largest item. The last ``.ci/run`` on a clean clone
with an empty ``HOME`` took 29 s of wall time on this machine.
