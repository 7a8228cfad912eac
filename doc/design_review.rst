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
     - The search will run with the design's own noise, driven by
       ``trrandom``. The split between single and repeated decisions comes
       from the search model of the sizing step (``lib/ilmat/search.tcl``),
       which runs the search on Gaussian die offsets with each corner's
       predicted noise and chooses the split at each corner.
     - *Sizing the comparator*, section "Predicted offset and faults"
       (``make size``); ``tests/test_search.tcl``. The search RTL and the
       offset rows are not built yet (``ilmat:rtl:trim_search``, both
       offset rows pending)
   * - 2
     - The halved-width fault can be absorbed by the trim
     - serious
     - The trim range is 4.5 sigma of the untrimmed offset where it is
       smallest, the LSB that range over 2^(N-1), never rounded up to a
       power of two. The sizing step predicts the catch on 40 fixed seeds
       and over 400 seed sets at each corner, with the trip shift of a
       halved input device simulated on the schematic: in the ``make size`` run of 2026-12-22 the halved width shifts the trip point by +21, +18 and +26 mV at ``tt``, ``ss_cold`` and ``ff_hot``, inside the drawn range of about ±36 and ±51 mV at ``tt`` and ``ff_hot``, so the fault is predicted caught in 19 %, 97 % and 1 % of seed sets. The trim absorbs it at two corners, and the fault will stand as a listed miss unless the offset bench shows otherwise.
     - *Sizing the comparator*, section "Predicted offset and faults"
       (``make size``). The fault entry is not built yet
       (``ilmat:fault:halved_input_width``); it lands with the offset bench
   * - 3
     - The doubled-LSB fault is marginal for small LSBs
     - serious
     - Replaced by finding 18: the LSB floor comes from the search model.
     - see finding 18; the fault entry is not built yet
       (``ilmat:fault:doubled_trim_lsb``)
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
       that switch in 50 ps. On the extracted block a change made there
       does not hold in the next decision at ``tt`` nor in the two next at
       ``ss_cold`` (runs of 2026-12-23), so the search must let those
       decisions pass.
     - not built yet (``ilmat:rtl:trim_search``); the set-up time was swept
       on the extraction at each corner (runs of 2026-12-23, the project
       guide's section "Ports")
   * - 8
     - LSB and range move with the input pair's gm/ID
     - serious
     - The LSB is sized where it is largest and the range where it is
       smallest. The sizing step simulates each trim kind's LSB at every
       corner and both ends of the common mode beside the model's
       prediction; the chosen width trim's LSB spreads by 2.2 (0.37 mV at ``ss_cold`` to 0.80 mV at ``ff_hot``, ``make size`` run of 2026-12-22) over the
       corners. On the C-only extraction at 0.70 V it spreads by 9.2, from
       0.15 mV at ``ss_cold`` to 1.35 mV at ``ff_hot`` (runs of
       2026-12-23). Both offset rows will run at all three corners.
     - *Sizing the comparator*, section "Trim DAC"; the offset rows are not
       built yet
   * - 9
     - Decision time at ``ss_cold`` does not close
     - serious
     - The sizing step splits the decision time into buffer, core and output
       stage in its model, chooses the variant and sizes for 2.3 ns on the
       schematic with a wiring allowance, and simulates the chosen point
       beside the prediction. After C-only extraction (``signoff run`` of
       2026-12-23) the decision bench gives a figure only at ``ff_hot`` and
       0.65 V, 1.79 ns: elsewhere a repeated sign is decided against its
       input, and at ``ss_cold`` and 0.65 V its timed cycles take up to
       3.21 ns. The row is not met.
     - *Sizing the comparator*; ``decision_time`` row at ``ss_cold`` and
       0.65 V in every ``signoff run``; pending row
       ``comparator:spec:decision_time*``
   * - 10
     - Energy at ``ff_hot`` does not close
     - serious
     - The sizing step counts the energy part by part (clock source, buffer,
       core, output stage, leakage) and minimises it under the decision-time
       and noise bounds. No variant of the front reaches 150 fJ at the
       noise that the offset and noise rows need. The committed block draws
       591 fJ a decision at ``ff_hot`` and 0.75 V after C-only extraction
       (``energy`` bench, ``signoff run`` of 2026-12-23). The row is not
       met.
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
     - The trim DAC and the power-down gate are sized, drawn and signed off
       with the block before the decision and energy rows are closed. Every
       point of the sizing search carries its trim DAC, and the power-down
       gate sits in the clock path of every decision. The decision bench
       finds the trip point and times the decision at the lowest, middle and
       highest trim code and prints the worst; the energy bench does the same.
       On the schematic without the allowance the committed block's timed
       cycles at ``ss_cold`` and 0.65 V take 2.46, 2.48 and 2.46 ns at the
       three codes, but the bench prints no figure there, since a repeated
       sign is decided against its input (``signoff sim --schematic`` of
       2026-12-23).
     - ``decision`` and ``energy`` rows at three codes after extraction in
       every ``signoff run``; ``tests/test_benches.tcl`` (the worst of the
       three codes, in both orders); both rows stay pending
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
     - The search model gives both bounds where the LSB is largest: the
       floor at which a doubled LSB raises the pooled 3 sigma of the residual
       to 2.5 mV, and the ceiling at which the undoubled residual keeps a
       3 sigma of 1.6 mV and meets the worst-sample row in 90 % of 400 sets.
       The sizing step tries 5, 6 and 7 bits against them. No number of bits puts the largest LSB between them in the ``make size`` run of 2026-12-22: at ``ff_hot`` 6 bits would give 1.92 mV against a floor of 1.17 mV and a ceiling of 1.28 mV, and 7 bits give 0.96 mV against 1.10 and 1.18 mV. The step takes 7 bits, and the doubled-LSB fault is predicted caught in 34 % of seed sets at ``ff_hot`` and in none at ``tt`` and ``ss_cold``.
     - *Sizing the comparator*, section "DAC size and bits";
       ``tests/test_search.tcl`` (an LSB 2 % under the floor refused, 2 % over
       kept, and the same at the ceiling; the floor without noise against
       the hand figure of 1.443 mV). The fault entry is not built yet
       (``ilmat:fault:doubled_trim_lsb``)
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
     - The sizing step compares the capacitance, width and reference trims
       with each one's own decision time at its extreme codes. The
       capacitance trim's varactors load the very nodes whose fall sets its
       LSB, so sizing it for its range would take each integration node beyond the 20 fF of the integration table (22.4 fF in the ``make size`` run of 2026-12-22), and the step puts it out. The width trim loads
       the integration nodes with drains only, and the timed cycles on the
       schematic differ by 0.02 ns between the codes (finding 15).
     - *Sizing the comparator*, section "Trim DAC"; the ``decision`` row at
       three codes in ``signoff run``

Findings from the trim DAC
--------------------------

These were found while sizing and drawing the trim DAC and the power-down
gate.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Finding
     - Fix, or reason for none
     - Test or run
   * - The trip point moves with the last decision. At code 64 the
       ``memory`` bench on the C-only extraction gives 0.68 and 1.00 mV at
       ``tt`` (0.65 and 0.75 V), 2.91 mV at ``ss_cold`` and 0.65 V, and 0.21
       and 0.27 mV at ``ff_hot``; at ``ss_cold`` and 0.75 V the trip point
       after a '-' decision lies at the edge of its 5 mV window, so it gives
       no figure. The schematic without the allowance moves by 0.29 mV or
       less. At ``ss_cold`` the reset does not finish: at each rising edge
       after the first the integration nodes are still 0.13 to 0.29 V below
       ``vdd`` (code 0; runs of 2026-12-23).
     - Not fixed. The pMOS tie on each width-trim source follows its drain
       down only to about a threshold above ground (``tests/misses``). The
       memory keeps the decision bench from giving a figure at most
       conditions (finding 9).
     - ``memory`` bench on the extraction; ``decision`` row in every
       ``signoff run``
   * - Bits 0 to 2 are differences of 0.52 um and 0.42 um fingers, whose
       currents differ far less than their widths. On the C-only extraction
       at 0.70 V bits 0 to 2 together move the trip point about code 64 by
       3.0 mV against 9.7 mV for bit 3 at ``tt``, and the step into code 64
       lowers it by 7.7 mV (9.6 LSB); at ``ss_cold`` 70 of the 127
       steps go against the code's sense (runs of 2026-12-23).
     - Not fixed. The DAC as built misses both offset rows at each sample's
       best code, before any search or noise. The search model assumes even
       steps, so its offset predictions are optimistic.
     - ``tests/test_trim.tcl`` (the middle code within one LSB of its place,
       and the step into it under 2 LSB), a listed miss in ``tests/misses``;
       trip points at all 128 codes on the extraction at each corner (runs
       of 2026-12-23)
   * - The capacitance trim's varactors load the integration nodes whose
       fall sets its LSB, so every unit added to reach the range takes some
       of the range away.
     - The sizing step sizes each kind from its simulated LSB and reports a
       kind that cannot be sized as out. The capacitance trim is out in the ``make size`` run of 2026-12-22 on this ground.
     - *Sizing the comparator*, section "Trim DAC"
   * - With ``pd`` high the block still leaks through the lvt pMOS at
       ``ff_hot``: 4.37 uA from ``vdd`` on the schematic and on the C-only
       extraction, with the clock stopped high or low and at codes 0, 64
       and 127 (runs of 2026-12-23), against the 200 nA of the stretch row
       ``powerdown_leakage``.
     - Not fixed; the leakage bench is not built yet. Longer pMOS in the
       output stage and the clock buffer would trade against their speed.
     - ``tests/test_trim.tcl`` (``pd`` high holds the internal clock low, the
       latch in reset, and draws no more than the leakage bound);
       ``ilmat:stretch:powerdown_leakage`` pending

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

Both cases hold for the plan. Each rule below is written into the
description of the part that must carry it, and the case stays open under
the pending rows of that part until the offset bench and the search exist.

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
       chosen on these figures: the sizing step simulates each kind's code
       shift across the common mode and to the other temperature end.
       In the ``make size`` run of 2026-12-22 the width trim's code moved by 11 % across the common mode and by 71 % to the other temperature end, and the reference trim's by 122 % and 31 %; a die at 3 sigma keeps 14.5 mV and 24.9 mV of offset there. The capacitance trim could not be sized. No kind holds the case.
     - trim kind chosen (*Sizing the comparator*, section "Trim DAC",
       ``make size``); the case holds for every kind and stays open under
       both offset rows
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
