Design review table
===================

This table follows the findings of the plan's design review, one row each,
and records what the project has done about them. A finding whose part does
not exist yet is marked *not built yet*. Its pending row in
``signoff/pending`` stays until the part is built and its test passes.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 38 28

   * - #
     - Finding
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The trim search fails the offset rows under the comparator's noise
     - serious
     - The search will run with the design's own noise generators, driven by
       ``trrandom``; the split between single and repeated decisions will come
       from a model of the search.
     - not built yet (``ilmat:rtl:trim_search``, both offset rows pending)
   * - 2
     - The halved-width fault can be absorbed by the trim
     - serious
     - The trim range will be 4.5 sigma of the untrimmed offset where it is
       smallest, never rounded up to a power of two; the catch is predicted
       in the sizing report.
     - not built yet (``ilmat:fault:halved_input_width``)
   * - 3
     - The doubled-LSB fault is marginal for small LSBs
     - serious
     - The LSB will be at least 1.2 mV where it is largest.
     - not built yet (``ilmat:fault:doubled_trim_lsb``)
   * - 4
     - The offset bench cannot measure saturated samples
     - serious
     - The trip point will be found by successive approximation on the input,
       in the same run, over the trim range plus 5 sigma.
     - not built yet (offset bench). The same in-run bisection is used by the
       ``decision`` bench and tested on the stand-in comparator with trip
       points of +3.1 mV and -7.3 mV (``tests/test_benches.tcl``).
   * - 5
     - ``trnoise`` aborts on clock edges
     - serious
     - The noise step will divide the clock period and the clock will be
       delayed by half a step.
     - not built yet (``comparator:spec:noise*``)
   * - 6
     - The search decides during the supply ramp
     - serious
     - A power-on reset will hold the search until ``vdd`` reaches 95 % of its
       corner value, and the first evaluation will be discarded.
     - not built yet (``comparator:spec:trim_time*``)
   * - 7
     - The trim code changes inside the integration window
     - serious
     - The code will be updated on the falling edge of ``clk``, with bridges
       that switch in 50 ps.
     - not built yet (``ilmat:rtl:trim_search``)
   * - 8
     - LSB and range move with the input pair's gm/ID
     - serious
     - The LSB will be sized where it is largest and the range where it is
       smallest, and both offset rows run at all three corners.
     - not built yet (``ilmat:cell:trim_dac``)
   * - 9
     - Decision time at ``ss_cold`` does not close
     - serious
     - The sizing step splits the decision time into buffer, core and output
       stage in its model, chooses the variant and sizes for 2.3 ns on the
       schematic with a wiring allowance, and simulates the chosen point
       beside the prediction. The chosen point decides in 2.37 ns there and
       3.63 ns after extraction with capacitance only, because the layout
       does not hold the allowance yet; the row is not met.
     - *Sizing the comparator*; ``decision_time`` row at ``ss_cold`` and
       0.65 V in every ``signoff run``; pending row
       ``comparator:spec:decision_time*``
   * - 10
     - Energy at ``ff_hot`` does not close
     - serious
     - The sizing step counts the energy part by part (clock source, buffer,
       core, output stage, leakage) and minimises it under the decision-time
       and noise bounds. No variant of the front reaches 150 fJ at the
       noise that the offset and noise rows need; the chosen point draws
       251 fJ on the schematic with the allowance and 314 fJ after
       extraction. The row is not met.
     - *Sizing the comparator*, "What limits the front"; ``energy`` row at
       ``ff_hot`` in every ``signoff run``; pending row
       ``comparator:spec:energy*``
   * - 11
     - The noise margin lies inside the measurement's scatter
     - serious
     - Noise targets of 0.5 mV at ``tt`` and 0.7 mV at ``ff_hot``. The
       sizing step predicts the noise of every point; no point under the
       2.3 ns bound reaches 0.5 mV, and the chosen point is predicted at
       0.67 mV at ``tt`` and 1.14 mV at ``ff_hot``. A transient check of the
       input pair's share (``tests/noise_check.tcl``) read 1.07 to 1.19
       times the prediction at ``tt`` and 0.65 to 0.85 times at ``ff_hot``.
     - *Sizing the comparator*; the noise bench is not built yet
       (``comparator:spec:noise*``)
   * - 12
     - The CI budget was computed on wrong figures
     - serious
     - Every ngspice run uses one thread and a 19 ps maximum step. The cost of
       one clock cycle of the extracted block was measured and the budget
       redone from it in *First StrongARM core*, with the wall time of
       ``.ci/run``.
     - *First StrongARM core*, section CI budget; the characterisation
       rebuilt in CI, *Characterisation tables*, section Cost
   * - 13
     - The input pair is below threshold at ``ss_cold`` with a half-supply
       common mode
     - serious
     - The common mode is 0.65 V to 0.75 V; 0.57 V is a stretch row.
     - ``decision_time`` at 0.65 V on ``ss_cold``;
       ``decision_time_half_supply`` (stretch)

