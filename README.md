# kurtau

kurtau is an on-chip RC time-constant benchmark for a wearable ECG patch chip
on SKY130. It measures the chip's cap_mim_m3_1 capacitors against a MOS
gate-capacitor reference, with no external resistor, and returns the code of
the 7-bit MIM bank that sets the front end's anti-alias corner. A quadrature
RC oscillator near 500 kHz runs 8 cycles with the MOS reference as its
integrating capacitors and then 8 with a code-64 replica of the bank, while a
counter counts a 32 MHz clock. One set of resistors and amplifiers serves both
counts, so they cancel in the ratio (Lee, On-chip Benchmarking and Calibration
without External References, Section 3.3). Firmware then forms

    lambda = (mim_nom / mim) (mos / mos_nom)        M = round(lambda N)

where N is the bank code that the front end wants at the typical corner.

```
 START CLK TEST SHIFT                                    COUNT_MOS COUNT_MIM
   |    |    |    |                                   VALID ERROR OVERFLOW SDO
 +-v----v----v----v-----------------------------------------------^--------+
 | kurtau_seq (SystemVerilog)  pd sel_mos sel_mim kick clamp  <- cmp        |
 +---------------------------+-------------------------------------^-------+
                             |  kit std-cell buffers                |
 +-------------+ ibias +-----v----------------------------+  +-----+------+
 | kurtau_bias |------>| 3 x kurtau_ota + kurtau_core     |->| kurtau_cmp |
 | kurtau_vcm  |--vcm->| int1 -> int2 -> inverter -> int1 |  +------------+
 | park buffer |-park->| MOS pair or code-64 MIM replica  |
 | (kurtau_ota)|       +----------------------------------+
 +-------------+

 front end:   M = round(lambda N) --> b0..b6 +---------------------------+
                                             | kurtau_bank, 7-bit MIM    |
                                  top <----->| bank of 2^k replica units |
                                  bot <----->| on their own bit switches |
                                             +---------------------------+
         code_R = round(gamma 64) --> b0..b6 +---------------------------+
                                             | kurtau_rbank, 7-bit       |
                                    a <----->| res_high_po bank of 2^k   |
                                    b <----->| legs of four ring units   |
                                             +---------------------------+
```

The MOS count alone also benchmarks the resistors: gamma = mos/mos_nom stands
for R/R_nom of the ring's res_high_po, and a parallel resistor bank whose code
is scaled by gamma holds its typical resistance (section 11). kurtau_bank and
kurtau_rbank are the front end's banks themselves, delivered as drawn cells
beside the module. The module's rows judge a separate copy of each at the
codes that each run's counts give.

## 1 Results

