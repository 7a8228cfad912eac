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

A missing, garbled or foreign table stops the step with a one-line error before anything is written. The step takes about 15 minutes on eight cores; ``-jobs N`` sets the number of parallel searches and ngspice runs.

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

A net's capacitance is the sum of its devices' terminals and gates and its allowance. A drain or source counts the device table's Cdd per um of width, plus the drawn junction, ``cj_area x AD + cj_perimeter x (PD - W)`` from the junction table at half the supply, with AD and PD as the layout draws the fingers. A switching gate counts the charge it takes from off to on, ``Cgg(0) x Vth/vdd + Cgg(vdd) x (1 - Vth/vdd)`` per um of width.

Decision time
~~~~~~~~~~~~~

The decision time at ``ss_cold`` is split as the decision bench splits it.

* **Clock buffer**, clock edge to the internal clock at half the supply: each inverter moves its load by half the supply, ``t = C x vdd/2 / I``. The first inverter, driven by the sharp clock edge, uses the mean of its current at full gate drive with full and half drain voltage. The second uses the effective current ``(I(vdd, vdd/2) + I(vdd/2, vdd)) / 2``.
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

The untrimmed offset sigma at ``tt`` follows equations 18 to 20 of the same section: the input pair's Pelgrom term from the fitted A_VT, plus the latch pairs' terms divided by the integration gain. The trim DAC is sized from this figure in the next step.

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

Each variant's candidate is its point under the 2.3 ns bound at the least noise bound that it meets. The chosen point is the candidate that meets the least noise bound, then the one of least energy, among the variants whose simulated memory stays within 0.2 mV and that decide in simulation. The decision time comes first because the first core came closest to its row and the layout must still add its resistance and the trim DAC's loading; noise comes next because the trim search needs it and its row cannot be met at ``ff_hot`` without it.

The front
---------

The table gives each variant's point under each bound, and whether it meets the bound. The plot ``doc/plots/sizing_front.png`` shows the decision time against the energy of the points that meet their bounds.

