# Ilmat

Ilmat sizes, draws and verifies latched comparators on SKY130 at 1.2 V. Every
transistor is `sky130_fd_pr__nfet_01v8_lvt` or `sky130_fd_pr__pfet_01v8_lvt`
with a length of 0.35 um or more. The comparator core is sized small and fast,
and its random offset is to be removed at start-up by a binary trim DAC set by
a digital search, after the dissertation *Development of Robust Analog and
Mixed-Signal Circuits in the Presence of Process-Voltage-Temperature
Variations* (Sections IV.2 and VI.2).

The first block is `comparator`: a clock buffer with a power-down gate, a
StrongARM latch with a binary trim DAC, and a set-reset output stage whose
kind the sizing step chooses. The sizing step also chooses the kind of trim,
sizes its DAC and sets the range of codes that the start-up search keeps.
The specification is `signoff/comparator.limits.toml`.

Ilmat characterises both devices with its own ngspice sweeps and keeps the
results in `tables/`. The user guide *Characterisation tables* in `doc/`
describes each table. The sizing step reads them, holds every row of the
specification as a bound at the corner where it binds, chooses the circuit
variant and every size, and simulates the chosen point on the schematic
before any layout is drawn; the user guide *Sizing the comparator*
(`doc/sizing.rst`, written by the step) gives the targets, the energy budget
by part, the model, every variant's point and the predictions beside
schematic simulations.

The block is drawn with its trim DAC and power-down gate and passes DRC, LVS
and extraction. Its decision-time and energy rows are not met yet, and its
trim DAC misses both trimmed-offset rows even at each sample's best code.
The report *First StrongARM core* (in `doc/`) gives the first hand-sized
core's figures after extraction, split by part, and the CI budget. The design review table is in `doc/design_review.rst`.

## Getting started

On a fresh machine, two commands do all the set-up and the work:

```
make          # build netlist, benches and layout, then run the whole sign-off
make test     # run the project's own tests
```

Both first run `make setup`, which installs the Debian packages that Ilmat
uses (`tcl`, `tcllib`, `make`, `patch`, `time`, and `python3-matplotlib` for
the plots) where they are missing and stops with a message if a tool is not
on `PATH`.

Ilmat needs these tools:

| Tool | Used for |
|---|---|
| Tcl 8.6 with tcllib | Ilmat itself and its tests |
| ngspice | benches and the tests of the bench measurements |
| Magic with the SKY130A PDK (`PDK_ROOT`) | layout, through the PDK's device generators |
| netgen, KLayout | LVS and DRC inside `signoff` |
| `signoff` | the project's sign-off |

`signoff` is the sign-off of this project. A design is signed off only when the
last line of `signoff run signoff/comparator.toml` is `SIGNOFF PASS`. A last
line of `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending` and nothing else failed. That is not a sign-off.

## Flow

Every step reads files and writes files, so you can rerun any step alone.

| Step | Command | Reads | Writes |
|---|---|---|---|
| characterise | `bin/ilmat characterise` | the kit's models, the corners of `signoff/comparator.limits.toml` | `tables/*.tsv` |
| size | `bin/ilmat size comparator` | `tables/`, the corners of the limits | `designs/comparator/sizing.tcl`, `doc/sizing_front.tsv`, `doc/sizing.rst` |
| netlist | `bin/ilmat netlist comparator` | `designs/comparator/sizing.tcl` | `build/comparator/netlist/comparator.spice` |
| benches | `bin/ilmat benches comparator` | the sizing, `templates/benches/` | `build/comparator/benches/*.sp` |
| layout | `bin/ilmat layout comparator` | the sizing, `lib/ilmat/layout/` | `build/comparator/gds/comparator.gds` |
| sign-off | `signoff run signoff/comparator.toml` | all of the above | `build/signoff/comparator/report.json` |

The make targets `tables`, `size`, `netlist`, `benches`, `layout` and
`signoff` run the same steps. `make` runs all but `tables`: it rebuilds the tables into
`build/tables` (`make tables-rebuilt`), and `signoff` compares them with the
committed ones. Run `make tables` after a change to the sweeps or the kit,
and commit the tables that it writes. `bin/ilmat characterise` takes `-jobs N`
(default: the number of cores), `-out DIR`, `-limits FILE` and `-only
SWEEPS`; each ngspice run uses one thread and its own folder under
`build/characterise/`. Run `make size` after a change to the tables, the
model or the variants, and commit the three files that it writes (the
report gives the time of the run that wrote it; the step also redraws the
plots). `bin/ilmat size
comparator` takes `-jobs N`, `-tables DIR`, `-limits FILE` and `-out`,
`-report` and `-front` for its three files. With `-fronts DIR` it reads the
searched points that an earlier run left in its work folder DIR (copy the
folder first, since the step empties its own work folder) and goes straight
to the simulations and the trim. The design steps take `-sizing FILE` and
`-out DIR` to work on another sizing file or into another folder. Bad input
gives a one-line error that names the file and the problem, a non-zero exit
status and no output file.