The table below is the specification table (`build/signoff/kurtau/spec/table.md`)
of `signoff run -j 8 signoff/kurtau.toml` as `.ci/run` made it at commit
2da3b9c on a clean clone with an empty HOME, where it ended SIGNOFF PASS, as
did the configurations of the core, both banks and the four drawn blocks
(`signoff/kurtau_core.toml`, `kurtau_bank.toml`, `kurtau_rbank.toml`,
`kurtau_ota.toml`, `kurtau_cmp.toml`, `kurtau_bias.toml` and
`kurtau_vcm.toml`). In every module row each analog block and the separate
front-end banks are simulated from their extracted layouts (sections 6, 10,
11 and 12), and only the kit's buffer cells between the sequencer and the
analog blocks from their schematic netlists. signoff calls such a figure "on
the schematic" because of those buffers. The tracking rows judge the
extracted MIM bank at the code that each run's counts give, and the resistor
rows the extracted resistor bank at round(gamma x 64) and the product of both
banks. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C),
ff_hot (1.98 V, 70 C, low R and C) and the project's own ss_cold_low_rc (ss,
1.62 V, 0 C, low R and C), the worst crossing, with 10 fixed-seed mismatch
samples at each of the first three where a row asks for them. The model rows
come from the behavioural model (section 9), the logic rows from the RTL in
Icarus and the flow rows from the routed sequencer (section 8). The stretch
row on target codes 48 to 127 is missed where codes above 108 saturate in the
7-bit bank, and gates nothing. The datasheet, `doc/datasheet.rst`, is written
from this table by `make datasheet`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| MOS count over MIM count, typical | at least 0.95, at most 1.05 | 1 |  | tt | 1 | 1 | met on the schematic |
| bank at round(lambda x 64) against 64 typical units x Cmos/Cmos_nom, nominal devices | at least -2, at most 2 | 1.052 | % | ss_cold | -0.67732 | 1.052 | met on the schematic |
| bank at round(lambda x 64) against 64 typical units x Cmos/Cmos_nom, with mismatch | at least -2, at most 2 | 1.067 | % | ss_cold sample 10 | -0.54146 | 1.067 | met on the schematic |
| START to counts valid | at most 70 | 60.047 | us | ss_cold | 44.641 | 60.047 | met on the schematic |
| supply current while measuring | at most 750 | 578.25 | uA | tt | 578.25 | 578.25 | met on the schematic |
| bank at round(lambda x 64) against 64 typical units, reference spread included | at least -6, at most 6 | 0.50051 | % | ff_hot sample 8 | -0.48168 | 0.50051 | met on the schematic (stretch) |
| lambda from counts against lambda from ac capacitances, extracted core | at least -1.5, at most 1.5 | -0.53003 | % | ss_cold_low_rc | -0.53003 | 0.48961 | met on the schematic |
| phase margin, first integrator OTA with its load, both paths | at least 55 | 62.442 | deg | ss_cold_low_rc | 62.442 | 85.936 | met on the schematic |
| phase margin, second integrator OTA with its load, both paths | at least 55 | 63.232 | deg | ss_cold_low_rc | 63.232 | 85.839 | met on the schematic |
| phase margin, inverter OTA with its load | at least 55 | 100.72 | deg | ss_cold_low_rc | 100.72 | 102.43 | met on the schematic |
| phase margin, park buffer OTA with its load | at least 55 | 72.73 | deg | ff_hot | 72.73 | 96.603 | met on the schematic |
| bias current within 5% of final, after pd is released at the end of the supply ramp | at most 5 | 1.2316 | us | ss_cold tramp=1e-06 | 0.94011 | 1.2316 | met on the schematic |
| oscillator amplitude 12 us after pd is released, against its final value | at least -10, at most 10 | -1.2358 | % | ss_cold_low_rc tramp=1e-06 | -1.2358 | -0.16395 | met on the schematic |
| analog power-down current | at most 1 | 0.091394 | uA | ff_hot | 0.091394 | 0.091394 | met on the schematic |
| model count ratio against the transistor count ratio | at least -1, at most 1 | -0.58134 | % | ff_hot | -0.58134 | 0.19268 | met on the schematic |
| worst tracking error over target codes 48 to 127, model | at least -2, at most 2 | -15.116 | % | ff_hot | -15.116 | 1.6084 | missed on the schematic (stretch) |
| failed checks of the self-checking sequencer bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow corner, 5% derate | at least 0 | 8.5113 | ns | tt | 8.5113 | 8.5113 | met |
| worst hold slack, slow corner, 5% derate | at least 0 | 0.3728 | ns | tt | 0.3728 | 0.3728 | met |
| worst setup slack, fast corner, 5% derate | at least 0 | 9.6352 | ns | tt | 9.6352 | 9.6352 | met |
| worst hold slack, fast corner, 5% derate | at least 0 | 0.1425 | ns | tt | 0.1425 | 0.1425 | met |
| integrator OTA gain-bandwidth at 1 MHz on the core's load, both paths, from the model's fit | at least 44 | 46.565 | MHz | ss_cold | 46.565 | 46.565 | met on the schematic |
| integrator OTA gain-bandwidth at 1 MHz on the core's load, both paths, read directly from the open-loop gain | at least 44 | 46.376 | MHz | ss_cold | 46.376 | 47.817 | met on the schematic |
| first integrator's phase margin with its load, both paths, 5 degrees kept for the drawn OTA | at least 60 | 62.442 | deg | ss_cold_low_rc | 62.442 | 85.936 | met on the schematic |
| second integrator's phase margin with its load, both paths, 5 degrees kept for the drawn OTA | at least 60 | 63.232 | deg | ss_cold_low_rc | 63.232 | 85.839 | met on the schematic |
| inverter's phase margin with its load, 5 degrees kept for the drawn OTA | at least 60 | 100.72 | deg | ss_cold_low_rc | 100.72 | 102.43 | met on the schematic |
| park buffer's phase margin with its load, 5 degrees kept for the drawn OTA | at least 60 | 72.73 | deg | ff_hot | 72.73 | 96.603 | met on the schematic |
| oscillator amplitude at the start of the MOS count | at least 120, at most 180 | 132.21 | mV | ss_cold_low_rc | 132.21 | 150.38 | met on the schematic |
| oscillator amplitude at the start of the MIM count | at least 120, at most 180 | 137.92 | mV | ss_cold | 137.92 | 153.66 | met on the schematic |
| oscillator amplitude over the last cycles of the start-up run | at least 120, at most 180 | 132.14 | mV | ss_cold_low_rc tramp=0.0001 | 132.14 | 150.23 | met on the schematic |
| typical counts against the firmware's nominal constants, the larger of the two | at least -1, at most 1 | -0.0080823 | counts | tt | -0.0080823 | -0.0080823 | met on the schematic |
| resistor bank at round(gamma x 64) against its typical value at code 64, nominal devices | at least -6, at most 6 | 2.9673 | % | ss_cold_low_rc | -1.2371 | 2.9673 | met on the schematic |
| resistor bank at round(gamma x 64) against its typical value at code 64, with mismatch | at least -6, at most 6 | 2.0339 | % | ss_cold sample 7 | -1.2867 | 2.0339 | met on the schematic |
| resistor bank at its code times MIM bank at code M, against the typical product at code 64, nominal devices | at least -5, at most 5 | 0.78815 | % | ss_cold_low_rc | -0.75285 | 0.78815 | met on the schematic |
| resistor bank at its code times MIM bank at code M, against the typical product at code 64, with mismatch | at least -5, at most 5 | 1.5722 | % | ss_cold sample 7 | -0.82488 | 1.5722 | met on the schematic |
| logic supply current at 32 MHz, flow power report | at most 200 | 133.11 | uA | tt | 133.11 | 133.11 | met |