===========================  ===============  ================  =====  =========  ===========  =============  =================
Variant                      Time bound (ns)  Noise bound (mV)  Meets  Time (ns)  Energy (fJ)  Noise tt (mV)  Noise ff_hot (mV)
===========================  ===============  ================  =====  =========  ===========  =============  =================
nand, reset                  3.2              0.7               yes    3.19       190          0.69           1.18
nand, reset                  2.8              0.7               yes    2.78       205          0.68           1.15
nand, reset                  2.3              0.7               yes    2.30       253          0.67           1.14
nand, reset                  3.2              0.65              yes    3.19       182          0.64           1.10
nand, reset                  2.8              0.65              yes    2.80       206          0.62           1.06
nand, reset                  2.3              0.65              no     2.30       285          0.65           1.14
nand, reset                  3.2              0.6               yes    3.20       195          0.60           1.01
nand, reset                  2.8              0.6               yes    2.80       223          0.60           1.01
nand, reset                  2.3              0.6               no     2.35       297          0.61           1.04
nand, reset                  3.2              0.5               no     3.19       263          0.50           1.04
nand, reset                  2.8              0.5               no     2.89       295          0.52           1.01
nand, reset                  2.3              0.5               no     2.45       285          0.58           1.01
nand, reset, helper          3.2              0.7               yes    3.20       237          0.69           1.18
nand, reset, helper          2.8              0.7               yes    2.79       273          0.64           1.09
nand, reset, helper          2.3              0.7               no     2.30       304          0.65           1.11
nand, reset, helper          3.2              0.65              yes    3.19       238          0.64           1.10
nand, reset, helper          2.8              0.65              yes    2.79       273          0.64           1.09
nand, reset, helper          2.3              0.65              no     2.30       302          0.65           1.11
nand, reset, helper          3.2              0.6               yes    3.20       276          0.60           1.03
nand, reset, helper          2.8              0.6               yes    2.80       283          0.60           1.03
nand, reset, helper          2.3              0.6               no     2.35       329          0.61           1.05
nand, reset, helper          3.2              0.5               no     3.21       321          0.50           0.92
nand, reset, helper          2.8              0.5               no     2.80       319          0.53           0.97
nand, reset, helper          2.3              0.5               no     2.56       322          0.56           0.99
nand, equaliser              3.2              0.7               yes    3.19       201          0.70           1.79
nand, equaliser              2.8              0.7               yes    2.79       239          0.70           1.78
nand, equaliser              2.3              0.7               no     2.38       318          0.71           1.63
nand, equaliser              3.2              0.65              yes    3.20       230          0.64           1.76
nand, equaliser              2.8              0.65              no     2.80       261          0.65           1.74
nand, equaliser              2.3              0.65              no     2.55       305          0.66           1.77
nand, equaliser              3.2              0.6               no     3.20       269          0.60           1.63
nand, equaliser              2.8              0.6               no     2.85       303          0.60           1.63
nand, equaliser              2.3              0.6               no     2.68       303          0.61           1.72
nand, equaliser              3.2              0.5               no     3.26       308          0.55           1.56
nand, equaliser              2.8              0.5               no     2.84       322          0.58           1.63
nand, equaliser              2.3              0.5               no     2.51       322          0.64           1.78
nand, equaliser, helper      3.2              0.7               yes    3.19       272          0.70           1.62
nand, equaliser, helper      2.8              0.7               yes    2.79       285          0.70           1.80
nand, equaliser, helper      2.3              0.7               no     2.46       338          0.70           1.84
nand, equaliser, helper      3.2              0.65              yes    3.19       285          0.64           1.71
nand, equaliser, helper      2.8              0.65              no     2.80       304          0.65           1.73
nand, equaliser, helper      2.3              0.65              no     2.74       311          0.65           1.72
nand, equaliser, helper      3.2              0.6               yes    3.20       310          0.60           1.64
nand, equaliser, helper      2.8              0.6               no     2.84       316          0.62           1.73
nand, equaliser, helper      2.3              0.6               no     2.84       316          0.62           1.73
nand, equaliser, helper      3.2              0.5               no     3.23       330          0.55           1.57
nand, equaliser, helper      2.8              0.5               no     2.84       316          0.62           1.73
nand, equaliser, helper      2.3              0.5               no     2.84       316          0.62           1.73
nikolic, reset               3.2              0.7               no     3.20       239          0.58           1.01
nikolic, reset               2.8              0.7               no     2.80       255          0.61           1.06
nikolic, reset               2.3              0.7               no     2.31       305          0.63           1.09
nikolic, reset               3.2              0.65              no     3.20       239          0.58           1.01
nikolic, reset               2.8              0.65              no     2.80       255          0.61           1.06
nikolic, reset               2.3              0.65              no     2.31       305          0.63           1.09
nikolic, reset               3.2              0.6               no     3.20       239          0.58           1.01
nikolic, reset               2.8              0.6               no     2.80       253          0.59           1.02
nikolic, reset               2.3              0.6               no     2.41       288          0.61           1.05
nikolic, reset               3.2              0.5               no     3.20       277          0.51           1.05
nikolic, reset               2.8              0.5               no     2.81       291          0.55           1.11
nikolic, reset               2.3              0.5               no     2.60       285          0.58           1.14
nikolic, reset, helper       3.2              0.7               no     3.19       272          0.56           0.97
nikolic, reset, helper       2.8              0.7               no     2.84       329          0.58           1.00
nikolic, reset, helper       2.3              0.7               no     2.73       338          0.60           1.04
nikolic, reset, helper       3.2              0.65              no     3.20       267          0.60           1.05
nikolic, reset, helper       2.8              0.65              no     2.80       290          0.60           1.04
nikolic, reset, helper       2.3              0.65              no     2.43       331          0.62           1.07
nikolic, reset, helper       3.2              0.6               no     3.19       271          0.58           1.00
nikolic, reset, helper       2.8              0.6               no     2.80       319          0.60           1.03
nikolic, reset, helper       2.3              0.6               no     2.70       326          0.60           1.03
nikolic, reset, helper       3.2              0.5               no     3.20       311          0.54           1.05
nikolic, reset, helper       2.8              0.5               no     2.91       310          0.54           1.10
nikolic, reset, helper       2.3              0.5               no     2.86       310          0.55           1.07
nikolic, equaliser           3.2              0.7               no     3.19       238          0.69           1.72
nikolic, equaliser           2.8              0.7               no     2.80       255          0.70           1.78
nikolic, equaliser           2.3              0.7               no     2.41       279          0.75           1.87
nikolic, equaliser           3.2              0.65              no     3.20       259          0.63           1.63
nikolic, equaliser           2.8              0.65              no     2.84       271          0.66           1.75
nikolic, equaliser           2.3              0.65              no     2.69       293          0.69           1.81
nikolic, equaliser           3.2              0.6               no     3.20       268          0.62           1.73
nikolic, equaliser           2.8              0.6               no     2.80       288          0.65           1.79
nikolic, equaliser           2.3              0.6               no     2.75       287          0.66           1.81
nikolic, equaliser           3.2              0.5               no     3.20       282          0.60           1.69
nikolic, equaliser           2.8              0.5               no     2.83       289          0.65           1.79
nikolic, equaliser           2.3              0.5               no     2.56       317          0.68           1.86
nikolic, equaliser, helper   3.2              0.7               no     3.17       265          0.69           1.78
nikolic, equaliser, helper   2.8              0.7               no     2.91       284          0.71           1.81
nikolic, equaliser, helper   2.3              0.7               no     2.67       305          0.71           1.81
nikolic, equaliser, helper   3.2              0.65              no     3.20       274          0.64           1.73
nikolic, equaliser, helper   2.8              0.65              no     2.87       300          0.65           1.73
nikolic, equaliser, helper   2.3              0.65              no     2.67       322          0.67           1.85
nikolic, equaliser, helper   3.2              0.6               no     3.20       289          0.62           1.73
nikolic, equaliser, helper   2.8              0.6               no     2.86       332          0.63           1.75
nikolic, equaliser, helper   2.3              0.6               no     2.63       325          0.67           1.85
nikolic, equaliser, helper   3.2              0.5               no     3.21       328          0.60           1.69
nikolic, equaliser, helper   2.8              0.5               no     2.89       335          0.63           1.75
nikolic, equaliser, helper   2.3              0.5               no     2.63       325          0.67           1.85
pulldown, reset              3.2              0.7               yes    3.13       187          0.68           1.15
pulldown, reset              2.8              0.7               yes    2.79       209          0.66           1.11
pulldown, reset (chosen)     2.3              0.7               yes    2.30       240          0.67           1.14
pulldown, reset              3.2              0.65              yes    3.20       188          0.64           1.10
pulldown, reset              2.8              0.65              yes    2.80       206          0.64           1.09
pulldown, reset              2.3              0.65              no     2.30       280          0.64           1.10
pulldown, reset              3.2              0.6               yes    3.17       194          0.60           1.01
pulldown, reset              2.8              0.6               yes    2.80       219          0.60           1.03
pulldown, reset              2.3              0.6               no     2.33       288          0.60           1.03
pulldown, reset              3.2              0.5               no     3.20       273          0.50           0.99
pulldown, reset              2.8              0.5               no     2.82       455          0.52           1.01
pulldown, reset              2.3              0.5               no     2.52       457          0.56           1.02
pulldown, reset, helper      3.2              0.7               yes    3.19       247          0.68           1.18
pulldown, reset, helper      2.8              0.7               yes    2.79       264          0.66           1.13
pulldown, reset, helper      2.3              0.7               no     2.30       308          0.65           1.11
pulldown, reset, helper      3.2              0.65              yes    3.18       251          0.64           1.22
pulldown, reset, helper      2.8              0.65              yes    2.80       256          0.63           1.08
pulldown, reset, helper      2.3              0.65              no     2.29       292          0.65           1.11
pulldown, reset, helper      3.2              0.6               yes    3.13       252          0.60           1.12
pulldown, reset, helper      2.8              0.6               yes    2.80       318          0.60           1.03
pulldown, reset, helper      2.3              0.6               no     2.46       362          0.61           1.05
pulldown, reset, helper      3.2              0.5               no     3.20       297          0.50           1.04
pulldown, reset, helper      2.8              0.5               no     2.82       483          0.53           1.08
pulldown, reset, helper      2.3              0.5               no     2.52       486          0.57           0.99
pulldown, equaliser          3.2              0.7               yes    3.17       210          0.70           1.77
pulldown, equaliser          2.8              0.7               yes    2.80       228          0.70           1.78
pulldown, equaliser          2.3              0.7               no     2.41       446          0.70           1.62
pulldown, equaliser          3.2              0.65              yes    3.14       229          0.65           1.67
pulldown, equaliser          2.8              0.65              no     2.80       280          0.65           1.74
pulldown, equaliser          2.3              0.65              no     2.57       451          0.65           1.72
pulldown, equaliser          3.2              0.6               yes    3.18       274          0.60           1.65
pulldown, equaliser          2.8              0.6               no     2.80       448          0.61           1.73
pulldown, equaliser          2.3              0.6               no     2.51       473          0.64           1.78
pulldown, equaliser          3.2              0.5               no     3.27       463          0.55           1.56
pulldown, equaliser          2.8              0.5               no     2.80       459          0.60           1.63
pulldown, equaliser          2.3              0.5               no     2.51       473          0.64           1.78
pulldown, equaliser, helper  3.2              0.7               yes    3.20       276          0.70           1.62
pulldown, equaliser, helper  2.8              0.7               no     2.79       283          0.70           1.62
pulldown, equaliser, helper  2.3              0.7               no     2.52       310          0.71           1.45
pulldown, equaliser, helper  3.2              0.65              yes    3.14       260          0.65           1.73
pulldown, equaliser, helper  2.8              0.65              no     2.79       281          0.65           1.72
pulldown, equaliser, helper  2.3              0.65              no     2.74       463          0.65           1.72
pulldown, equaliser, helper  3.2              0.6               no     3.19       292          0.60           1.63
pulldown, equaliser, helper  2.8              0.6               no     2.85       467          0.62           1.73
pulldown, equaliser, helper  2.3              0.6               no     2.77       465          0.64           1.73
pulldown, equaliser, helper  3.2              0.5               no     3.24       482          0.55           1.57
pulldown, equaliser, helper  2.8              0.5               no     2.85       467          0.62           1.73
pulldown, equaliser, helper  2.3              0.5               no     2.85       467          0.62           1.73
===========================  ===============  ================  =====  =========  ===========  =============  =================


