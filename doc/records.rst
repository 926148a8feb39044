.. ==============================================================================
.. records.rst : recorded runs of the module, crossings, layout and CPU time
.. ==============================================================================

Recorded runs
=============

Unless a section says otherwise, every figure here comes from runs in which
kurtau_core is simulated from its extracted layout (C only, from Magic) and
every other block from its schematic with estimated wire loads. The raw
output of each run is kept beside this file in ``doc/records/``, and its first
line is the command that made it.

1. Module over the corners
--------------------------

``make corners`` ran the module testbench once at each of the four corners,
with nominal devices (``doc/records/corners.txt``). The table gives its
figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_low_rc
   * - count_mos, count_mim
     - 517, 525
     - 571, 676
     - 459, 398
     - 423, 377
   * - lambda, code (N = 64)
     - 1.0002, 64
     - 0.8579, 55
     - 1.1713, 75
     - 1.1396, 73
   * - track_err_pct
     - 0.000
     - 0.903
     - -0.527
     - -0.758
   * - abs_err_pct
     - 0.000
     - -0.613
     - 0.485
     - -2.196
   * - lambda_err_pct
     - 0.019
     - 0.731
     - -0.573
     - -0.847
   * - t_valid_us
     - 54.0
     - 60.5
     - 47.7
     - 44.9
   * - idd_meas_ua
     - 578
     - 434
     - 835
     - 675
   * - amplitude at the MOS and MIM count starts, mV
     - 155, 149
     - 154, 141
     - 157, 159
     - 138, 143
   * - middle node over the first counted cycle, mV
     - 2.2
     - 2.5
     - 1.7
     - 1.3

``signoff sim --corner`` holds every row at every corner that it is given, so
the record marks two rows as missed at corners where the specification does
not set them: count_ratio_typ (0.845 at ss_cold) and supply_current_measuring
(835 uA at ff_hot). Both are met at tt, which is where the specification sets
them. At tt the MIM count is 1.6% above the MOS count, because the drawn
replica carries more parasitic capacitance than the drawn reference (section
7); the nominal counts take this in.

2. Module with mismatch
-----------------------

``make mc`` ran 10 fixed-seed mismatch samples at each locked corner
(``doc/records/mc.txt``). The codes were 64 at tt, 55 at ss_cold and 75 at
ff_hot in every sample, and the tracking error stayed between -0.533% and
0.922%. The counts spread by about 0.5 count (one sigma), and lambda_err_pct
ranged from -0.820% to 0.901%. The absolute error (a stretch row) stayed
between -0.620% and 0.504%. The amplitude at the count starts stayed between
137 and 164 mV, with a sigma of 3.5 mV at each corner. The measuring current
at tt ranged from 561 to 605 uA.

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
time. On 2 cores the same work would take about 40 to 50 minutes.

6. Stability
------------

The stability testbench was run at each corner (``doc/records/stability.txt``).
Each loop is measured with the ring opened at one resistor and every load
kept, on both paths for the integrators. The table gives the worst of each
figure over the paths.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_low_rc
   * - phase margin, first and second integrator, deg
     - 69.7, 68.5
     - 70.7, 70.5
     - 66.7, 65.2
     - 58.3, 57.9
   * - phase margin, inverter and park buffer, deg
     - 96.4, 71.1
     - 97.0, 85.5
     - 95.5, 63.4
     - 94.2, 85.2
   * - integrator OTA open-loop GBW on the core's load (ota_gbw_mhz), MHz
     - 55.3
     - 41.6
     - 72.4
     - 73.3

The extracted core lowers the integrator margins at ss_cold_low_rc by about
1.6 degrees against the schematic (59.5 degrees in ``doc/records/crossings.txt``).

7. Core layout
--------------

``signoff run signoff/kurtau_core.toml`` on the GDS of ``make gds`` found no
DRC violation in the kit's KLayout deck or in Magic's full rules, and matched
285 devices and 21 ports in LVS. The cell is 343 um x 286 um (98,092 um2).
On the extracted netlist at tt, the core testbench gives 3.426 pF between o1
and vg1 on the MOS path and 3.473 pF on the MIM path, a ratio of 0.986. The
extracted coupling from o1 and o2 is 3.1 fF to their own virtual grounds,
none to m1, m2, c1 or c2, 67 and 68 fF to their own replica's plate node, and
58 and 59 fF to their own reference's middle node. The last two lie in
parallel with their own elements. ``doc/layout.png`` was made by
``tools/plot_layout.py`` (``make layout-plot``).

8. Waveforms of the typical run
-------------------------------

``doc/typ_waveforms.png`` was made by ``tools/plot_typ.py`` from the run of
``make typ``. It was read for the start, the counted windows and the path
change. The outputs wait at vcm while clamp is high, and the kick 6 us after
pd starts the ring at 144 mV. The amplitude reaches 154 mV by 10 us and
holds at 155 mV through the MOS count. At the path change (34.0 us) the
outputs show no step, and the amplitude settles to 149 mV on the MIM path.
The middle node of the reference swings from -59 to +65 mV around vss.