The same `.ci/run` took 80 min 18 s on 8 cores, with 518 min 21 s of CPU time, over
the specification's aim of 30 minutes (`doc/records.rst`, section 5). With
every analog block extracted, a module run took 673 s to 746 s with eight at
once (design note 34).

## 2 Set-up

On a fresh machine of this kind, with ngspice, Icarus Verilog, Magic, netgen,
KLayout, the SKY130 kit under `$PDK_ROOT` and signoff installed, two commands
do all set-up. The first installs the Python packages, draws every analog
block and both banks, runs the module at the typical corner on their
extracted layouts, and prints both counts, lambda and the code. The second
runs every test.

    python3 -m pip install -r requirements.txt && make typ
    make test

## 3 Tools

| Tool | Use |
|---|---|
| ngspice 45 with d_cosim | every testbench; the sequencer runs in Icarus through d_cosim |
| Icarus Verilog 13 | the sequencer image for d_cosim, its self-checking testbench and the test-mode records |
| SKY130 kit (sky130A, sky130_fd_pr, sky130_fd_sc_hd) under `$PDK_ROOT` | device models and the kit's standard-cell buffers |
| Python 3.11 with NumPy, pytest and matplotlib | firmware arithmetic, waveform measurements, the behavioural model, tests, the plots |
| signoff | the project's sign-off command (`signoff help`) |
| Magic 8.3 with the kit's device generators | the layout scripts and LEF abstracts, and through signoff DRC and extraction |
| netgen 1.5 | LVS of every drawn cell, through signoff |
| KLayout 0.30 and its Python module | the kit's DRC deck through signoff, and the layout picture |
| Yosys 0.69 with its slang frontend | synthesis of the sequencer in the flow |
| OpenROAD 26Q2 and OpenROAD-flow-scripts under `$FLOW_HOME` | the sequencer's placement, routing, timing and power |

signoff judges every row of the specification over the corners and mismatch.
Its last line is the verdict, and only SIGNOFF PASS is signed off. A run ends
SIGNOFF OPEN when all that fails is listed in `signoff/pending`, the one list
of what is not met, which `.ci/run` prints. It holds no row of the sign-off at
present, and one item of the project: the time of CI against the
specification's aim of 30 minutes.