.. image:: plots/sizing_front.png

The chosen point
----------------

The step chose the **pulldown, reset** variant under the bound of 2.3 ns and 0.7 mV. Its predicted decision time is 2.3 ns, its energy 240 fJ and its noise 0.67 mV at ``tt`` and 1.14 mV at ``ff_hot``. Its untrimmed offset sigma is predicted at 5.8 mV with an integration gain of 9.4.

======  ====  ======  =======  ======
Device  Type  W (um)  Fingers  L (um)
======  ====  ======  =======  ======
ck1_n   nMOS  1       1        0.35
ck1_p   pMOS  0.84    1        0.5
ck2_n   nMOS  0.42    1        0.35
ck2_p   pMOS  2       1        0.35
tail    nMOS  4       1        0.35
in_p    nMOS  8       2        0.35
in_n    nMOS  8       2        0.35
xn_p    nMOS  1       1        0.35
xn_n    nMOS  1       1        0.35
xp_p    pMOS  0.42    1        0.35
xp_n    pMOS  0.42    1        0.35
rx_p    pMOS  0.42    1        0.35
rx_n    pMOS  0.42    1        0.35
rd_p    pMOS  0.42    1        0.35
rd_n    pMOS  0.42    1        0.35
s1n_p   nMOS  0.42    1        0.35
s1p_p   pMOS  1       1        0.35
s1n_n   nMOS  0.42    1        0.35
s1p_n   pMOS  1       1        0.35
pd_p    nMOS  2       1        0.35
pd_n    nMOS  2       1        0.35
kn_p    nMOS  0.42    1        0.35
kp_p    pMOS  1       1        0.35
kn_n    nMOS  0.42    1        0.35
kp_n    pMOS  1       1        0.35
======  ====  ======  =======  ======


