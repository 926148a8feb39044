.. ==============================================================================
.. records.rst : recorded runs of the module, start-up and CPU time
.. ==============================================================================

Recorded runs
=============

Every figure here comes from the schematic, with estimated wire loads and no
extracted layout. The raw output of each run is kept beside this file in
``doc/records/``, and its first line is the command that made it.

1. Module over the corners
--------------------------

``make corners`` ran the module testbench once at each corner, with nominal
devices (``doc/records/corners.txt``). The table gives its figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - count_mos, count_mim
     - 513, 512
     - 561, 658
     - 457, 389
   * - lambda, code (N = 64)
     - 1.0010, 64
     - 0.8518, 55
     - 1.1737, 75
   * - track_err_pct
     - 0.000
     - 0.885
     - -0.509
   * - abs_err_pct
     - 0.000
     - -0.613
     - 0.485
   * - lambda_err_pct
     - 0.098
     - -0.010
     - -0.358
   * - t_valid_us
     - 53.2
     - 61.5
     - 47.3
   * - idd_meas_ua
     - 584
     - 439
     - 842
   * - amplitude at the MOS and MIM count starts, mV
     - 174, 165
     - 146, 136
     - 166, 164
   * - middle node over the first counted cycle, mV
     - 1.1
     - 0.4
     - 0.9

``signoff sim --corner`` holds every row at every corner that it is given, so
the record marks two rows as missed at the extremes that the specification
holds at the typical corner alone: count_ratio_typ (1.175 at ff_hot) and
supply_current_measuring (842 uA at ff_hot). Both are met at tt, which is
where the specification sets them.

2. Module with mismatch
-----------------------

``make mc`` ran 10 fixed-seed mismatch samples at each corner
(``doc/records/mc.txt``). The codes were 64 at tt, 54 or 55 at ss_cold and
75 at ff_hot, and the tracking error stayed between -0.935% and 0.905%. The
counts spread by about 1 count (one sigma), and lambda_err_pct ranged from
-0.37% to 0.19%. The absolute error (a stretch row) reached -2.41% in the
ss_cold sample whose code fell to 54. The amplitude stayed between 125 and
175 mV, inside the plan's 120 to 180 mV, with its lowest values at the start
of the MIM count at ss_cold. The measuring current at tt ranged from 578 to
646 uA.

3. Start-up with pd low during the ramp
---------------------------------------

The start-up testbench was run once with pd held low through the supply ramp
(``doc/records/startup_pd_low.txt``, parameter pdhold = 0), so bias and vcm
must start without the release of pd. Times count from the end of the ramp.
With the 100 us ramp, the bias had settled within 5% before the ramp ended at
every corner. With the 1 us ramp it settled 0.71 to 0.86 us after it. The
oscillator started from the kick with the sequencer's timing and was within
3.8% of its final amplitude 12 us after the ramp.

4. CPU time
-----------

The table gives the time of one ngspice run of one core, measured by the
shell around ``signoff sim`` (``doc/records/cpu_time.txt``). The two runs
went at once, beside a third, on an 8-core machine.

.. list-table::
   :header-rows: 1

   * - Run
     - User time
   * - module testbench at ss_cold, 72 us with the sequencer in d_cosim
     - 110 s
   * - start-up testbench at ss_cold, 100 us ramp and 30 us after it
     - 75 s

The whole ``signoff run -j 8 signoff/kurtau.toml`` took 13 minutes 36 s on 8 cores,
with 100 minutes of CPU time.

5. Stability
------------

The stability testbench was run at each corner
(``doc/records/stability.txt``). Each loop is measured with the ring opened at
one resistor and every load kept, on both paths for the integrators. The
table gives the worst of each figure over the paths.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - phase margin, first and second integrator, deg
     - 65.0, 66.1
     - 61.3, 65.0
     - 63.9, 63.9
   * - phase margin, inverter and park buffer, deg
     - 94.9, 72.0
     - 95.4, 86.7
     - 94.0, 64.1
   * - unity-gain frequency of the integrator loops, MHz
     - 22.7 to 39.2
     - 18.3 to 33.1
     - 28.5 to 45.3
   * - integrator OTA open-loop GBW on the core's load (ota_gbw_mhz), MHz
     - 55.4
     - 41.7
     - 72.5

The integrator loops cross over lower on the MOS path, where the reference's
middle node adds its junction capacitance to the output's load and lowers
the feedback factor.

6. Waveforms of the typical run
-------------------------------

``doc/typ_waveforms.png`` was made by ``tools/plot_typ.py`` from the run of
``make typ``. It was read for the start, the counted windows and the path
change. The outputs wait at vcm while clamp is high, and the kick 6 us after
pd starts the ring at 146 mV. The amplitude reaches 169 mV by 13 us and
holds at 174 mV through the MOS count. At the path change (33.6 us) the
outputs show no step. The amplitude eases to 167 mV over the 2 discarded
cycles and to 161 mV by the end of the MIM count. The middle node of the
reference swings about +-60 mV around vss, with a mean within 4 mV of it
over each cycle.
