.. ==============================================================================
.. records.rst : recorded runs of the module, crossings, layout and CPU time
.. ==============================================================================

Recorded runs
=============

Unless a section says otherwise, every figure here comes from runs in which
every analog block is simulated from its extracted layout (C only, from
Magic), and only the kit's buffer cells from their schematics. Sections
written before the blocks were drawn say so. The raw
output of each run is kept beside this file in ``doc/records/``, and its first
line is the command that made it.

1. Module over the corners
--------------------------

``make corners`` ran the module testbench once at each of the four corners,
with nominal devices and every analog block drawn and extracted, at commit
0de6429 (``doc/records/corners.txt``). The rows that the configuration
judges at tt alone (count_ratio_typ, supply_current_measuring and
nominal_counts) read "missed" at the other corners of that run, because the
run names its corners in place of each row's. The table gives its figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_low_rc
   * - count_mos, count_mim
     - 517, 517
     - 570, 666
     - 459, 391
     - 423, 370
   * - lambda, code (N = 64)
     - 1.0000, 64
     - 0.8559, 55
     - 1.1739, 75
     - 1.1432, 73
   * - bank at the code, pF
     - 3.4334
     - 3.4174
     - 3.4502
     - 3.3607
   * - track_err_pct
     - 0.000
     - 1.052
     - -0.521
     - -0.677
   * - abs_err_pct
     - 0.000
     - -0.467
     - 0.490
     - -2.116
   * - lambda_err_pct
     - 0.000
     - 0.490
     - -0.354
     - -0.530
   * - rbank_err_pct, rc_err_pct
     - 0.000, 0.000
     - 0.581, 0.112
     - -1.237, -0.753
     - 2.967, 0.788
   * - t_valid_us
     - 53.6
     - 60.0
     - 47.4
     - 44.6
   * - idd_meas_ua
     - 578
     - 435
     - 835
     - 676
   * - amplitude at the MOS and MIM count starts, mV
     - 150, 145
     - 150, 138
     - 150, 154
     - 132, 138
   * - middle node over the first counted cycle, mV
     - 1.8
     - 2.2
     - 1.4
     - 1.1
   * - bank at code 64 less its off bits, over the replica
     - 1.0038
     - 1.0034
     - 1.0045
     - 1.0045

With the OTAs, comparator, bias and divider extracted, the counts moved by at
most one from the run with the core and the banks alone (571, 666 at
ss_cold and 423, 371 at ss_cold_low_rc before), and lambda_err_pct fell at
ss_cold from 0.666% to 0.490%. The amplitude at ss_cold_low_rc's MOS count
start fell from 138 to 132 mV, still inside 120 to 180 mV. The bank at code
64, less its estimated off bits, reads 0.3% to 0.45% above the schematic
replica: the bank's wiring and the 7.7 fF of residual metal 4 over its MSB's
plates.

2. Module with mismatch
-----------------------

The clean-clone CI runs of commits 5a5b71f and 2da3b9c held 10 fixed-seed
mismatch samples at each locked corner, the runs of ``make mc`` (whose own
run was stopped part-way to leave the machine to CI, so
``doc/records/mc.txt`` still holds the run before the blocks were drawn). The
module's netlists and seeds are the same in both CI runs. The codes were 64
at tt, 55 at ss_cold and 75 at ff_hot in every sample, and the tracking error
on the extracted bank stayed between -0.541% and 1.067%. lambda_err_pct
ranged from -0.368% to 0.645%, and the absolute error (a stretch row) from
-0.482% to 0.501%. The resistor bank's error ranged from -1.29% to 2.03% and
the time constant's from -0.82% to 1.57%. The amplitude at the count starts
stayed between 131 and 164 mV, with a sigma of 5.4 to 5.8 mV at each corner.
The measuring current at tt ranged from 538 to 612 uA.

3. Crossings
------------