Its design rules:

=================  ==================
Rule               Ratio to its bound
=================  ==================
reset_clock        0.95
reset_latch        0.70
reset_inverter     0.33
reset_integration  0.66
threshold          0.97
keeper             0.52
=================  ==================


Variants rejected for their memory or for not deciding in simulation: nand, reset, helper; nand, equaliser; nikolic, reset; nikolic, reset, helper; nikolic, equaliser; nikolic, equaliser, helper; pulldown, equaliser.

Predicted beside simulated
--------------------------

Each figure below is predicted by the model and simulated on the schematic netlist with the wiring allowance (``ilmat::simulate`` decks with the decision and energy benches, one thread a run). Decision times are in ns with the buffer, core and output stage in parentheses; energies are in fJ. The model must agree with the simulation within 20 % on decision time and energy.

=====================================================  =========================  ======================================  =======================  =====
Point                                                  Figure                     Predicted (buffer, core, output stage)  Simulated                Error
=====================================================  =========================  ======================================  =======================  =====
chosen: pulldown, reset, 2.3 ns, 0.7 mV                decision, ss_cold, 0.65 V  2.30 (0.28, 1.10, 0.93)                 2.37 (0.21, 1.12, 1.03)  -3%
chosen: pulldown, reset, 2.3 ns, 0.7 mV                energy, ff_hot, 0.65 V     223                                     244                      -9%
chosen: pulldown, reset, 2.3 ns, 0.7 mV                decision, ss_cold, 0.75 V  1.90 (0.28, 0.70, 0.93)                 1.89 (0.21, 0.62, 1.05)  +1%
chosen: pulldown, reset, 2.3 ns, 0.7 mV                energy, ff_hot, 0.75 V     240                                     251                      -4%
pulldown, reset, 3.2 ns, 0.7 mV                        decision, ss_cold, 0.65 V  3.13 (0.44, 1.18, 1.52)                 3.36 (0.36, 1.29, 1.71)  -7%
pulldown, reset, 3.2 ns, 0.7 mV                        energy, ff_hot, 0.65 V     173                                     186                      -7%
pulldown, reset, 3.2 ns, 0.7 mV                        decision, ss_cold, 0.75 V  2.69 (0.44, 0.73, 1.52)                 2.72 (0.36, 0.70, 1.65)  -1%
pulldown, reset, 3.2 ns, 0.7 mV                        energy, ff_hot, 0.75 V     187                                     191                      -2%
pulldown, reset, 2.8 ns, 0.7 mV                        decision, ss_cold, 0.65 V  2.79 (0.34, 1.14, 1.31)                 2.92 (0.30, 1.20, 1.42)  -4%
pulldown, reset, 2.8 ns, 0.7 mV                        energy, ff_hot, 0.65 V     195                                     215                      -9%
pulldown, reset, 2.8 ns, 0.7 mV                        decision, ss_cold, 0.75 V  2.37 (0.34, 0.72, 1.31)                 2.38 (0.30, 0.67, 1.41)  -1%
pulldown, reset, 2.8 ns, 0.7 mV                        energy, ff_hot, 0.75 V     209                                     222                      -6%
the first core's hand sizes, inverters and NAND latch  decision, ss_cold, 0.65 V  2.79 (0.28, 1.30, 1.21)                 2.73 (0.18, 1.22, 1.32)  +2%
the first core's hand sizes, inverters and NAND latch  energy, ff_hot, 0.65 V     203                                     228                      -11%
the first core's hand sizes, inverters and NAND latch  decision, ss_cold, 0.75 V  2.34 (0.28, 0.85, 1.21)                 2.28 (0.18, 0.72, 1.37)  +3%
the first core's hand sizes, inverters and NAND latch  energy, ff_hot, 0.75 V     222                                     236                      -6%
hand sizes with the pull-down stage and the equaliser  decision, ss_cold, 0.65 V  3.13 (0.31, 1.24, 1.57)                 3.42 (0.34, 1.29, 1.79)  -8%
hand sizes with the pull-down stage and the equaliser  energy, ff_hot, 0.65 V     190                                     205                      -7%
hand sizes with the pull-down stage and the equaliser  decision, ss_cold, 0.75 V  2.76 (0.31, 0.87, 1.57)                 2.72 (0.34, 0.71, 1.68)  +1%
hand sizes with the pull-down stage and the equaliser  energy, ff_hot, 0.75 V     203                                     209                      -3%
=====================================================  =========================  ======================================  =======================  =====


