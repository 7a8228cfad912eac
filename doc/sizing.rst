..
   Written by `ilmat size comparator` (lib/ilmat/sizing_step.tcl and
   lib/ilmat/sizing_report.tcl) from templates/report/sizing.rst. Run
   `make size` to rewrite it; do not edit it by hand.

Sizing the comparator
=====================

The sizing step chooses the comparator's circuit variant and every device size from the characterisation tables, and predicts the figures of the chosen point before any layout is drawn. You run it with ``make size``, which calls ``ilmat size comparator``. It reads ``tables/`` and the corners of ``signoff/comparator.limits.toml``, searches every variant, simulates the best points on the schematic with the wiring allowance, and writes three files:

* ``designs/comparator/sizing.tcl``, the sizing that the netlist writer and the layout generator follow, with its ``variant`` line;
* ``doc/sizing_front.tsv``, the predicted front of every variant, which ``make plots`` draws;
* this report.

A missing, garbled or foreign table stops the step with a one-line error before anything is written. The step takes about 90 minutes on eight cores, most of it in the search; ``-jobs N`` sets the number of parallel searches and ngspice runs, and ``-fronts DIR`` reuses the fronts of an earlier run.

Targets
-------

The step holds three design targets on the schematic with the wiring allowance:

* a decision time of 2.3 ns or less at ``ss_cold`` and 0.65 V common mode, so that the 2.5 ns target of the specification holds after the resistance and capacitance of the extraction;
* an energy of 120 fJ or less a decision at ``ff_hot`` and 0.75 V common mode;
* a predicted input-referred noise of 0.5 mV or less at ``tt`` and 0.75 V common mode.

Decision time and energy are taken as the worse of the two ends of the common-mode range, 0.65 V and 0.75 V.

Wiring allowance
----------------

Every net that the layout draws carries a wiring capacitance to ground in the model and in the simulation decks. The layout must hold each net to its allowance, which its extraction shows.

===============  ==============
Net              Allowance (fF)
===============  ==============
clki             3.0
every other net  1.5
===============  ==============


The model
---------

Capacitance of a net
~~~~~~~~~~~~~~~~~~~~

A net's capacitance is the sum of its devices' terminals and gates and its allowance. Every point of the search carries its trim DAC, sized on the model by the rules of the section *Trim DAC* below for the width kind at 6 bits, and the power-down gate in its clock buffer. A drain or source counts the device table's Cdd per um of width, plus the drawn junction, ``cj_area x AD + cj_perimeter x (PD - W)`` from the junction table at half the supply, with AD and PD as the layout draws the fingers. A switching gate counts the charge it takes from off to on, ``Cgg(0) x Vth/vdd + Cgg(vdd) x (1 - Vth/vdd)`` per um of width.

Decision time
~~~~~~~~~~~~~

The decision time at ``ss_cold`` is split as the decision bench splits it.

* **Clock buffer**, clock edge to the internal clock at half the supply: each stage moves its load by half the supply, ``t = C x vdd/2 / I``. The first stage is a NAND of ``clk`` and the inverted ``pd``, whose two pull-down devices count as conductances in series. The first stage, driven by the sharp clock edge, uses the mean of its current at full gate drive with full and half drain voltage. The second uses the effective current ``(I(vdd, vdd/2) + I(vdd/2, vdd)) / 2``.
* **Core**, internal clock to the losing latch node at half the supply: the integration phase comes from the integration table at the pair's and tail's widths, the integration node's capacitance beyond the pair's drains, the common mode, and a drop of one nMOS threshold (with the integration-node reset) or 0.1 V (with the equaliser, since the nodes start a threshold below the supply). The table draws the pair in fingers of at most 2 um, so its time and current are scaled by the current density of the fingers actually drawn. The latch nodes then fall together on half the tail current by a pMOS threshold, ``C_x x Vthp / (I/2)``, and the imbalance grows from the integration gain times the 1 mV overdrive to a swing of 0.13 V with the time constant of the released-latch table, ``tau x ln(0.13 V / (G x 1 mV))``.
* **Output stage**, the losing latch node at half the supply to the later output at half the supply: each stage is stepped in time with its gate ramping at the rate that the stage before left it, its current from the device table less that of any device that fights it (a keeper). Below half the supply the losing latch node falls on 0.27 of the tail current, because its integration node and the tail have reached ground and the input pair conducts with almost no drain voltage; the helper, where present, adds its current with its gate at half the supply.

Two constants are fitted to schematic runs at 0.65 V common mode: the decided swing of 0.13 V to runs of the two hand sizings in ``designs/comparator/attempts/`` and a third hand sizing, and the losing node's share of 0.27 to those three and two points of an earlier search. The comparison below shows how well they carry to the points of this run.

Energy
~~~~~~

The energy at ``ff_hot`` is counted part by part, as the energy bench splits it.

* **Clock source**: an ideal edge takes back on its fall what it gave on its rise, except the charge that crosses the first inverter's gate-drain capacitance, ``2 x Cgd x vdd^2``.
* **Clock buffer**: ``(C_clkb + C_clki) x vdd^2``, plus the crowbar current of the second inverter while its input passes the middle of the supply on both edges.
* **Core**: the integration nodes, ``2 x C_di x swing x vdd``, where the swing is the supply with their reset and the supply less a threshold with the equaliser; the losing latch node, ``C_x x vdd^2``, and the winner's dip, which ends a quarter of the supply above the latch nodes' mean at the decision (the released-latch table's ``vcm_decide``); the tail node and the input pair's channel charge, ``(C_tail + 2 x Cgg(vcm) W) x (vcm - Vth) x vdd``; and the crowbar of the winning side while the latch falls and regenerates, half the tail current for that time.
* **Output stage**: the losing side's inner nets and one output with its 10 fF load each decision, and the charge that a ratioed stage spends fighting its keeper.
* **Leakage**: every device's off current at the full supply from the device table, for the share of the 10 ns period that it stands off with the supply across it.

Noise
~~~~~

The input-referred noise follows the dissertation *Development of Robust Analog and Mixed-Signal Circuits in the Presence of Process-Voltage-Temperature Variations*, Section IV.2.2. The input pair's drain-current noise ``S`` (noise table, at the pair's gate-source voltage during integration) is integrated with its signal on the charge ``Q`` that each side moves before the latch regenerates, ``Q = C_di x drop + C_x x Vthp``, which gives ``sigma^2 = S x (ID/gm) / (gm x Q)``. The latch nodes' own ``2kT/C_x`` is added after division by the integration gain squared.