## 4 Targets

| Target | What it does |
|---|---|
| `make typ` | module testbench at tt on the extracted blocks: counts, lambda, code |
| `make corners` | module testbench at the four corners, recorded in `doc/records/corners.txt` |
| `make mc` | the same with 10 mismatch samples at each locked corner, recorded in `doc/records/mc.txt` |
| `make nominal` | writes the firmware constants `kurtau/nominal.py` (the nominal counts, capacitances and both banks at code 64) from the typical run on the extracted blocks |
| `make test` | the sequencer's Icarus testbench and the Python tests |
| `make records` | shifts test-mode records out of the RTL in Icarus into `tests/cases/records.txt` |
| `make model` | the model testbench at the four corners, then the model's long records over target codes 48 to 127 and 4000 clock phases and jitter draws, in `doc/records/model.txt` |
| `make datasheet` | writes `doc/datasheet.rst` and its plots from the sign-off run (running it first if there is none) and the model's records |
| `make signoff` | `signoff run signoff/kurtau.toml` |
| `make gds` | draws every analog block and both banks into `build/layout/CELL.gds` and `build/layout/CELL.lef` (Magic, `layout/CELL.tcl`) |
| `make layout` | `make gds`, then `signoff run` on each drawn cell's configuration (DRC, LVS, extraction, LEF, each cell's rows and fault) and the module testbench at tt on the extracted blocks |
| `make layout-plot` | writes the pictures of the drawn cells in `doc/` |
| `make flow` | the sequencer through the OpenROAD flow (bench `flow`), recorded in `doc/records/flow.txt` |

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the module netlist `kurtau_analog.spice` |
| `layout/` | the Magic scripts that draw every analog block and the two banks, and the drawing procedures that they source (`draw.tcl`) |
| `rtl/` | the sequencer `kurtau_seq.sv` and its d_cosim wrapper |
| `flow/` | the OpenROAD flow script of the sequencer, its settings, SDC and report script |
| `benches/` | ngspice testbenches (module, stability, startup, powerdown, core, MIM bank, resistor bank, OTA, comparator, bias, divider), the model's block decks and the logic bench script |
| `kurtau/` | firmware arithmetic (lambda, gamma and both codes), record parser, waveform measurements, bank figures, nominal constants, the behavioural model and its testbench |
| `signoff/` | the module's sign-off configuration, one for each drawn cell, the locked limits and the pending list |
| `tests/` | Python tests, the Icarus testbenches, and test inputs in `tests/cases/` |
| `tools/` | generators of the constants, datasheet and plots, and the excess and coupling reports of the drawn cells |
| `doc/` | datasheet, design review, design notes and recorded runs |

## 6 Core layout

The oscillator core is drawn by a Magic script from the kit's device
generators. The code-64 replicas share one array of 128 units of 5 um x 5 um
in columns ABBA, inside a ring of dummy units on vss. Every unit is one
instance of the generator's cell with its top contact cut back to a single
via3 pad, and the plate and bottom lines run on metal 4 in the gaps between
the units, never over capm. Below the array, the 24 gate capacitors of
the two references stand in one row in ABBA order with a dummy at each end,
and their hold resistors stand at the ends of the row. A channel of metal 2
tracks separates the row from the switch strip, in which the devices of the
two paths are mirrored about the centre line, and the ring resistors, with
the inverter's input and feedback strings interleaved, are placed below the
strip. The drawing procedures that the core's and the bank's scripts share
are in `layout/draw.tcl`.

![kurtau_core](doc/layout.png)

The table below gives the figures of `signoff run signoff/kurtau_core.toml`,
which ended SIGNOFF PASS. The path capacitances come from the core testbench
on the extracted netlist at tt, and the couplings from that netlist
(`tools/couplings.py`, `doc/records/couplings.txt`).