The module, stability, start-up and power-down testbenches were run once at
each of eleven crossings, outside CI, with the core simulated from its
schematic. ``doc/records/crossings_3c4f8de.txt`` holds the runs of the design
before the fixes of design notes 10 to 13, and ``doc/records/crossings.txt``
those after them. The table gives the worst figure over the crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - before
     - after
   * - amplitude at the count starts, mV
     - 17 to 206
     - 130 to 169
   * - integrator phase margin, deg
     - 46.5
     - 59.5
   * - park buffer phase margin, deg
     - 64.9
     - 64.0
   * - amp_err_pct, both ramps
     - +156
     - -1.8
   * - track_err_pct
     - -0.89 to 1.06
     - -1.08 to 1.23
   * - t_valid_us
     - 63.5
     - 63.5
   * - idd_pd_ua
     - 0.091
     - 0.091

The worst crossing of the review, ss at 1.62 V and 0 C with low-R, low-C
passives, has the lowest integrator margin after the fixes too, and it is the
fourth corner ss_cold_low_rc of ``signoff/kurtau.toml``.

The module testbench ran again at the same eleven crossings, outside CI, at
commit 5db107e, with the core's single-pad replica units and the tracking
rows on the separate extracted bank (``doc/records/crossings_bank.txt``).
Every crossing met the limits of the module's rows: tracking from -0.98% to
+1.54%, time to valid at most 63.8 us, amplitude at the count starts 133 to
171 mV, and lambda_err_pct from -0.80% to +0.72%. The worst tracking error,
+1.54% at sf, 1.62 V, 0 C with high R and C, was -0.39% before: lambda there
moved from 0.8643 to 0.8676, which carries 64 lambda across 55.5, so the code
rose from 55 to 56 and the rounding term from -0.6% to +0.9%.

4. Start-up with pd low during the ramp
---------------------------------------

The start-up testbench was run once with pd held low through the supply ramp
(``doc/records/startup_pd_low.txt``, parameter pdhold = 0), so bias and vcm
must start without the release of pd. Times count from the end of the ramp.
With the 100 us ramp the bias had settled within 5% before the ramp ended at
every corner. With the 1 us ramp it settled 0.68 to 0.82 us after it. The
oscillator started from the kick with the sequencer's timing and was within
0.7% of its final amplitude 12 us after the ramp.

5. CPU time
-----------

The table gives the time of one ngspice run of one core, measured by the
shell around ``signoff sim`` (``doc/records/cpu_time.txt``). The two runs went
at once on an 8-core machine with nothing else running.

.. list-table::
   :header-rows: 1

   * - Run
     - User time
   * - module testbench at ss_cold, 72 us, extracted core, sequencer in d_cosim
     - 71 s
   * - start-up testbench at ss_cold, 100 us ramp and 30 us after it
     - 43 s

The whole ``signoff run -j 8 signoff/kurtau.toml`` took 12 minutes 59 s on 8
cores, with 97 minutes of CPU time, and ``signoff run signoff/kurtau_core.toml``
took 18 s. The whole ``.ci/run`` on a clean clone, both configurations and
the tests included, took 10 minutes 43 s on 8 cores with 77 minutes of CPU
time. With the model testbench, the logic bench, the sequencer's flow, four
planted faults and the datasheet added, ``.ci/run`` on a clean clone with an
empty HOME took 15 minutes 51 s on 8 cores with 99 minutes of CPU time, and
both configurations ended SIGNOFF PASS. One model testbench run takes about
3 minutes of one core (its module run included), and the flow 2.8 minutes of
CPU time on two threads. On 2 cores the whole of CI would take about 50 to 60
minutes.

On this session's machine the module testbench at ss_cold, with the core and
the separate bank extracted, took 171 s of one core alone, and the design of
commit 38aca4f, before the bank, took 166 s with one other run beside it,
against the 71 s above. The machine's cores are slower, and the bank costs
about a tenth of a module run. ``CI=true bash .ci/run`` on a clean clone of
commit 5db107e with an empty HOME took 34 minutes 34 s on 8 cores, with 237
minutes of CPU time, and every configuration ended SIGNOFF PASS
(``doc/records/cpu_time.txt``). That misses the specification's aim of 30
minutes, and the miss stands in ``signoff/pending``. With 8 runs at once each
module run took some 260 s, about 1.6 times its time alone.