The noise prediction is checked once against a second simulation, ``tclsh tests/noise_check.tcl``. It adds a ``trnoise`` current source with the same density to every finger of the input pair, applies seven fixed inputs across the trip point for 80 counted cycles each, and fits a probit to the decisions. The run of 2026-12-22 gave:

==========================================  ======  ===============  ==================  =====
Sizing                                      Corner  Pair, predicted  Pair, simulated     Ratio
==========================================  ======  ===============  ==================  =====
``tests/cases/sizing_noise_check.tcl``      tt      0.485 mV         0.575 +- 0.040 mV   1.19
``tests/cases/sizing_noise_check.tcl``      ff_hot  0.998 mV         0.653 +- 0.050 mV   0.65
``designs/comparator/attempts/first_core``  tt      0.714 mV         0.761 +- 0.052 mV   1.07
``designs/comparator/attempts/first_core``  ff_hot  1.209 mV         1.023 +- 0.071 mV   0.85
==========================================  ======  ===============  ==================  =====

The model reads 7 to 19 % low at ``tt`` and 15 to 35 % high at ``ff_hot``, well inside the factor of two that the check must catch. The noise of the other devices is not in this check; the noise bench of a later step measures it.

Offset
~~~~~~

The untrimmed offset sigma at ``tt`` follows equations 18 to 20 of the same section: the input pair's Pelgrom term from the fitted A_VT, plus the latch pairs' terms divided by the integration gain. The trim DAC is sized from this figure, at each corner's own integration gain.

Design rules
~~~~~~~~~~~~

Some failures do not show in a phase model, so the search holds each point to four rules, each as a ratio to its bound:

* ``reset_clock``: the clock buffer's falling edge, which starts the reset, within a fifth of the 5 ns reset phase;
* ``reset_latch``, ``reset_integration``, ``reset_inverter``: that edge plus ten time constants of the node's reset switch within four fifths of the reset phase, so that each node settles within 0.1 mV and the next trip point keeps no trace of the last decision;
* ``threshold``: the output stage's inverters switch below the supply less the pMOS threshold, where the winning latch node's dip ends;
* ``keeper``: a ratioed pull-down or pull-up carries at least twice its keeper's current, and a latch node's reset switch twice the current of the helper that holds the node low.

The search
----------