| Item | Value |
|---|---|
| cell | 343 um x 286 um |
| DRC, kit's KLayout deck and Magic's full rules | no violation |
| LVS | 285 devices and 21 ports match |
| MOS path, MIM path, between o1 and vg1 at 500 kHz | 3.426 pF, 3.419 pF |
| path capacitance ratio (0.95 to 1.05) | 1.002 |
| o1 to vg1, o2 to vg2 | 3.1 fF each |
| o1 and o2 to m1, m2, c1, c2 | none extracted |
| o1 to its replica's plate node, o2 to its own, as extracted | 12.7 fF, 13.0 fF |
| the same without the excess under metal 4 | 5.0 fF, 5.3 fF |
| o1 to its reference's middle node, o2 to its own | 58 fF, 59 fF |
| o1 to the second reference's middle node | 13.8 fF |

The couplings to a path's own plate and middle node lie in parallel with
their own elements, so the nominal counts take them in, and they move lambda
only by their share times the element's corner spread. Magic's technology
file keeps capm out of its plane order, so it extracts metal 4 over a MIM
plate as coupling to the bottom plate, which silicon does not have, because
capm lies between the two. `tools/mim_excess.py` computes that excess from the
drawn geometry with the technology file's own coefficients (84.03 aF/um2 and
70.52 aF/um): 0.120 fF a unit, 7.7 fF and 0.23% on each replica
(`doc/records/excess.txt`). The nominal counts keep it, because CI simulates
the same extraction, and the tracking budget carries it as the difference
between the extraction and silicon. The core's inverter, kick and clock
capacitors and the OTA's Miller capacitor have their top contacts cut back to
one pad in the same way (0.142 fF each).

## 7 Test-mode record

With TEST high, the sequencer shifts a record of its status and counts out on
SDO. The table below gives its 25 bits in shift order.

| Bit | Field |
|---|---|
| 1 | start bit, always 1 |
| 2, 3, 4 | VALID, ERROR, OVERFLOW |
| 5 to 14 | count_mos[9:0], MSB first |
| 15 to 24 | count_mim[9:0], MSB first |
| 25 | even parity over bits 1 to 24 |

The tester drives TEST and SHIFT synchronously with CLK. At every rising edge
of CLK with TEST low, the record is loaded from the latched status and counts,
and it stands still while TEST is high. Each rising edge with TEST and SHIFT
high puts the next bit on SDO, so bit k can be sampled after the k-th shifting
edge and before the next one (on the falling edge, for example). Shifts past
bit 25 give 0. SDO is gated by TEST and is low whenever TEST is low. Because
the status and counts hold until the next START, a tester can read the same
record again by dropping TEST for at least one clock. A record read during a
measurement gives its state so far, with VALID low.

`kurtau.tester.parse(record)` takes the bits in shift order, as a string of 0
and 1 or a sequence of the integers 0 and 1, and returns
`Counts(count_mos, count_mim)`. It raises ValueError for a record that is
truncated, too long or garbled, whose start bit is 0 or whose parity fails,
whose status is other than VALID alone, or that holds a count of 0 or 1023.
`make records` writes records shifted out of the RTL in Icarus to
`tests/cases/records.txt`, which the Python tests parse and rebuild.

## 8 Sequencer flow

The sequencer kurtau_seq is synthesised, placed and routed by the stock
OpenROAD-flow-scripts on sky130hd from whatever `rtl/kurtau_seq.sv` holds,
with Yosys reading the RTL through read_slang. `flow/kurtau_seq.sh FOLDER`
runs the flow to the routed design inside FOLDER, with an empty HOME and two
threads, and then times the routed design in one OpenROAD session for each
corner. Each session loads one Liberty corner, extracts the routed parasitics
with the matching OpenRCX rules, and reads the SDC. signoff runs the script as
the bench `flow`, and `make flow` runs that bench alone.

The three sessions are listed in the table below.

| Session | Liberty | Extraction rules | Reports |
|---|---|---|---|
| slow | ss_100C_1v60 | max (calibre) | setup and hold slack |
| fast | ff_n40C_1v95 | min (calibre) | setup and hold slack |
| typical | tt_025C_1v80 | nom (calibre) | total power |