While you work on a circuit, two faster commands help:

```
signoff sim signoff/comparator.toml decision --schematic --corner ss_cold
signoff extract signoff/comparator.toml comparator
```

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V nominal, 1.14 V to 1.26 V |
| `clk` | input | 100 MHz; the latch evaluates while `clk` is high |
| `inp`, `inn` | analog input | common mode 0.65 V to 0.75 V |
| `outp`, `outn` | output | decision of the last evaluation; `outp` high means `inp` > `inn` |
| `pd` | input | power-down, active high: holds the internal clock low and the latch in reset; the first decision after `pd` falls, or after the clock starts again, can go against its input and must be discarded |
| `trim0` ... `trimN-1` | input | trim code, `trim0` the least significant bit; a higher code raises the trip point except across some carries, and at `ss_cold` across many steps; the step into the middle code lowers it at `tt` and `ff_hot` |

Bit k of the trim code moves a device width of the trim's unit times 2^k
from one side of the input pair to the other. Bits 0 to 2 are each drawn as
the difference of fingers of 0.52 um and 0.42 um (one, two and four of
each), whose currents differ far less than their widths, so they move the
trip point far less than their binary share. The trip point is therefore
not monotonic in the code, and the middle code 2^(N-1) lies several LSB
from the middle of the range. On the extracted block (capacitance only) at
0.70 V, with each trip point found by the decision bench's bisection (runs
of 2026-12-23), the step from code 63 into code 64 lowers the trip point by
7.7 mV at `tt`, where the whole code spans 101 mV (0.80 mV a code), and by
15.3 mV at `ff_hot` (1.35 mV a code). At `ss_cold` the whole code spans
only 18.6 mV (57.3 mV on the schematic), 70 of the 127 steps go against the
code's sense, and the step into code 64 raises the trip point by 8.2 mV.

Each bit line is driven by a 0.42 um pMOS of L = 1 um into the gates of its
switches and ties (eight switch fingers and a tie on each line of bit 6), so
a new code takes several nanoseconds to reach the DAC. After a change from
code 63 to 64, in which every bit changes, the trip point at a rising edge
of `clk` lies within half an LSB of code 64's only when the change was made
at least 6.0 ns before that edge at `tt` and 4.0 ns at `ff_hot` (extracted
block, 0.70 V, decisions at -20 mV before, input half an LSB from code 64's
trip point, runs of 2026-12-23). A change on the falling edge of `clk`, 5 ns
before the next rising edge, therefore does not hold in that decision at
`tt`. At `ss_cold`, where a code is worth 0.15 mV, only a change made
17.5 ns or more before the edge holds, so a change holds from the third
rising edge after it. A decision before that may take the old code, the new
one or neither.

The first evaluation after the clock starts begins with both integration
nodes at `vdd`, and at `ss_cold` every later one begins with them still
0.13 to 0.29 V below it, since the reset does not finish in the 5 ns reset
phase (code 0, -15 mV). At `ss_cold`, after the clock starts from rest with
`clk` low, the first decision goes against a constant input of -15 to
-30 mV at code 0, whose trip point is -8.7 mV, and of +20 and +30 mV at code
127, whose trip point is +9.9 mV; from the second cycle on these inputs are
decided with their sign (extracted block, 0.70 V, run of 2026-12-23).

## Sizing file

`designs/comparator/sizing.tcl` is written by the sizing step. It names the
design, the PDK, the nominal supply, the circuit variant and the trim, and
holds one line for each transistor that is not part of the trim DAC:

```
variant output pulldown integration_reset reset helper none tail clocked
trim width bits 7 unit 0.06 l 0.35 codes 21 106
device in_p sky130_fd_pr__nfet_01v8_lvt w 8 l 0.35 nf 2
```

| Variant choice | Values |
|---|---|
| `output` | `nand` (inverters and a NAND latch), `nikolic` (each output pulled up by its own latch node, down through an inverter on the other), `pulldown` (inverters on the latch nodes set a cross-coupled pair through nMOS pull-downs), `nor` (inverters on the latch nodes set a NOR latch, which no device fights) |
| `integration_reset` | `reset` (a pMOS reset switch on each integration node), `equaliser` (one pMOS joins the two integration nodes during reset) |
| `helper` | `none`, `feedback` (an nMOS from each latch node to ground, driven by the inverter on that node) |
| `tail` | `clocked`, `cut` (a device in series with the tail, turned off by the NOR of the two inverter outputs once the output stage has decided) |

The `trim` line gives the kind, the number of bits and the unit, the width
in um that the least significant bit moves, the length of the DAC's devices
and, after `codes`, the lowest and highest code that the start-up search
keeps, a range centred on the middle of the full code. The benches take
those two as the lowest and highest code; without `codes`, as in the
committed sizing, they take 0 and 2^N - 1. Ilmat derives the DAC's devices from it, so the netlist writer and
the layout generator draw the same DAC. A step of 0.42 um or more is one
device on each side; a smaller step is the difference of two devices on each
side, driven in opposite senses.