With the extracted resistor bank in every module run, ``CI=true bash
.ci/run`` on a clean clone of commit bbb5962 with an empty HOME took 57
minutes 0 s on 8 cores, with 339 minutes of CPU time, and all four
configurations ended SIGNOFF PASS. With 8 runs at once each module run took
396 s (ss_cold) to 471 s (tt), as the run folders' times show, and the
resistor bank's own configuration took about 4 minutes after the others
(design note 26).

With every analog block drawn and extracted, ``CI=true bash .ci/run`` on a
clean clone of commit 5a5b71f with an empty HOME took 81 minutes 8 s on 8
cores, with 538 minutes of CPU time. The seven drawn-cell configurations,
which now run beside the module's, ended SIGNOFF PASS, and the module's ended
SIGNOFF FAIL on the start-up probe and the power-down fault (design note 35).
With 8 runs at once each module run took 673 s (tt) to 746 s
(ss_cold_low_rc), from run.sp to run.log in their folders (design note 34).
With the start-up probe and the fault mended, ``CI=true bash .ci/run`` on a
clean clone of commit 2da3b9c with an empty HOME took 80 min 18 s on 8 cores, with
518 min 21 s of CPU time, and every configuration ended SIGNOFF PASS.

6. Stability
------------

The stability testbench ran at each corner in the clean-clone CI run of
commit 5a5b71f, with every analog block extracted
(``doc/records/stability.txt``, taken from that run's logs). Each loop is
measured with the ring opened at one resistor and every load kept, on both
paths for the integrators. The table gives the worst of each figure over the
paths.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_low_rc
   * - phase margin, first and second integrator, deg
     - 74.1, 73.6
     - 74.7, 75.5
     - 70.8, 69.9
     - 62.4, 63.2
   * - phase margin, inverter and park buffer, deg
     - 102.2, 79.8
     - 101.8, 93.7
     - 102.4, 72.7
     - 100.7, 96.6
   * - integrator OTA open-loop gain times frequency at 1 MHz on the core's
       load (ota_gbw_mhz, least of the four loops), MHz
     - 62.6
     - 46.4
     - 83.5
     - 83.5

Before the margins of design note 27 the same table read 57.9 degrees at
worst and 39.4 MHz at ss_cold, with the OTAs on their schematics. The model's
fitted gain reads 46.6 MHz at ss_cold (section 9). Both hold the 44 MHz that
the drawn OTA keeps above the tracking budget's 40 MHz.

7. Core layout
--------------

``signoff run signoff/kurtau_core.toml`` on the GDS of ``make gds`` found no
DRC violation in the kit's KLayout deck or in Magic's full rules, and matched
285 devices and 21 ports in LVS. The cell is 343 um x 286 um (98,092 um2).
On the extracted netlist at tt, the core testbench gives 3.426 pF between o1
and vg1 on the MOS path and 3.419 pF on the MIM path, a ratio of 1.002. The
extracted coupling from o1 and o2 is 3.1 fF to their own virtual grounds,
none to m1, m2, c1 or c2, 12.7 and 13.0 fF to their own replica's plate node
(5.0 and 5.3 fF without the excess under metal 4), 58 and 59 fF to their own
reference's middle node, and 13.8 fF from o1 to the second reference's middle
node (``doc/records/couplings.txt``, before and after the replica array was
redrawn). The couplings to a path's own nodes lie in parallel with their own
elements. ``tools/mim_excess.py`` gives the excess under metal 4 of every MIM
unit from the GDS (``doc/records/excess.txt``): 0.120 fF a unit, 7.674 fF on
each replica (0.23% of the path), against 54.2 fF before, and 0.142 fF on
each of the core's inverter, kick and clock capacitors, whose top contacts
are cut back to one pad by ``mimpad`` in ``layout/draw.tcl`` (75 fF between
them with the generator's full contact). ``doc/layout.png`` was made by ``tools/plot_layout.py``
(``make layout-plot``).

The nominal constants of ``make nominal`` keep the excess, because every
testbench simulates the same extraction: MIM_NOM is 517.0 with it. Without
the replica's 7.7 fF, which is 0.22% of the 3.419 pF MIM path, a part on
silicon would count about 515.8 at tt, and before the redrawing the same
estimate was 525.1 against about 516.9. The tracking budget carries the 0.23%
as the difference between the extraction and silicon.

8. Waveforms of the typical run
-------------------------------

``doc/typ_waveforms.png`` was made by ``tools/plot_typ.py`` from the run of
``make typ``. It was read for the start, the counted windows and the path
change. The outputs wait at vcm while clamp is high, and the kick 6 us after
pd starts the ring at 144 mV. The amplitude reaches 154 mV by 10 us and
holds at 155 mV through the MOS count. At the path change (34.0 us) the
outputs show no step, and the amplitude settles to 149 mV on the MIM path.
The middle node of the reference swings from -59 to +65 mV around vss.

9. Behavioural model
--------------------

``make model`` ran the model testbench at the four corners
(``doc/records/model_bench.txt``) and then the long records of
``tools/model_records.py`` from its parameters (``doc/records/model.txt``,
``doc/records/model_codes.csv``). The table gives the testbench's figures.
Frequencies and counts come from the model, and the transistor counts from the
module testbench that the model testbench runs itself.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_low_rc
   * - model frequency, MOS and MIM path, kHz
     - 492.4, 493.0
     - 448.1, 383.9
     - 555.4, 648.4
     - 600.9, 687.2
   * - model period against the transistors' (8 periods), MOS and MIM, %
     - +0.64, +0.52
     - +0.28, +0.12
     - +0.57, +1.16
     - +0.66, +0.64
   * - counts, model (transistors)
     - 520, 519 (517, 517)
     - 571, 667 (570, 666)
     - 461, 395 (459, 391)
     - 426, 373 (423, 370)
   * - ratio_err_pct (row model_count_ratio)
     - +0.19
     - +0.03
     - -0.58
     - -0.10
   * - integrator OTA gain-bandwidth at 1 MHz (row ota_gbw), MHz
     - 62.8
     - 46.6
     - 83.5
     - 83.6
   * - count jitter estimate, MOS and MIM, counts rms
     - 0.071, 0.073
     - 0.076, 0.101
     - 0.065, 0.054
     - 0.064, 0.052
   * - codes_err_pct over N = 48 to 127 (stretch row tracking_codes), %
     - 0.00
     - +1.61
     - -15.1
     - -13.0

This run, at commit 5a5b71f, simulated every analog block from its extracted
layout, with the OTA fits taken from 100 kHz (design note 33). The model's
periods run 0.1% to 1.2% longer than the transistors'. The two paths differ
most at ff_hot, where the MIM path runs at 648 kHz and its period is 1.16%
long against 0.57% on the MOS path, so the count ratio there is 0.58% off, the
largest of the four corners against the 1% of the row. The jitter figures are
estimates from the opened ring's output noise density near the oscillation
(``model_noise.sp``), since ngspice devices make no noise in a transient.
Over 4000 seeded clock phases and jitter draws at each corner the worst
tracking error is 0.00% at tt and +1.91% at ss_cold for every target code. At
ff_hot and ss_cold_low_rc lambda is 1.17 and 1.14, so the codes stay within
the bank only up to N = 108 and 111. Up to there the worst error is -1.80% and
-1.50%, and beyond it the saturated code reaches -15.1% and -13.0% at N = 127.
That part of the stretch row is out of reach with a 7-bit bank.

10. Release bar
---------------

``signoff run --release`` was run once on each configuration, on the design
as merged before the two sequencer testbenches were given one shared harness
(``doc/records/release.txt``). ``signoff/kurtau_core.toml`` ended SIGNOFF PASS
(DRC, LVS, extraction, the path capacitance row and the layout fault).
``signoff/kurtau.toml`` ended SIGNOFF PASS in 12 minutes 51 s on 8 cores, with
81 minutes of CPU time: 23 of 23 rows met, the goal on the measuring current
with the logic met at 708 uA, and all three planted faults of the module
caught. The stretch row tracking_codes is printed as missed (-15.1% at
ff_hot) and gates nothing. Its misses are the target codes above 108 at
ff_hot and above 111 at ss_cold_low_rc, where the code saturates at 127, so no
design of the oscillator can meet them with a 7-bit bank (section 9).

11. MIM bank
------------

``signoff run signoff/kurtau_bank.toml`` on the GDS of ``make gds`` found no
DRC violation and matched the bank's devices in LVS, ran the bank testbench on
the extracted bank at the three locked corners, and caught the planted fault
``bank_bit5_unit_open`` by LVS. The cell is 214 um x 133 um. The table gives
the testbench's figures, from the capacitance between top and bot at every
code from 0 to 127 at 500 kHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - C(0), fF
     - 42.9
     - 44.6
     - 41.2
   * - LSB, fF
     - 53.00
     - 61.29
     - 45.45
   * - C(64), pF
     - 3.4334
     - 3.9656
     - 2.9485
   * - P(64) by the switches' drain areas, fF
     - 25.5
     - 26.6
     - 24.5
   * - C(64) less the schematic replica, fF
     - 38.5
     - 39.5
     - 37.6
   * - DNL, worst, LSB
     - -0.059
     - -0.050
     - -0.074
   * - INL, worst, LSB
     - +0.062
     - +0.053
     - +0.073
   * - direct against superposed, worst, fF
     - 1.70
     - 1.72
     - 1.66

On the schematic the bank gave C(0) of 32.1 fF and C(64) less the replica of
18.0 fF at tt, and DNL and INL within 0.089 LSB, so extraction adds some 11 fF
of off-bit wiring and 20 fF at code 64. The largest coupling between two bits'
plate nets in the extracted netlist is 0.13 fF (p1 to p4), and the plate of
bit 6 couples 14.5 fF to bot and 5.1 fF to top. ``tools/mim_excess.py`` gives
0.120 fF of metal 4 over capm a unit on 120 units and 0.123 fF on the seven
units contacted from below (``doc/records/excess.txt``).

The bank testbench also ran once at six crossings, outside CI, on the
extracted bank (``doc/records/bank_crossings.txt``): ss, 1.62 V with low R
and C at 0 C and 70 C; ff, 1.62 V, 70 C and ff, 1.98 V, 0 C with high R and C;
sf, 1.62 V, 0 C, low; fs, 1.62 V, 70 C, high. DNL stayed within -0.069 LSB,
INL within 0.072 LSB, and the superposition difference within 1.83 fF.

12. Resistor bank
-----------------

The resistor bank testbench ran once at the eleven crossings of section 3 and
at tt, outside CI, on the extracted kurtau_rbank with 320 um switch segments
(``doc/records/rbank_crossings.txt``). The DNL of the conductance stayed
within 2e-6 LSB, because extraction is capacitance only and the run holds no
mismatch, and the superposition difference within 2e-6 LSB. The switch's share
of a leg ranged from 0.089% (ff, 1.98 V, 0 C, high R and C) to 0.287% (sf,
1.62 V, 0 C, low R and C), against 0.3%. The resistance at code 64 ranged from
538 Ohm to 756 Ohm, against 643.7 Ohm at tt.

The module testbench ran at the same eleven crossings, outside CI, with the
core and both banks extracted (``doc/records/crossings_rbank.txt``). The
table gives the resistor benchmark's figures, each in percent: gamma against
the separate ring resistor's R/R_nom, the resistor bank at code_R against
R_rbank_nom(64), and the time constant against its typical value. Every other
row of the module held as in section 3 (tracking -0.96% to +1.56%, time to
valid at most 63.8 us, amplitude 133 to 171 mV).

.. list-table::
   :header-rows: 1
   :widths: 24 10 8 8 14 12 10

   * - Crossing
     - gamma
     - code_R
     - M
     - gamma vs R
     - R bank
     - RC
   * - ss, 1.62 V, 0 C, low
     - 0.8182
     - 52
     - 73
     - -2.08
     - +2.97
     - +0.80
   * - ss, 1.62 V, 70 C, low
     - 0.8395
     - 54
     - 72
     - -3.08
     - +2.75
     - -0.76
   * - ff, 1.62 V, 70 C, high
     - 1.1683
     - 75
     - 55
     - -0.50
     - +0.18
     - -0.32
   * - ff, 1.62 V, 70 C, low
     - 0.8685
     - 56
     - 73
     - -1.28
     - +0.57
     - -1.59
   * - ff, 1.98 V, 0 C, high
     - 1.1586
     - 74
     - 57
     - +2.28
     - -2.08
     - +0.91
   * - sf, 1.62 V, 0 C, low
     - 0.8375
     - 54
     - 74
     - -0.54
     - -0.05
     - -0.85
   * - fs, 1.62 V, 0 C, low
     - 0.8259
     - 53
     - 73
     - -1.92
     - +1.72
     - -0.50
   * - sf, 1.62 V, 0 C, high
     - 1.1277
     - 72
     - 56
     - +0.33
     - -0.02
     - +1.30
   * - fs, 1.62 V, 0 C, high
     - 1.1122
     - 71
     - 55
     - -1.04
     - +1.30
     - +0.76
   * - ff, 1.98 V, 70 C, high
     - 1.1934
     - 76
     - 56
     - +1.64
     - -1.17
     - +0.08
   * - ss, 1.98 V, 0 C, low
     - 0.8395
     - 54
     - 75
     - +0.46
     - -0.95
     - -0.42

Every crossing met the rows (6% on the resistor bank, 5% on the time
constant). At ss, 1.62 V, 70 C with low R, where the plan expected gamma to
stand 4.6% from the ring resistor, it stood 3.08% away, and rounding code_R
up from 53.7 to 54 took the bank back to +2.75%. Against this, the ring
resistor alone moved from -16.4% to +17.4% over the crossings.

13. Drawn analog blocks
-----------------------

Each drawn block's own testbench, and the module's stability testbench on
the extracted blocks, ran at the eleven crossings that the specification's
supply, temperature and process ranges allow, from scratch configurations
that are not committed (``doc/records/crossings_blocks.txt``). The table
gives the least and greatest figure over the crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least (where)
     - Greatest (where)
     - Row
   * - OTA gain times 1 MHz on 4 pF, 10 uA of bias, MHz
     - 55.4 (ff, 1.62 V, 70 C, high R and C)
     - 83.6
     - at least 44, met
   * - comparator delay at 5 uA of bias, ns
     - 20.1 (sf, 1.62 V, 0 C)
     - 29.9 (ss, 1.62 V, 70 C, low R)
     - at most 31.25, met
   * - bias current into an integrator's diode, uA
     - 7.07 (sf, 1.62 V, 0 C, high R)
     - 14.03 (ss, 1.62 V, 70 C, low R)
     - judged at tt alone
   * - vcm over vdd
     - 0.5545 (sf, 1.62 V, 0 C, low R)
     - 0.5561 (ff, 1.98 V, 0 C, high R)
     - 0.553 to 0.559, met
   * - integrator phase margin, deg
     - 62.3 (ss, 1.62 V, 70 C, low R)
     - 88.1
     - at least 60, met
   * - park buffer phase margin, deg
     - 70.0 (ff, 1.98 V, 0 C, high R)
     - 96.6
     - at least 60, met
   * - integrator OTA gain times 1 MHz on the core's load, MHz
     - 44.3 (ff, 1.62 V, 70 C, high R and C)
     - 91.6
     - at least 44 at ss_cold

The bias current follows 1/R^2 of res_high_po, so its row is judged at tt
alone and the crossings give its spread. The comparator's testbench feeds
the bias cell's typical 5 uA at every corner, while in the module the
comparator's bias follows the same 1/R^2. The model testbench measures the
comparator in the module's bias at each corner (section 9).