The flow itself repairs the slow and fast corners together, with a hold
margin of 0.1 ns. The SDC sets a 32 MHz clock on clk with an uncertainty of
0.2 ns for setup and 0.05 ns for hold, and a 5% derate, early and late, on
cells and nets. The inputs come from tester pins and the comparator, none of
them timed to clk, so their input delays and the output delays take a third
of the period outside the block. After the clock tree is built they count
from the clock's mean arrival at the registers. The die is 100 um x 100 um
with the core 5 um inside it.

The table below gives the figures of the last run (`doc/records/flow.txt`),
which come from the routed sequencer.

| Figure | Value |
|---|---|
| violations after detailed routing | 0 |
| worst setup slack, slow corner | 8.51 ns |
| worst hold slack, slow corner | 0.373 ns |
| worst setup slack, fast corner | 9.64 ns |
| worst hold slack, fast corner | 0.143 ns |
| logic supply current at 32 MHz, typical | 133.1 uA |
| run time, two threads | 127 s wall, 2.8 min of CPU time |

The current is the total of report_power divided by 1.8 V. The flow bench
writes the routed netlist, runs the logic testbench's first measurement on
it in Icarus with the kit's cell models, and dumps the sequencer's ports and
cell pins from the arming edge to VALID, the window over which the module's
measuring current is averaged. report_power reads that VCD, and
`kurtau.flow` fails if any pin is left to a default activity (all 2,100 are
annotated). The clock tree and the registers draw 97% of the current, so the
activity moves it little: OpenSTA's default of 0.1 transitions a cycle gave
130.1 uA. The worst setup path runs from TEST through the gate of SDO, which
spends both port budgets. The project's goal holds this current plus the
measuring current of the module testbench at tt (578 uA) to 750 uA, and the
sum is 711 uA.

## 9 Behavioural model

`kurtau/model.py` forms each path's ring loop gain from the drawn core's
admittances (ring resistors, path elements and the loads at the virtual
grounds), each OTA's open-loop gain fitted with two poles and a zero on its
real load, and the limiter's conductance G, and solves L(jw, G) = 1 for the
frequency and G together. It adds the comparator's delay as a function of the
input slope, counts with the clock phase of the transistor run it is compared
with, and estimates the count jitter from the opened ring's output noise
(.noise), because ngspice devices are silent in a transient. The model
testbench (`python3 -m kurtau.modelbench`, bench `model`) runs the block decks
`benches/model_*.sp` and the module testbench through the corner's header and
cells, and prints `ratio_err_pct` (row model_count_ratio) and `codes_err_pct`
(stretch row tracking_codes). Over the four corners the model's count ratio is
within 0.18% of the transistors' (`doc/records/model_bench.txt`). At ff_hot
and ss_cold_low_rc target codes above 108 and 111 call for codes beyond the
7-bit bank and saturate, so the stretch row reads -15.1% there. Up to those
codes the worst tracking error of the model is -1.7%, and at ss_cold +1.9%
(`doc/records/model.txt`).

The datasheet, `doc/datasheet.rst`, is written by `make datasheet`.


## 10 MIM bank

kurtau_bank (`spice/kurtau_bank.spice`) is the front end's 7-bit bank, built
from the replica's own 5 um x 5 um unit. Bit k holds 2^k units on a plate of
its own and one pfet_01v8_lvt switch from that plate to top, 2^k/64 of the
replica's 40 um, so every bit has the replica's on-state time constant and
bit 6 is the replica exactly. An inverter on vdd drives each switch from its
code line, so a bit is on while its line is high. An off bit's plate hangs
from top through its switch's drain junction, so the bank at code M is M units
plus the off bits' capacitance P(M), about 40 fF at code 0 on the extracted
bank. Its pins are top (the common node of the switches, the virtual-ground
side), bot (the common bottom plate), b0 to b6, vdd and vss.

`layout/kurtau_bank.tcl` draws it, 214 um x 133 um, from the same single-pad
units as the core's replicas. The 127 units stand in one common-centroid array
of 16 columns by 8 rows inside a ring of dummy units on vss, bit 6 in the
replica's column pattern. Every gap between two columns carries the plate bus
of one bit only, and the buses of different bits are kept apart by lines on
vss, because the testbench superposes single bits. The switches and their
drivers stand in a strip below the array, each switch under its bit's bus.

![kurtau_bank](doc/bank_layout.png)