The last four rows of the table are the two earlier attempts, kept in ``designs/comparator/attempts/``. With the chosen point they are the three attempts at the targets:

1. The first core's hand sizes (inverters and NAND latch, integration-node reset), simulated here with the allowance.
2. Hand sizes with the pull-down output stage and the equaliser. They saved energy but were slower than the first core in simulation, and the search's own point of that variant failed the memory limit at ``ss_cold``.
3. The sizing step's choice above.

Without the allowance, on the schematic netlist alone, the chosen point simulated 2.03 ns at ``ss_cold`` and 0.65 V and 227 fJ at ``ff_hot`` and 0.75 V, the same decks as above with the wiring capacitors left out.

Energy of the chosen point by part:

======================  ==============  ==============
Part                    Predicted (fJ)  Simulated (fJ)
======================  ==============  ==============
clock, 0.65 V           0.9             1.8
buffer, 0.65 V          49.9            58.3
core, 0.65 V            81.0            86.6
latch, 0.65 V           90.8            97.0
buffer leakage, 0.65 V  8.4             8.4
core leakage, 0.65 V    13.4            13.7
latch leakage, 0.65 V   21.9            21.9
clock, 0.75 V           0.9             1.8
buffer, 0.75 V          49.9            58.4
core, 0.75 V            98.4            93.4
latch, 0.75 V           90.8            97.3
buffer leakage, 0.75 V  8.4             8.4
core leakage, 0.75 V    13.4            13.7
latch leakage, 0.75 V   21.9            21.9
======================  ==============  ==============