Findings of the review of the amended plan
------------------------------------------

Findings 14, 16 and 18 replace the fixes given above for findings 1, 10
and 3.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 38 28

   * - #
     - Finding
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 14
     - Device noise generators pace the whole offset run
     - serious
     - The offset and power-up benches will use one input-referred
       ``trrandom`` source with a new value each cycle, in the reset phase;
       the device generators stay in the noise bench. The channel noise
       table that the generators will read is built
       (*Characterisation tables*).
     - not built yet (``comparator:spec:trim_time*``, both offset rows)
   * - 15
     - Rows closed before the parts that load them exist
     - serious
     - The trim DAC and the power-down gating are drawn before the
       decision and energy rows are closed. The sizing step does not close
       them: it sizes the core without the trim DAC, and both rows stay
       pending.
     - not built yet (``ilmat:cell:trim_dac``); both rows stay pending
   * - 16
     - Long L on clocked devices raises energy
     - serious
     - The sizing step takes every pMOS length outside the latch as a
       variable of the energy sum at ``ff_hot`` (0.35, 0.5 or 0.75 um), with
       the decision time as a bound; the input pair, tail and latch stay at
       0.35 um, where the integration and regeneration tables are. The
       report gives the energy by part, predicted beside simulated, and the
       predicted energy and time of the chosen point at each other length of
       each group.
     - *Sizing the comparator*, sections "Predicted beside simulated" and
       the length table (``make size``)
   * - 17
     - The ``.noise`` check fails with a correct generator
     - serious
     - The check will set the load resistors ``noisy=0``.
     - not built yet (``comparator:spec:noise*``)
   * - 18
     - The 1.2 mV LSB floor does not give 2.4 mV when doubled
     - moderate
     - The LSB bound will come from the search model.
     - not built yet (``ilmat:fault:doubled_trim_lsb``)
   * - —
     - The expected Pelgrom figure of the pfet was wrong
     - found while preparing the characterisation step
     - The characterisation measures each size's sensitivity of VGS to the
       kit's delvto in a second run and compares the Monte Carlo sigma of
       each size with sw_mm_vth0 times that sensitivity times
       sqrt(2 / (W L)).
     - ``tests/test_pelgrom.tcl``, on the committed Pelgrom tables

Findings that the chosen variant reopens
----------------------------------------