The bank testbench (`benches/bank.sp`, `python3 -m kurtau.bank`) holds top
and bot at 0.556 vdd, drives the code lines through kit buffers, and measures
the capacitance between top and bot at 500 kHz at every code from 0 to 127.
`signoff run signoff/kurtau_bank.toml` ended SIGNOFF PASS on the extracted
bank, with the figures in the table below. The LSB is (C(127) - C(0))/127,
the INL is taken against the line through codes 0 and 127, and the
superposition column is the largest difference between a code measured
directly and the sum of code 0 and its single bits.

| Corner | C(0) | LSB | C(64) | DNL | INL | superposition |
|---|---|---|---|---|---|---|
| tt | 42.9 fF | 53.00 fF | 3.4334 pF | -0.059 LSB | +0.062 LSB | 1.70 fF |
| ss_cold | 44.6 fF | 61.29 fF | 3.9656 pF | -0.050 LSB | +0.053 LSB | 1.72 fF |
| ff_hot | 41.2 fF | 45.45 fF | 2.9485 pF | -0.074 LSB | +0.073 LSB | 1.66 fF |

Both rows, |DNL| and |INL| at most 0.5 LSB, are the project's. The same
testbench at six crossings of process, supply, temperature and passives gave
DNL and INL within 0.073 LSB (`doc/records/bank_crossings.txt`). The planted
fault `bank_bit5_unit_open` leaves one unit of bit 5 off its plate bus in the
layout script, and LVS of the bank catches it.

![kurtau_bank error over the codes](doc/bank_codes.png)

In the module testbench a separate extracted kurtau_bank on its own supply
holds code 0 for the first 9 us of the transient and then each bit alone for
9 us, and `kurtau.post` superposes the eight capacitances at the code M that
the run's own counts give. The tracking rows then take C_bank(M) against the
typical bank at code 64 with its off bits (`C_BANK_NOM_PF` in
`kurtau/nominal.py`), over the reference's own ratio Cmos/Cmos_nom.

## 11 Resistor benchmark and resistor bank

The MOS count alone benchmarks the res_high_po resistors. The MOS reference
moves little with process and temperature, so gamma = mos/mos_nom stands for
R/R_nom of the ring's resistors (Lee, Section 3.3), and a parallel resistor
bank whose code is scaled by gamma holds its typical resistance (Section 3.4).
Firmware forms

    gamma = mos / mos_nom        code_R = round(gamma 64)

with `kurtau.gamma` and `kurtau.rcode`, which rounds half up, saturates at 127
with a warning and rejects a gamma that is not finite and positive. The front
end's anti-alias time constant is the resistor bank at code_R times the MIM
bank at M. The reference's own spread enters lambda and gamma with opposite
signs and cancels in that product.