| Trim kind | DAC devices |
|---|---|
| `width` | nMOS devices beside the input pair, gates on `inp` and `inn`, each switched to the tail by its bit line, with a pMOS tie on the same line that holds the device's source at its integration node while the switch is off |
| `capacitance` | nMOS varactors on the integration nodes, their drains and sources on the bit lines |

Each bit has two inverters (`bi_n`, `bi_p`, `bo_n`, `bo_p`, one size for every
bit) that drive its two lines. The power-down gate is `pi_n`, `pi_p` (the
inverter of `pd`) and `pg_n`, `pg_p` (the second input of the first clock
stage, a NAND).

`w` is the total width of all `nf` fingers in um. The netlist writer and the
layout generator both follow the variant and the trim. The netlist writer
writes each finger as its own instance of W = `w`/`nf`, since the PDK picks
a model bin from the instance's width. The file is read in a safe Tcl
interpreter, so it can contain comments but no other commands. Ilmat refuses
a length below 0.35 um, a finger narrower than 0.42 um, a size off the 10 nm
grid that the PDK's device generators draw, an unknown variant or trim kind
and a device or PDK that it does not place. `designs/comparator/attempts/`
keeps the earlier attempts (two hand sizings and the first sized block) that
the sizing report simulates beside its own point.

## Benches

The benches are plain ngspice decks that `signoff` runs at each corner, after
extraction. `signoff` supplies the models, the temperature, `vdd` and the
common mode `vcm`.

| Bench | Prints | Method |
|---|---|---|
| `decision` | `time_ns`, with its parts `buffer_ns`, `core_ns`, `latch_ns`; `time_low_ns`, `time_mid_ns`, `time_high_ns` and `trip_low_mv`, `trip_mid_mv`, `trip_high_mv` for each code | at the lowest, middle and highest trim code in turn: finds the trip point by bisection over ±120 mV in the same run, then applies 1 mV beyond it with alternating sign, 10 fF on each output; time from `clk` rising through `vdd`/2 until both outputs have crossed `vdd`/2, worst of four alternating cycles; then repeats each sign once, and every cycle must decide with its input. `time_ns` is the worst of the three codes |
| `energy` | `per_decision_fj`, with `supply_fj` and `clock_fj`; `energy_low_fj`, `energy_mid_fj`, `energy_high_fj` | at each of the three codes, the same input at 100 MHz, energy from `vdd` and from the clock source over 10 cycles after 2 warm-up cycles; `per_decision_fj` is the worst code |
| `energy_parts` | `buffer_fj`, `core_fj`, `latch_fj`, `trim_fj`, `clock_fj`, `wiring_fj`, `total_fj` and the leakage of each part | the energy bench at the middle code with a supply of its own for each part, made by `bin/ilmat parts` from the netlist under test; leakage from the supply currents averaged over the last 10 ns of 40 ns with the clock held high, then low |

A bench that sees a decision against its input or a missing crossing prints
no figure, so the row fails. The sizing step also runs a `memory` bench on
the schematic (`templates/benches/memory.sp`): at each code asked for, the
trip point by bisection, then two decisions 20 mV above it and the third
cycle's trip point by bisection within 5 mV of it, the same 20 mV below,
printing `after_positive_CODE_mv`, `after_negative_CODE_mv` and their
difference `memory_CODE_mv` for each code, and `memory_mv`, the largest in
magnitude.

`ilmat layout comparator` draws the block into `build/comparator/gds`,
extracts it with `signoff extract` (which needs the netlist of `ilmat
netlist`) and prints each net's extracted wiring against the sizing's
allowance, a base and a share for each device terminal on the net, naming
every net over it.

To time ngspice on the extracted block at one thread, for the CI budget, run
`make cycle-cost`. It simulates 0 and 400 clock cycles and prints the wall
time of each.

## Tests

`make test` runs the tests in `tests/` and ends with a line `N passed, N
failed`. A test named in `tests/misses` (one a line, as `test name | reason`)
is a known failing case: its failure is counted on the line before as a
listed miss and does not fail the run, and it fails the run once it passes,
so that it leaves the list. `make test` then prints `tests/misses`. The bench tests run the generated benches on a stand-in comparator
(`tests/cases/stub_comparator.spice`) whose delays and power are known by hand
calculation. `tests/noise_check.tcl` is run by hand: it compares the sizing
model's noise prediction with a transient simulation of the input pair's
noise, as *Sizing the comparator* reports.

## Repository

| Path | Contents |
|---|---|
| `bin/ilmat` | command-line front end |
| `lib/ilmat/` | the Tcl package |
| `templates/` | bench templates and Magic layout scripts |
| `tables/` | characterisation tables, generated by `bin/ilmat characterise` |
| `designs/comparator/` | the sizing, written by `bin/ilmat size`, and the hand-sized attempts |
| `signoff/` | sign-off configuration, the locked limits and pending list |
| `tests/` | tests, their own inputs in `tests/cases/` |
| `doc/` | reports and the design review table |