The variants are the output stage (``nand``: inverters and a NAND latch; ``nikolic``: each output pulled up by its own latch node and down through an inverter on the other; ``pulldown``: inverters on the latch nodes setting a cross-coupled pair through nMOS pull-downs), the integration-node reset (``reset`` or ``equaliser``) and the helper (``none``, or ``feedback``: an nMOS from each latch node to ground, driven by the inverter on that node, which finishes the losing node's fall without loading the input pair). Each twin pair of devices is sized as one group. The integration and regeneration tables hold the input pair, tail and latch at L = 0.35 um, so their lengths stay there; every other pMOS may take L of 0.35, 0.5 or 0.75 um, because the lvt pMOS leaks heavily at ``ff_hot``, while the nMOS stay at 0.35 um since their gates switch every cycle and they hardly leak.

For each variant, the search runs under twelve bounds, every pair of a decision time of 3.2, 2.8 or 2.3 ns and a noise at ``tt`` of 0.7, 0.65, 0.6 or 0.5 mV. Under each bound a coordinate search minimises the predicted energy, with every fraction by which the time, the noise or a design rule exceeds its bound charged so heavily that the search first removes the excess. It starts from two fixed points, one drawn with a fixed seed and the two points found under the bounds searched before, and runs at most six passes. A point outside a table's range has no prediction and is skipped.

Each variant's candidate is its point under the 2.3 ns bound at the least noise bound that it meets. The chosen point is the candidate that meets the least noise bound, then the one of least energy, among the variants whose simulated memory stays within 0.2 mV and that decide in simulation. The decision time comes first because the first core came closest to its row and the layout must still add its resistance; noise comes next because the trim search needs it and its row cannot be met at ``ff_hot`` without it.

The front
---------

The table gives each variant's point under each bound, and whether it meets the bound. The plot ``doc/plots/sizing_front.png`` shows the decision time against the energy of the points that meet their bounds.

===========================  ===============  ================  =====  =========  ===========  =============  =================
Variant                      Time bound (ns)  Noise bound (mV)  Meets  Time (ns)  Energy (fJ)  Noise tt (mV)  Noise ff_hot (mV)
===========================  ===============  ================  =====  =========  ===========  =============  =================
nand, reset                  3.2              0.7               yes    3.20       233          0.54           0.89
nand, reset                  2.8              0.7               yes    2.80       264          0.53           0.89
nand, reset                  2.3              0.7               no     2.44       334          0.54           0.91
nand, reset                  3.2              0.65              yes    3.20       233          0.54           0.89
nand, reset                  2.8              0.65              yes    2.80       264          0.53           0.89
nand, reset                  2.3              0.65              no     2.44       334          0.54           0.91
nand, reset                  3.2              0.6               yes    3.20       233          0.54           0.89
nand, reset                  2.8              0.6               yes    2.80       264          0.53           0.89
nand, reset                  2.3              0.6               no     2.44       334          0.54           0.91
nand, reset                  3.2              0.5               yes    3.20       238          0.50           0.83
nand, reset                  2.8              0.5               yes    2.80       270          0.49           0.82
nand, reset                  2.3              0.5               no     2.43       338          0.52           0.87
nand, reset, helper          3.2              0.7               yes    3.19       293          0.53           0.88
nand, reset, helper          2.8              0.7               yes    2.80       350          0.53           0.90
nand, reset, helper          2.3              0.7               no     2.39       394          0.54           0.92
nand, reset, helper          3.2              0.65              yes    3.19       293          0.53           0.88
nand, reset, helper          2.8              0.65              yes    2.80       350          0.53           0.90
nand, reset, helper          2.3              0.65              no     2.39       394          0.54           0.92
nand, reset, helper          3.2              0.6               yes    3.19       293          0.53           0.88
nand, reset, helper          2.8              0.6               yes    2.80       350          0.53           0.90
nand, reset, helper          2.3              0.6               no     2.39       394          0.54           0.92
nand, reset, helper          3.2              0.5               yes    3.19       302          0.50           0.83
nand, reset, helper          2.8              0.5               no     2.80       331          0.50           0.83
nand, reset, helper          2.3              0.5               no     2.57       367          0.51           0.86
nand, equaliser              3.2              0.7               yes    3.19       239          0.69           1.44
nand, equaliser              2.8              0.7               no     2.79       283          0.70           1.36
nand, equaliser              2.3              0.7               no     2.48       352          0.70           1.51
nand, equaliser              3.2              0.65              no     3.20       253          0.65           1.42
nand, equaliser              2.8              0.65              no     2.80       312          0.65           1.39
nand, equaliser              2.3              0.65              no     2.55       354          0.67           1.53
nand, equaliser              3.2              0.6               no     3.20       291          0.59           1.35
nand, equaliser              2.8              0.6               no     2.80       332          0.61           1.42
nand, equaliser              2.3              0.6               no     2.66       343          0.64           1.46
nand, equaliser              3.2              0.5               no     3.22       339          0.55           1.33
nand, equaliser              2.8              0.5               no     2.80       327          0.61           1.42
nand, equaliser              2.3              0.5               no     2.63       348          0.64           1.46
nand, equaliser, helper      3.2              0.7               yes    3.19       302          0.70           1.37
nand, equaliser, helper      2.8              0.7               yes    2.80       358          0.70           1.18
nand, equaliser, helper      2.3              0.7               no     2.46       369          0.70           1.52
nand, equaliser, helper      3.2              0.65              yes    3.20       314          0.65           1.39
nand, equaliser, helper      2.8              0.65              no     2.85       338          0.65           1.40
nand, equaliser, helper      2.3              0.65              no     2.71       363          0.67           1.53
nand, equaliser, helper      3.2              0.6               no     3.20       318          0.61           1.41
nand, equaliser, helper      2.8              0.6               no     2.80       358          0.64           1.46
nand, equaliser, helper      2.3              0.6               no     2.66       368          0.67           1.53
nand, equaliser, helper      3.2              0.5               no     3.22       362          0.55           1.33
nand, equaliser, helper      2.8              0.5               no     2.91       379          0.60           1.42
nand, equaliser, helper      2.3              0.5               no     2.91       379          0.60           1.42
nikolic, reset               3.2              0.7               no     3.20       285          0.47           0.79
nikolic, reset               2.8              0.7               no     2.90       303          0.49           0.82
nikolic, reset               2.3              0.7               no     2.64       328          0.51           0.86
nikolic, reset               3.2              0.65              no     3.20       285          0.47           0.79
nikolic, reset               2.8              0.65              no     2.79       308          0.51           0.86
nikolic, reset               2.3              0.65              no     2.64       328          0.51           0.86
nikolic, reset               3.2              0.6               no     3.20       285          0.47           0.79
nikolic, reset               2.8              0.6               no     2.79       308          0.51           0.86
nikolic, reset               2.3              0.6               no     2.64       328          0.51           0.86
nikolic, reset               3.2              0.5               no     3.19       277          0.50           0.83
nikolic, reset               2.8              0.5               no     2.80       308          0.49           0.82
nikolic, reset               2.3              0.5               no     2.51       345          0.51           0.86
nikolic, reset, helper       3.2              0.7               no     3.20       322          0.46           0.79
nikolic, reset, helper       2.8              0.7               no     2.82       353          0.50           0.85
nikolic, reset, helper       2.3              0.7               no     2.69       367          0.50           0.85
nikolic, reset, helper       3.2              0.65              no     3.20       322          0.46           0.79
nikolic, reset, helper       2.8              0.65              no     2.80       354          0.50           0.85
nikolic, reset, helper       2.3              0.65              no     2.69       367          0.50           0.85
nikolic, reset, helper       3.2              0.6               no     3.20       322          0.46           0.79
nikolic, reset, helper       2.8              0.6               no     2.80       354          0.50           0.85
nikolic, reset, helper       2.3              0.6               no     2.69       367          0.50           0.85
nikolic, reset, helper       3.2              0.5               no     3.20       322          0.46           0.79
nikolic, reset, helper       2.8              0.5               no     2.80       354          0.50           0.85
nikolic, reset, helper       2.3              0.5               no     2.69       367          0.50           0.85
nikolic, equaliser           3.2              0.7               no     3.17       269          0.69           1.39
nikolic, equaliser           2.8              0.7               no     2.80       283          0.70           1.45
nikolic, equaliser           2.3              0.7               no     2.49       312          0.76           1.56
nikolic, equaliser           3.2              0.65              no     3.20       279          0.64           1.41
nikolic, equaliser           2.8              0.65              no     2.82       330          0.66           1.43
nikolic, equaliser           2.3              0.65              no     2.69       341          0.68           1.47
nikolic, equaliser           3.2              0.6               no     3.20       297          0.62           1.43
nikolic, equaliser           2.8              0.6               no     2.81       344          0.65           1.48
nikolic, equaliser           2.3              0.6               no     2.69       341          0.68           1.47
nikolic, equaliser           3.2              0.5               no     3.20       297          0.62           1.43
nikolic, equaliser           2.8              0.5               no     2.81       344          0.65           1.48
nikolic, equaliser           2.3              0.5               no     2.78       328          0.66           1.48
nikolic, equaliser, helper   3.2              0.7               no     3.19       296          0.69           1.45
nikolic, equaliser, helper   2.8              0.7               no     2.91       323          0.71           1.36
nikolic, equaliser, helper   2.3              0.7               no     2.76       350          0.70           1.47
nikolic, equaliser, helper   3.2              0.65              no     3.20       309          0.65           1.42
nikolic, equaliser, helper   2.8              0.65              no     2.82       336          0.68           1.45
nikolic, equaliser, helper   2.3              0.65              no     2.80       329          0.69           1.46
nikolic, equaliser, helper   3.2              0.6               no     3.25       318          0.62           1.42
nikolic, equaliser, helper   2.8              0.6               no     2.95       339          0.64           1.47
nikolic, equaliser, helper   2.3              0.6               no     2.82       333          0.68           1.47
nikolic, equaliser, helper   3.2              0.5               no     3.20       325          0.61           1.42
nikolic, equaliser, helper   2.8              0.5               no     2.95       339          0.64           1.47
nikolic, equaliser, helper   2.3              0.5               no     2.95       339          0.64           1.47
pulldown, reset              3.2              0.7               yes    3.20       233          0.49           0.82
pulldown, reset              2.8              0.7               yes    2.80       257          0.51           0.84
pulldown, reset (chosen)     2.3              0.7               no     2.43       334          0.54           0.90
pulldown, reset              3.2              0.65              yes    3.20       233          0.49           0.82
pulldown, reset              2.8              0.65              yes    2.80       257          0.51           0.84
pulldown, reset              2.3              0.65              no     2.43       334          0.54           0.90
pulldown, reset              3.2              0.6               yes    3.20       233          0.49           0.82
pulldown, reset              2.8              0.6               yes    2.80       257          0.51           0.84
pulldown, reset              2.3              0.6               no     2.43       334          0.54           0.90
pulldown, reset              3.2              0.5               yes    3.20       239          0.49           0.82
pulldown, reset              2.8              0.5               yes    2.80       288          0.49           0.81
pulldown, reset              2.3              0.5               no     2.41       336          0.52           0.87
pulldown, reset, helper      3.2              0.7               yes    3.17       297          0.54           0.91
pulldown, reset, helper      2.8              0.7               no     2.80       318          0.56           0.94
pulldown, reset, helper      2.3              0.7               no     2.38       388          0.54           0.92
pulldown, reset, helper      3.2              0.65              yes    3.17       297          0.54           0.91
pulldown, reset, helper      2.8              0.65              no     2.79       311          0.53           0.88
pulldown, reset, helper      2.3              0.65              no     2.38       388          0.54           0.92
pulldown, reset, helper      3.2              0.6               yes    3.17       297          0.54           0.91
pulldown, reset, helper      2.8              0.6               no     2.79       311          0.53           0.88
pulldown, reset, helper      2.3              0.6               no     2.38       388          0.54           0.92
pulldown, reset, helper      3.2              0.5               no     3.19       279          0.50           0.83
pulldown, reset, helper      2.8              0.5               no     2.80       326          0.50           0.83
pulldown, reset, helper      2.3              0.5               no     2.51       365          0.51           0.86
pulldown, equaliser          3.2              0.7               yes    3.18       233          0.70           1.49
pulldown, equaliser          2.8              0.7               no     2.80       280          0.69           1.51
pulldown, equaliser          2.3              0.7               no     2.48       487          0.71           1.41
pulldown, equaliser          3.2              0.65              yes    3.19       263          0.65           1.32
pulldown, equaliser          2.8              0.65              no     2.80       321          0.66           1.34
pulldown, equaliser          2.3              0.65              no     2.55       342          0.67           1.54
pulldown, equaliser          3.2              0.6               no     3.22       325          0.60           1.41
pulldown, equaliser          2.8              0.6               no     2.85       474          0.61           1.44
pulldown, equaliser          2.3              0.6               no     2.65       493          0.64           1.48
pulldown, equaliser          3.2              0.5               no     3.23       489          0.55           1.35
pulldown, equaliser          2.8              0.5               no     2.80       478          0.61           1.44
pulldown, equaliser          2.3              0.5               no     2.62       498          0.64           1.48
pulldown, equaliser, helper  3.2              0.7               yes    3.20       306          0.70           1.19
pulldown, equaliser, helper  2.8              0.7               yes    2.79       340          0.69           1.26
pulldown, equaliser, helper  2.3              0.7               no     2.42       359          0.72           1.55
pulldown, equaliser, helper  3.2              0.65              no     3.19       344          0.65           1.45
pulldown, equaliser, helper  2.8              0.65              no     2.81       484          0.65           1.46
pulldown, equaliser, helper  2.3              0.65              no     2.66       518          0.67           1.55
pulldown, equaliser, helper  3.2              0.6               no     3.20       292          0.61           1.44
pulldown, equaliser, helper  2.8              0.6               no     2.81       524          0.63           1.49
pulldown, equaliser, helper  2.3              0.6               no     2.66       518          0.67           1.55
pulldown, equaliser, helper  3.2              0.5               no     3.23       513          0.55           1.35
pulldown, equaliser, helper  2.8              0.5               no     2.91       530          0.60           1.45
pulldown, equaliser, helper  2.3              0.5               no     2.75       524          0.63           1.49
===========================  ===============  ================  =====  =========  ===========  =============  =================


.. image:: plots/sizing_front.png

The chosen point
----------------

The step chose the **pulldown, reset** variant under the bound of 2.3 ns and 0.7 mV. Its predicted decision time is 2.43 ns, its energy 334 fJ and its noise 0.54 mV at ``tt`` and 0.9 mV at ``ff_hot``. Its untrimmed offset sigma is predicted at 6.1 mV with an integration gain of 8.4.

======  ====  ======  =======  ======
Device  Type  W (um)  Fingers  L (um)
======  ====  ======  =======  ======
pi_n    nMOS  0.42    1        0.35
pi_p    pMOS  0.42    1        1
ck1_n   nMOS  4       1        0.35
pg_n    nMOS  4       1        0.35
ck1_p   pMOS  0.6     1        0.35
pg_p    pMOS  0.42    1        1
ck2_n   nMOS  0.6     1        0.35
ck2_p   pMOS  2       1        0.35
tail    nMOS  6       2        0.35
in_p    nMOS  8       2        0.35
in_n    nMOS  8       2        0.35
xn_p    nMOS  1       1        0.35
xn_n    nMOS  1       1        0.35
xp_p    pMOS  0.42    1        0.35
xp_n    pMOS  0.42    1        0.35
rx_p    pMOS  0.42    1        0.35
rx_n    pMOS  0.42    1        0.35
rd_p    pMOS  0.6     1        0.35
rd_n    pMOS  0.6     1        0.35
s1n_p   nMOS  0.42    1        0.35
s1p_p   pMOS  1.5     1        0.35
s1n_n   nMOS  0.42    1        0.35
s1p_n   pMOS  1.5     1        0.35
pd_p    nMOS  3       1        0.35
pd_n    nMOS  3       1        0.35
kn_p    nMOS  0.42    1        0.35
kp_p    pMOS  2       1        0.35
kn_n    nMOS  0.42    1        0.35
kp_n    pMOS  2       1        0.35
bi_n    nMOS  0.42    1        0.35
bi_p    pMOS  0.42    1        1
bo_n    nMOS  0.42    1        0.35
bo_p    pMOS  0.42    1        1
twa0_p  nMOS  0.52    1        0.35
tsa0_p  nMOS  0.52    1        0.35
twb0_p  nMOS  0.42    1        0.35
tsb0_p  nMOS  0.42    1        0.35
twa0_n  nMOS  0.52    1        0.35
tsa0_n  nMOS  0.52    1        0.35
twb0_n  nMOS  0.42    1        0.35
tsb0_n  nMOS  0.42    1        0.35
twa1_p  nMOS  1.04    2        0.35
tsa1_p  nMOS  1.04    2        0.35
twb1_p  nMOS  0.84    2        0.35
tsb1_p  nMOS  0.84    2        0.35
twa1_n  nMOS  1.04    2        0.35
tsa1_n  nMOS  1.04    2        0.35
twb1_n  nMOS  0.84    2        0.35
tsb1_n  nMOS  0.84    2        0.35
twa2_p  nMOS  2.08    4        0.35
tsa2_p  nMOS  2.08    4        0.35
twb2_p  nMOS  1.68    4        0.35
tsb2_p  nMOS  1.68    4        0.35
twa2_n  nMOS  2.08    4        0.35
tsa2_n  nMOS  2.08    4        0.35
twb2_n  nMOS  1.68    4        0.35
tsb2_n  nMOS  1.68    4        0.35
tw3_p   nMOS  0.8     1        0.35
ts3_p   nMOS  0.8     1        0.35
tw3_n   nMOS  0.8     1        0.35
ts3_n   nMOS  0.8     1        0.35
tw4_p   nMOS  1.6     2        0.35
ts4_p   nMOS  1.6     2        0.35
tw4_n   nMOS  1.6     2        0.35
ts4_n   nMOS  1.6     2        0.35
tw5_p   nMOS  3.2     4        0.35
ts5_p   nMOS  3.2     4        0.35
tw5_n   nMOS  3.2     4        0.35
ts5_n   nMOS  3.2     4        0.35
tw6_p   nMOS  6.4     8        0.35
ts6_p   nMOS  6.4     8        0.35
tw6_n   nMOS  6.4     8        0.35
ts6_n   nMOS  6.4     8        0.35
======  ====  ======  =======  ======


Its design rules:

=================  ==================
Rule               Ratio to its bound
=================  ==================
reset_clock        0.99
reset_latch        0.76
reset_inverter     0.38
reset_integration  0.81
threshold          0.99
keeper             0.66
=================  ==================


Variants rejected for their memory or for not deciding in simulation: nand, reset, helper; nand, equaliser; nand, equaliser, helper; nikolic, reset; nikolic, reset, helper; nikolic, equaliser; nikolic, equaliser, helper; pulldown, equaliser; pulldown, equaliser, helper; pulldown, reset, helper.

Predicted beside simulated
--------------------------

Each figure below is predicted by the model and simulated on the schematic netlist with the wiring allowance (``ilmat::simulate`` decks with the decision and energy benches, one thread a run). Decision times are in ns with the buffer, core and output stage in parentheses; energies are in fJ. The model must agree with the simulation within 20 % on decision time and energy.

=====================================================  =========================  ======================================  ============================================  =====
Point                                                  Figure                     Predicted (buffer, core, output stage)  Simulated                                     Error
=====================================================  =========================  ======================================  ============================================  =====
chosen: pulldown, reset, 2.3 ns, 0.7 mV                decision, ss_cold, 0.65 V  2.57 (0.33, 1.47, 0.77)                 2.34 (0.23, 1.35, 0.77)                       +10%
chosen: pulldown, reset, 2.3 ns, 0.7 mV                energy, ff_hot, 0.65 V     322                                     428                                           -25%
chosen: pulldown, reset, 2.3 ns, 0.7 mV                decision, ss_cold, 0.75 V  1.92 (0.33, 0.82, 0.77)                 1.83 (0.22, 0.81, 0.79)                       +5%
chosen: pulldown, reset, 2.3 ns, 0.7 mV                energy, ff_hot, 0.75 V     348                                     460                                           -24%
pulldown, reset, 3.2 ns, 0.7 mV                        decision, ss_cold, 0.65 V  3.17 (0.42, 1.57, 1.18)                 3.20 (0.32, 1.75, 1.14)                       -1%
pulldown, reset, 3.2 ns, 0.7 mV                        energy, ff_hot, 0.65 V     217                                     287                                           -24%
pulldown, reset, 3.2 ns, 0.7 mV                        decision, ss_cold, 0.75 V  2.51 (0.42, 0.91, 1.18)                 2.51 (0.32, 1.08, 1.12)                       -0%
pulldown, reset, 3.2 ns, 0.7 mV                        energy, ff_hot, 0.75 V     231                                     309                                           -25%
pulldown, reset, 2.8 ns, 0.7 mV                        decision, ss_cold, 0.65 V  2.77 (0.35, 1.46, 0.96)                 2.75 (0.31, 1.48, 0.97)                       +1%
pulldown, reset, 2.8 ns, 0.7 mV                        energy, ff_hot, 0.65 V     238                                     314                                           -24%
pulldown, reset, 2.8 ns, 0.7 mV                        decision, ss_cold, 0.75 V  2.16 (0.35, 0.85, 0.96)                 2.16 (0.31, 0.89, 0.96)                       -0%
pulldown, reset, 2.8 ns, 0.7 mV                        energy, ff_hot, 0.75 V     255                                     336                                           -24%
the first core's hand sizes, inverters and NAND latch  decision, ss_cold, 0.65 V  3.10 (0.29, 1.59, 1.21)                 no figure: cycle 7 decided against its input  -
the first core's hand sizes, inverters and NAND latch  energy, ff_hot, 0.65 V     224                                     300                                           -25%
the first core's hand sizes, inverters and NAND latch  decision, ss_cold, 0.75 V  2.46 (0.29, 0.95, 1.21)                 no figure: cycle 7 decided against its input  -
the first core's hand sizes, inverters and NAND latch  energy, ff_hot, 0.75 V     245                                     322                                           -24%
hand sizes with the pull-down stage and the equaliser  decision, ss_cold, 0.65 V  3.39 (0.44, 1.38, 1.57)                 no figure: cycle 7 decided against its input  -
hand sizes with the pull-down stage and the equaliser  energy, ff_hot, 0.65 V     213                                     283                                           -25%
hand sizes with the pull-down stage and the equaliser  decision, ss_cold, 0.75 V  2.97 (0.44, 0.96, 1.57)                 no figure: cycle 7 decided against its input  -
hand sizes with the pull-down stage and the equaliser  energy, ff_hot, 0.75 V     229                                     302                                           -24%
=====================================================  =========================  ======================================  ============================================  =====


The last four rows of the table are the two earlier attempts, kept in ``designs/comparator/attempts/``. With the chosen point they are the three attempts at the targets:

1. The first core's hand sizes (inverters and NAND latch, integration-node reset), simulated here with the allowance.
2. Hand sizes with the pull-down output stage and the equaliser. They saved energy but were slower than the first core in simulation, and the search's own point of that variant failed the memory limit at ``ss_cold``.
3. The sizing step's choice above.

Without the allowance, on the schematic netlist alone, the chosen point simulated 2.12 ns at ``ss_cold`` and 0.65 V and 422 fJ at ``ff_hot`` and 0.75 V, the same decks as above with the wiring capacitors left out.

Energy of the chosen point by part:

======================  ==============  ==============
Part                    Predicted (fJ)  Simulated (fJ)
======================  ==============  ==============
clock, 0.65 V           3.5             5.4
buffer, 0.65 V          65.8            78.5
core, 0.65 V            124.0           210.2
latch, 0.65 V           128.5           133.0
trim, 0.65 V            0.7             0.7
buffer leakage, 0.65 V  11.8            11.4
core leakage, 0.65 V    15.0            16.5
latch leakage, 0.65 V   33.6            33.1
trim leakage, 0.65 V    0.7             0.1
clock, 0.75 V           3.5             5.4
buffer, 0.75 V          65.8            78.6
core, 0.75 V            149.6           241.1
latch, 0.75 V           128.5           134.0
trim, 0.75 V            0.7             0.8
buffer leakage, 0.75 V  11.8            11.4
core leakage, 0.75 V    15.0            16.5
latch leakage, 0.75 V   33.6            33.1
trim leakage, 0.75 V    0.7             0.1
======================  ==============  ==============


Each pMOS length outside the latch trades the gate charge that it adds every cycle against the leakage that it removes at ``ff_hot``. The table gives the predicted energy and decision time of the chosen point with one group's length changed and the rest held:

=====  ======  ======  =================  =================  =================
Group  W (um)  L (um)  At L 0.35          At L 0.5           At L 0.75
=====  ======  ======  =================  =================  =================
ck1_p  0.60    0.35    332.5 fJ, 2.41 ns  330.2 fJ, 2.41 ns  331.6 fJ, 2.41 ns
ck2_p  2.00    0.35    332.5 fJ, 2.41 ns  329.3 fJ, 2.61 ns  333.3 fJ, 2.96 ns
rx     0.42    0.35    332.5 fJ, 2.41 ns  330.8 fJ, 2.42 ns  332.3 fJ, 2.43 ns
rd     0.60    0.35    332.5 fJ, 2.41 ns  327.2 fJ, 2.42 ns  328.9 fJ, 2.44 ns
s1p    1.50    0.35    332.5 fJ, 2.41 ns  324.4 fJ, 2.62 ns  332.0 fJ, 2.93 ns
kp     2.00    0.35    332.5 fJ, 2.41 ns  312.9 fJ, 2.52 ns  315.2 fJ, 2.75 ns
=====  ======  ======  =================  =================  =================


Memory
------

A trip point that moves with the last decision is offset that no trim can remove. The memory bench (``templates/benches/memory.sp``) decides twice with +20 mV, then finds the third cycle's trip point by bisection; it does the same after -20 mV, and prints the difference. The limit is 0.2 mV at every corner, and a variant beyond it is rejected. Each variant's candidate measured:

===========================  ==============  =======================================================  =======================================================  ===========================
Variant                      Bound (ns, mV)  ss_cold (mV)                                             ff_hot (mV)                                              Verdict
===========================  ==============  =======================================================  =======================================================  ===========================
nand, reset                  2.3, 0.7        0.072                                                    0.132                                                    kept
nand, reset, helper          2.3, 0.7        0.107                                                    0.428                                                    rejected
nand, equaliser              2.3, 0.7        no figure: the trip point is outside the searched range  1.459                                                    rejected
nand, equaliser, helper      2.3, 0.7        1.332                                                    0.532                                                    rejected
nikolic, reset               2.3, 0.5        0.074                                                    3.303                                                    rejected
nikolic, reset, helper       2.3, 0.7        0.112                                                    2.881                                                    rejected
nikolic, equaliser           2.3, 0.7        no figure: the trip point is outside the searched range  no figure: the trip point is outside the searched range  rejected
nikolic, equaliser, helper   2.3, 0.7        1.385                                                    3.416                                                    rejected
pulldown, reset              2.3, 0.7        0.073                                                    0.121                                                    kept
pulldown, reset, helper      2.3, 0.7        0.109                                                    0.153                                                    rejected
pulldown, equaliser          2.3, 0.7        no figure: the trip point is outside the searched range  1.36                                                     rejected
pulldown, equaliser, helper  2.3, 0.7        1.287                                                    0.491                                                    rejected
pulldown, reset              2.3, 0.7        0.104                                                    0.15                                                     chosen, with its final trim
===========================  ==============  =======================================================  =======================================================  ===========================


The chosen point in detail, with its trim DAC at the middle code:

=======  =================  =================  ===========
Corner   After +20 mV (mV)  After -20 mV (mV)  Memory (mV)
=======  =================  =================  ===========
ss_cold  1.1820             1.0782             0.1038
ff_hot   1.8045             1.6550             0.1495
=======  =================  =================  ===========


The trimmed block stays within the limit, at 0.150 mV at most. The trimmed block of the pulldown, reset, helper variant, chosen first, moved by 0.213 mV and was rejected, so the step chose again.

Facts of the earlier exploration
--------------------------------

An exploration of the StrongARM family on the schematic, before this step existed, left four facts to confirm or refute. This run gives:

* Output stages that load a latch node with a pMOS whose drain is the output keep a memory of the last decision. Confirmed: the Nikolic-style candidates moved their trip point by up to 3.42 mV, mostly at ``ff_hot``, while the inverter and NAND stage moved it by 0.13 mV. The pull-down stage, whose inverters alone load the latch nodes, stays below the limit as well.
* Leaving out the integration-node reset needs an equaliser and a strong latch-node reset, or the core repeats its decision. Partly confirmed: with the equaliser the NAND and pull-down candidates still moved their trip point by up to - mV at ``ss_cold``, beyond the limit, and by up to 1.33 mV with the helper. Nor did the equaliser save energy at equal noise: under 3.2 ns and 0.7 mV the pull-down stage took 233 fJ with the equaliser and 233 fJ with the reset, because the integration nodes then move less charge and the input pair must grow to meet the noise bound; its noise at ``ff_hot`` was 1.49 mV against 0.82 mV.
* No final-discharge helper gained time. Confirmed: under the same bound the pull-down stage took 297 fJ with the helper against 233 fJ without it, and no helper variant was chosen. The helper also needs a reset switch twice as strong as itself, or it holds the losing latch node low through the reset phase and the core then decides against its input.
* Fingers of 4 to 5 um carry about 26 % more current per um at ``ss`` than 2 um fingers. Confirmed: at ``ss_cold``, VGS = 0.65 V and half the supply across it, a 4 um finger carries 23 % more current per um than a 2 um finger (device tables). The input pair is drawn in fingers of up to 4 um for this reason.

What limits the front
---------------------

No variant reaches the three targets together. Under the 2.3 ns bound the least noise bound met is none of the noise bounds, against the target of 0.5 mV. At the noise target the least energy is 238 fJ, at 3.20 ns (nand, reset).

The noise sets the floor. At the chosen point's bias the kit's channel noise for the input pair is 1.8 times 4kT gm and its gm/ID is 11.5 per V at ``tt`` and 0.75 V, so a sigma of 0.5 mV needs each side to move 10.4 fC before the latch regenerates; the chosen point moves 9.4 fC. That charge sits on the integration and latch nodes and is drawn from the supply again in every reset. At ``ss_cold`` and 0.65 V the input pair runs below threshold, so moving it in time needs a wide pair and tail, whose channel charge and gate load the core and the clock buffer pay at ``ff_hot``. At ``ff_hot`` the lvt pMOS has a threshold of 0.04 V in the device table and leaks 0.7 uA/um at L = 0.35 um, so every fast pMOS in the buffer and the output stage adds leakage. The energy and noise rows therefore stay pending, with the figures above.

Trim DAC
--------

The core is sized small, so its untrimmed offset is large, and a binary trim DAC set by the start-up search removes it. The step compares three kinds of trim on the chosen core, each driven in opposite senses on the two sides with an offset-binary code, so that a higher code raises the trip point:

* **capacitance**: nMOS varactors whose gates sit on the integration nodes and whose drains and sources sit on a bit line, inverted while the line is at 0 V;
* **width**: nMOS devices beside the input pair, each switched to the tail by its bit line;
* **reference**: a trim voltage on an auxiliary pair of 1 um devices beside the input pair (the dissertation's trimmable reference, Section IV.2.3), its common mode a fixed share of the supply that equals 0.70 V at 1.2 V. Its DAC is an ideal source in this comparison, and its energy includes an estimated 12.6 fJ a decision for a 1 uA resistor string, which was not simulated.

The model predicts the LSB of a unit ``u`` from the tables at the input pair's integration bias (gm/ID and ID of the device table at VGS = vcm minus the tail's voltage):

* capacitance: ``2 u x dC x drop / (C_di x G)``, where ``dC`` is the varactor's mean capacitance per um on minus off over the integration nodes' fall of 0.6 V (varactor table), ``drop`` the fall before the latch takes over, ``C_di`` the integration node and ``G`` the integration gain;
* width: ``2 u x s / (W_in x gm/ID)``, with ``W_in`` the input device's width and ``s`` the fitted share named below;
* reference: ``u x gm_aux / gm_in``, each gm from the device table at its own gate voltage.

A step narrower than the narrowest device (0.42 um) is the difference of two devices on each side, driven in opposite senses. Each kind is first sized on the model at 6 bits (range of 4.5 sigma of the untrimmed offset where the range is smallest, LSB of the range over 2^(bits - 1) there), simulated at both ends of its code at 0.70 V, sized again with its model scaled to that simulation, and then simulated under every condition below. The width kind's model carries the fitted share of 0.42 named in ``lib/ilmat/trim.tcl``. A trip point is found by bisection in the decision bench; the LSB is the distance between the trip points at the lowest and highest codes over 2^bits - 1.

LSB in mV at 6 bits, predicted (the model's LSB per unit at its first unit, times the resized unit) over simulated at the resized unit:

===========  =======  =============  =============  =============  =================================================================================================================
Kind         Corner   0.65 V         0.70 V         0.75 V         Other temperature, 0.70 V
===========  =======  =============  =============  =============  =================================================================================================================
capacitance  -        -              -              -              out: its own load takes the integration nodes beyond the integration table (cint_ff 22.4, the table ends at 20.0)
width        tt       1.103 / 1.056  1.302 / 1.139  1.520 / 1.218  -40 C: 0.906, 125 C: 1.460
width        ss_cold  0.786 / 0.646  0.949 / 0.725  1.145 / 0.803  125 C: 1.242
width        ff_hot   1.518 / 1.6    1.722 / 1.683  1.942 / 1.768  -40 C: 1.094
reference    tt       0.951 / 1.041  0.611 / 0.623  0.410 / 0.376  -40 C: 0.597, 125 C: 0.663
reference    ss_cold  0.601 / 0.758  0.279 / 0.342  0.144 / 0.158  125 C: 0.448
reference    ff_hot   1.093 / 1.246  0.832 / 0.881  0.652 / 0.625  -40 C: 0.875
===========  =======  =============  =============  =============  =================================================================================================================


The code shift is how far the effect of one fixed code moves from the search's own condition: across the common mode (0.65 V and 0.75 V against 0.70 V, worst over the corners), and to the other temperature end of a corner at 0.70 V (``tt`` at -40 C and 125 C, ``ss_cold`` at 125 C, ``ff_hot`` at -40 C). A code that cancels 3 sigma of offset at 0.70 V leaves that share of it at the other condition.

===========  ===============  ==========  =======================  =======================  ==========================  =====================================  ========================================  =================================================================================================================
Kind         Unit (um or mV)  LSB spread  Code shift, common mode  Code shift, temperature  Left on a 3 sigma die (mV)  Decision, ss_cold, extreme codes (ns)  Energy, ff_hot 0.75 V, highest code (fJ)  Verdict
===========  ===============  ==========  =======================  =======================  ==========================  =====================================  ========================================  =================================================================================================================
capacitance  -                -           -                        -                        -                           -                                      -                                         out: its own load takes the integration nodes beyond the integration table (cint_ff 22.4, the table ends at 20.0)
width        0.16             2.32        11 %                     71 %                     14.5                        2.29                                   419                                       chosen
reference    5.9              2.58        122 %                    31 %                     24.9                        2.14                                   342                                       ranks lower
===========  ===============  ==========  =======================  =======================  ==========================  =====================================  ========================================  =================================================================================================================


The step takes, in order: a kind that can be sized and simulated; then one whose worst code shift lies within 1.25 times the best kind's, since every kind moves with the input pair's bias and smaller differences follow the sizing rather than the kind; then the shorter decision time at the extreme codes, because the decision-time row binds; then the smaller worst code shift and the smaller spread of the LSB over the corners. It chose the **width** trim. No kind keeps a 3 sigma die within the 2 mV limit at the other ends (the chosen one leaves 14.5 mV), so the case stays open. The capacitance kind is out: its own load takes the integration nodes beyond the integration table (cint_ff 22.4, the table ends at 20.0); the reference kind's worst code shift is 122 %, beyond the band above 71 %; it leaves 24.9 mV on a 3 sigma die.

DAC size and bits
~~~~~~~~~~~~~~~~~

The search model (``lib/ilmat/search.tcl``) runs the start-up search on Gaussian die offsets with the predicted noise of each corner: successive approximation on the upper bits with one decision each, then up-and-down steps whose mean code is kept, 16 decisions in all. Where the LSB is largest, the LSB must be at least the floor at which a doubled LSB raises the pooled 3 sigma of the residual to 2.5 mV, and at most the ceiling at which the undoubled residual keeps a 3 sigma of 1.6 mV (the row over 1.25) and meets the worst-sample row in 90 % of 400 sets of 40 dies. Each number of bits gives its own unit:

====  =========  ================  ==========  ============  =======================================================================================================
Bits  Unit (um)  Largest LSB (mV)  Floor (mV)  Ceiling (mV)  Verdict
====  =========  ================  ==========  ============  =======================================================================================================
5     0.32       3.847 (ff_hot)    2.123       0.000         LSB 3.847 mV is over the ceiling 0.000 mV, where the trimmed offset loses its margin to the 2.0 mV rows
6     0.16       1.923 (ff_hot)    1.169       1.278         LSB 1.923 mV is over the ceiling 1.278 mV, where the trimmed offset loses its margin to the 2.0 mV rows
7     0.08       0.962 (ff_hot)    1.100       1.178         LSB 0.962 mV is under the floor 1.100 mV, where a doubled LSB would pass the 3sigma row unseen
====  =========  ================  ==========  ============  =======================================================================================================


No number of bits puts the largest LSB between the bounds, so the step takes the one whose LSB lies nearest them in ratio. The offset rows and the doubled-LSB fault therefore keep less margin than the plan asks, and both offset rows stay pending until the offset bench measures them.

The DAC drawn has **7 bits with a unit of 0.1 um** (3 bits drawn as differences of two devices a side, 4 as one device a side). The unit from the scaled model gave a simulated range of 3.69 sigma of the untrimmed offset at the corner where that is least, so the step scaled the unit once, to 4.25 sigma against the 4.5 that the rule sets. Its simulated LSB and range, from both ends of the code on the schematic with the allowance:

=======  ==================  ==========================  ==================================  ====================  ==============
Corner   LSB simulated (mV)  LSB predicted, scaled (mV)  Trip at lowest / highest code (mV)  Untrimmed sigma (mV)  Range in sigma
=======  ==================  ==========================  ==================================  ====================  ==============
tt       0.564               0.797                       -35.9 / +35.7                       6.1                   5.88
ss_cold  0.373               0.492                       -23.7 / +23.7                       5.6                   4.25
ff_hot   0.803               1.202                       -51.1 / +50.9                       7.3                   6.97
=======  ==================  ==========================  ==================================  ====================  ==============


A higher code raised the trip point at every corner, as the design intends. The steps are not even: at ``tt`` the LSB from the two ends is 0.564 mV, while the codes just below, at and above the middle code gave trip points of -1.31, +1.15, +1.51 mV, a step of 4.4 LSB into the middle code. The bits drawn as the difference of two devices fall in two model bins (0.42 um and wider), and their difference does not scale with the unit, so the lower bits together miss the weight of the upper ones. The search model assumes even steps, so its predictions below are optimistic for dies near the middle code; the design review lists this.

Predicted offset and faults
~~~~~~~~~~~~~~~~~~~~~~~~~~~

For each corner the search model takes the simulated LSB, the predicted noise at 0.70 V and the untrimmed offset sigma, chooses the split of the search, and predicts the trimmed offset on 40 fixed seeds (seed set 1) and the share of 400 seed sets that meet the rows or catch a fault. The halved input width shifts the trip point by the amount simulated on the schematic with the search's trim at its middle code, and adds half of the input pair's own mismatch variance.

=======  ========  ==========  ==========  ==========  ==============================  ======================  ======================================  ===================================================
Corner   LSB (mV)  Noise (mV)  Sigma (mV)  Upper bits  3 sigma / worst, 40 seeds (mV)  Sets meeting both rows  Doubled LSB: 3 sigma (mV), sets caught  Halved width: shift (mV), 3 sigma (mV), sets caught
=======  ========  ==========  ==========  ==========  ==============================  ======================  ======================================  ===================================================
tt       0.56      0.49        6.1         5           0.85 / 0.57                     100 %                   1.63, 0 %                               +21.4, 1.36, 19 %
ss_cold  0.37      0.31        5.6         5           0.56 / 0.41                     100 %                   0.93, 0 %                               +18.2, 6.79, 97 %
ff_hot   0.80      0.84        7.3         4           1.52 / 1.20                     100 %                   1.77, 34 %                              +25.5, 1.73, 1 %
=======  ========  ==========  ==========  ==========  ==============================  ======================  ======================================  ===================================================


Decision time and energy at three codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clock buffer's first stage is a NAND of ``clk`` and the inverted ``pd``, so the power-down gate is in every decision time of this guide. With ``pd`` high it holds the internal clock low and the latch in reset. The decision bench finds the trip point at the lowest, middle and highest code and times 1 mV beyond each; the energy bench measures each code, and the energy split above runs at the middle code. On the schematic with the allowance:

==============================  ====================  ===================  ====================
Figure                          Lowest code           Middle code          Highest code
==============================  ====================  ===================  ====================
decision, ss_cold, 0.65 V (ns)  2.34 (trip -20.7 mV)  2.31 (trip +1.3 mV)  2.34 (trip +20.7 mV)
decision, ss_cold, 0.75 V (ns)  1.83 (trip -26.6 mV)  1.80 (trip +1.1 mV)  1.83 (trip +26.6 mV)
==============================  ====================  ===================  ====================