kurtau_rbank (`spice/kurtau_rbank.spice`) holds 127 legs of four of the ring's
own 1.41 um x 43.45 um units in series, 41 kOhm a leg and 643.7 Ohm at code 64
at tt. Bit k holds 2^k legs, in pairs behind one-finger pfet_01v8_lvt switch
segments of 320 um (bit 0's leg behind 160 um), with their n-well on b, and an
inverter on vdd drives each bit's gates from its code line. The segments keep
the switch at most 0.29% of a leg over the corners and crossings, with 0.9 V
of gate drive at 1.62 V. Its pins are a (the legs' common end), b (the
segments' common source and n-well, meant for the low-impedance side such as
an amplifier's virtual ground, because it carries the n-well's capacitance),
b0 to b6, vdd and vss.

`layout/kurtau_rbank.tcl` draws it, 382 um x 500 um, from the kit's generators
in four rows of 132 units, each row in its own guard ring with dummy units at
both ends. The legs' pairs are placed in common centroid about the array's
centre, and each pair's segment lies in a stack under its row, so no wire
carries more than one pair's current before the a and b buses. Extraction here
is capacitance only, so the resistance of the buses (0.8 Ohm for a and 0.5 Ohm
for b to the farthest leg, from the drawn geometry at 47 mOhm a square) and of
each pair's own vias and drops (12 to 18 Ohm, 0.06% to 0.09% of a pair) is not
simulated.

![kurtau_rbank](doc/rbank_layout.png)

The resistor bank testbench (`benches/rbank.sp`, `python3 -m kurtau.rbank`)
holds a and b at 0.556 vdd with 10 mV across, drives the code lines through
kit buffers, and measures the DC conductance at every code, and the switch's
share of bit 0's and bit 6's first legs at code 127. `signoff run
signoff/kurtau_rbank.toml` holds DRC, LVS, extraction, the largest DNL of the
conductance (at most 0.5 LSB) and the switch share (at most 0.3%), at the
three corners and at ss, 1.62 V, 70 C with low R. It runs no mismatch
samples, so its DNL row sees the drawn bank's systematic error alone; the
bank's own mismatch draws are judged by the module's mismatch rows. The module testbench holds a
separate extracted kurtau_rbank on the MIM bank's code lines and nine of the
ring's units in series, measures their DC conductance inside the transient,
and `kurtau.post` superposes the bank's code 0 and single bits at code_R. The
bank testbench prints the largest difference between superposed and direct
conductances, below 2e-6 LSB. The rows rbank_corners and rbank_mismatch hold
the bank at code_R within 6% of R_rbank_nom(64), and rc_corners and
rc_mismatch the product within 5% of its typical value, at every corner and
with mismatch. The planted fault `rbank_bit3_switch_narrow` draws bit 3's
segments at half width, and LVS of the bank catches it. The datasheet's
section 12 gives the figures at each corner, and the model testbench's split
of gamma's error into the reference's spread, the change of the ring's period
factor, the count's quantization, rounding and the switch.

## 12 Analog blocks drawn

Every analog block is drawn, so every module, stability, start-up,
power-down and model run simulates extracted analog blocks, and only the
kit's buffer cells between the sequencer and the analog blocks stay
schematic. Each block has its own script in `layout/`, which sources the
shared drawing procedures of `layout/draw.tcl` and writes the cell's GDS and
LEF abstract (`make gds`), and its own configuration of kind analog in
`signoff/`, which holds DRC, LVS, extraction, the LEF check, one row on the
block alone and one planted layout fault.

| Cell | Size (um) | Matching | Row | Fault, caught by LVS |
|---|---|---|---|---|
| kurtau_ota | 53.0 x 29.2 | input pair of 8 + 8 fingers interdigitated with an end dummy each side; bias, tail and sink units in one common-centroid row | `ota_block_gbw`: open-loop gain times 1 MHz on 4 pF at ss_cold, at least 44 MHz | `ota_dummy_gate_on_input` |
| kurtau_cmp | 24.2 x 18.9 | input pair A A B B B B A A between end dummies, under the symmetric loads and cross-coupled pair, all as shared diffusion | `cmp_delay`: input crossing to buffered output on the 150 mV, 500 kHz sine at 5 uA of bias, at most 31.25 ns | `cmp_cross_swapped` |
| kurtau_bias | 113.6 x 42.1 | core pfets ABBAABBAAB, output mirrors' units in two rows above, core nfets in common centroid, dummies at every row end | `bias_int1`: integrator current at tt, 9 to 11 uA | `bias_core_unit_open` |
| kurtau_vcm | 58.0 x 56.5 | upper and lower units interleaved in one row of 20 with end dummies | `vcm_ratio`: vcm over vdd at every corner, 0.553 to 0.559 | `vcm_tap_shifted` |

Each LEF abstract has its pins on their own metal at the cell's edge and
covers the rest of the cell with obstructions. The core and both banks have
theirs too, and every configuration lists its LEF for signoff's check.

![kurtau_ota](doc/kurtau_ota_layout.png)
![kurtau_cmp](doc/kurtau_cmp_layout.png)
![kurtau_bias](doc/kurtau_bias_layout.png)
![kurtau_vcm](doc/kurtau_vcm_layout.png)

Before the OTA was drawn its margins were raised to 44 MHz at ss_cold and 60
degrees at every corner with no change of current (design note 27), and the
extracted OTA keeps both (rows `ota_gbw`, `ota_gbw_direct` and the four
`pm_*_drawn` rows). The logic's current comes from its own switching
activity: the flow bench runs the logic testbench on the routed netlist over
the first measurement's counting window and the power report reads that VCD
(design note 28).