The sizing step chose the pull-down output stage with the integration-node
reset (*Sizing the comparator*, from the ``make size`` run of 2026-12-22).
These findings bear on that choice.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Finding
     - Fix
     - Test or run
   * - Memory between decisions: a variant whose latch-node load depends on
       the held decision, or whose nodes are not reset in time, moves its
       trip point with the last decision, and no trim removes that.
     - The sizing step simulates every variant's candidate with the
       ``memory`` bench at ``ss_cold`` and ``ff_hot`` and rejects one beyond
       0.2 mV. The Nikolic-style candidates moved by up to about 4.8 mV and
       the equaliser candidates by up to about 0.3 mV; the chosen point moves
       by 0.013 mV. Design rules hold every reset to ten time constants
       inside the reset phase and every keeper and helper below half its
       opposing device.
     - ``make size`` (the report's memory table); ``tests/test_size.tcl``
       measures a stand-in comparator with a known memory in both senses,
       and one just past the limit
   * - Kickback: the latch nodes swing fully while the input pair sees them
       through its gate-drain capacitance.
     - Not changed by the variant, since the output stage loads only the
       latch nodes and the pull-down stage puts inverters there. The
       kickback bench is not built yet.
     - not built yet (stretch row ``kickback``, pending
       ``ilmat:stretch:kickback``)
   * - The trim's loading of the integration nodes slows integration at the
       extreme code.
     - Not sized yet. The chosen point's integration node carries the
       allowance and its devices only; the trim DAC issue adds its units and
       closes the rows at three codes.
     - not built yet (``ilmat:cell:trim_dac``)

Findings from the first extracted layout
----------------------------------------

These were found while bringing up the first core and are kept here because
they shape later work.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Finding
     - Fix
     - Test or run
   * - A NAND latch driven straight from the latch nodes loads them by an
       amount that depends on the held decision. The schematic showed
       hysteresis of 5 to 10 mV at ``ss_cold`` and a reversed decision at
       ``ff_hot`` for a 1 mV input.
     - The latch nodes drive two inverters on each side, whose input load is
       the same in every held state, and the latch nodes sit on the grounded
       side of each NAND stack.
     - ``decision`` bench, whose alternating 1 mV input fails on any
       memory larger than 1 mV
   * - With wiring, a weak clock-buffer falling edge left the latch nodes
       short of ``vdd`` at the next evaluation, so the trip point moved by
       3 mV with the previous decision.
     - The non-critical buffer edge is sized to finish the reset well inside
       the 5 ns reset phase, not for least energy.
     - ``decision`` and ``energy`` benches at ``ff_hot`` after extraction
   * - A sizing tuned on the extracted netlist moved its trip point by 18 mV
       towards the previous decision at ``ss_cold``, so it flipped every
       cycle. An input that only alternates cannot tell this from a correct
       decision, and the first ``decision`` bench passed it.
     - The ``decision`` bench repeats each sign once after the timed cycles,
       and every cycle must decide with its input.
     - ``tests/test_benches.tcl``: a stand-in whose trip point moves 3 mV
       with, and 3 mV against, the previous decision gives no figure

Cases from the second review of the plan
----------------------------------------

Both cases hold for the plan. Neither part exists yet, so each rule below is
written into the description of the part that must carry it, and the case
stays open under the pending rows of that part.

.. list-table::
   :header-rows: 1
   :widths: 6 34 36 24

   * - Case
     - What fails
     - Rule for the part
     - Status
   * - 4.1
     - A trim code found at 0.70 V and one temperature is only checked there.
       A width or capacitance trim moves the trip point in proportion to the
       input pair's ID/gm, which changes across the common-mode range and
       with temperature, so the residual offset grows elsewhere.
     - The offset bench measures the frozen code at 0.65 V and 0.75 V as
       well and prints the worst. The same-seed samples are repeated with
       that code at the other temperature and supply ends. The trim kind is
       chosen on these figures.
     - not built yet; pending under both offset rows and
       ``ilmat:cell:trim_dac``
   * - 4.2
     - With ``pd`` high at power-up the search reads one held decision about
       16 times, drives the code to an end of its range and sets done. A
       ``pd`` pulse during the search spoils the remaining decisions.
     - The search pauses while ``pd`` is high, discards the first
       evaluation after ``pd`` falls and keeps its code once done is set. A
       power-up bench starts with ``pd`` high.
     - not built yet; pending under ``ilmat:rtl:trim_search`` and
       ``comparator:spec:trim_time*``

The scaling behind case 4.1 was simulated on the schematic of the first
hand-chosen sizing (``signoff sim signoff/comparator.toml decision
--schematic`` at each corner, with ``in_p`` widened from 4.0 um to 4.2 um).
The 5 % width imbalance moved the trip point by the amounts below. Across the
common-mode range the shift grows by 15 % to 24 %, so a code that cancels
20 mV of offset at 0.70 V leaves about 2 mV at either end, which is the whole
limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shift at 0.65 V
     - Shift at 0.75 V
   * - ``tt``
     - -2.18 mV
     - -2.64 mV
   * - ``ss_cold``
     - -1.90 mV
     - -2.36 mV
   * - ``ff_hot``
     - -2.63 mV
     - -3.02 mV