Each pMOS length outside the latch trades the gate charge that it adds every cycle against the leakage that it removes at ``ff_hot``. The table gives the predicted energy and decision time of the chosen point with one group's length changed and the rest held:

=====  ======  ======  =================  =================  =================
Group  W (um)  L (um)  At L 0.35          At L 0.5           At L 0.75
=====  ======  ======  =================  =================  =================
ck1_p  0.84    0.50    243.0 fJ, 2.30 ns  239.9 fJ, 2.30 ns  240.1 fJ, 2.30 ns
ck2_p  2.00    0.35    239.9 fJ, 2.30 ns  236.7 fJ, 2.46 ns  240.7 fJ, 2.74 ns
rx     0.42    0.35    239.9 fJ, 2.30 ns  238.2 fJ, 2.31 ns  239.7 fJ, 2.32 ns
rd     0.42    0.35    239.9 fJ, 2.30 ns  235.2 fJ, 2.31 ns  236.4 fJ, 2.32 ns
s1p    1.00    0.35    239.9 fJ, 2.30 ns  233.9 fJ, 2.48 ns  237.8 fJ, 2.77 ns
kp     1.00    0.35    239.9 fJ, 2.30 ns  230.5 fJ, 2.48 ns  231.7 fJ, 2.84 ns
=====  ======  ======  =================  =================  =================


Memory
------

A trip point that moves with the last decision is offset that no trim can remove. The memory bench (``templates/benches/memory.sp``) decides twice with +20 mV, then finds the third cycle's trip point by bisection; it does the same after -20 mV, and prints the difference. The limit is 0.2 mV at every corner, and a variant beyond it is rejected. Each variant's candidate measured:

===========================  ==============  ============  ===========  ========
Variant                      Bound (ns, mV)  ss_cold (mV)  ff_hot (mV)  Verdict
===========================  ==============  ============  ===========  ========
nand, reset                  2.3, 0.7        -0.015        -0.001       kept
nand, reset, helper          2.3, 0.7        -0.016        0.38         rejected
nand, equaliser              2.3, 0.7        -0.306        -0.001       rejected
nand, equaliser, helper      2.3, 0.7        -0.063        -0.001       kept
nikolic, reset               2.3, 0.7        -0.005        4.655        rejected
nikolic, reset, helper       2.3, 0.65       -0.015        3.964        rejected
nikolic, equaliser           2.3, 0.7        -1.679        4.78         rejected
nikolic, equaliser, helper   2.3, 0.7        -0.056        3.71         rejected
pulldown, reset              2.3, 0.7        -0.013        -0.012       kept
pulldown, reset, helper      2.3, 0.7        -0.016        0.013        kept
pulldown, equaliser          2.3, 0.7        -0.214        -0.019       rejected
pulldown, equaliser, helper  2.3, 0.7        -0.08         0.013        kept
===========================  ==============  ============  ===========  ========


The chosen point in detail:

=======  =================  =================  ===========
Corner   After +20 mV (mV)  After -20 mV (mV)  Memory (mV)
=======  =================  =================  ===========
ss_cold  -0.0064            0.0064             -0.0128
ff_hot   -0.0058            0.0058             -0.0116
=======  =================  =================  ===========


Facts of the earlier exploration
--------------------------------

An exploration of the StrongARM family on the schematic, before this step existed, left four facts to confirm or refute. This run gives:

* Output stages that load a latch node with a pMOS whose drain is the output keep a memory of the last decision. Confirmed: the Nikolic-style candidates moved their trip point by up to 4.78 mV, mostly at ``ff_hot``, while the inverter and NAND stage moved it by 0.02 mV. The pull-down stage, whose inverters alone load the latch nodes, stays below the limit as well.
* Leaving out the integration-node reset needs an equaliser and a strong latch-node reset, or the core repeats its decision. Partly confirmed: with the equaliser the NAND and pull-down candidates still moved their trip point by up to 0.31 mV at ``ss_cold``, beyond the limit, and by up to 0.08 mV with the helper. Nor did the equaliser save energy at equal noise: under 3.2 ns and 0.7 mV the pull-down stage took 210 fJ with the equaliser and 187 fJ with the reset, because the integration nodes then move less charge and the input pair must grow to meet the noise bound; its noise at ``ff_hot`` was 1.77 mV against 1.15 mV.
* No final-discharge helper gained time. Confirmed: under the same bound the pull-down stage took 247 fJ with the helper against 187 fJ without it, and no helper variant was chosen. The helper also needs a reset switch twice as strong as itself, or it holds the losing latch node low through the reset phase and the core then decides against its input.
* Fingers of 4 to 5 um carry about 26 % more current per um at ``ss`` than 2 um fingers. Confirmed: at ``ss_cold``, VGS = 0.65 V and half the supply across it, a 4 um finger carries 23 % more current per um than a 2 um finger (device tables). The input pair is drawn in fingers of up to 4 um for this reason.

What limits the front
---------------------

No variant reaches the three targets together. Under the 2.3 ns bound the least noise bound met is 0.7 mV, against the target of 0.5 mV. No point of the front meets the noise target under any time bound.

The noise sets the floor. At the chosen point's bias the kit's channel noise for the input pair is 1.8 times 4kT gm and its gm/ID is 12.1 per V at ``tt`` and 0.75 V, so a sigma of 0.5 mV needs each side to move 9.9 fC before the latch regenerates; the chosen point moves 5.7 fC. That charge sits on the integration and latch nodes and is drawn from the supply again in every reset. At ``ss_cold`` and 0.65 V the input pair runs below threshold, so moving it in time needs a wide pair and tail, whose channel charge and gate load the core and the clock buffer pay at ``ff_hot``. At ``ff_hot`` the lvt pMOS has a threshold of 0.04 V in the device table and leaks 0.7 uA/um at L = 0.35 um, so every fast pMOS in the buffer and the output stage adds leakage. The energy and noise rows therefore stay pending, with the figures above.
