.. ==============================================================================
.. design_review.rst : findings of the plan reviews and what covers them
.. ==============================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed twice before the circuits were drawn. The table keeps
each finding with its failing case, its severity, the fix, and the testbench,
row or run that now covers it. Where the part that would cover a finding is
not built yet, the row says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Both integrators switched at one comparator edge with the unselected
       elements discharged, so the MIM count started on a regrowing amplitude
       and time to valid reached 75 to 81 us at ss_cold.
     - high
     - Only the virtual-ground plate is switched. The unselected element sits
       between its integrator output and park, so it holds the state.
     - module testbench: ``amp_mim_mv`` against ``amp_mos_mv`` at every
       corner, and row ``counts_valid_time`` at ss_cold.
   * - 2
     - A plain diode-connected nfet_01v8 at vcm clamps near 0.6 V, not
       150 mV, so the outputs clip at ss_cold.
     - high
     - The limiter devices are biased from a replica diode fed by ibias_lim,
       150 mV below the replica's own drop, so the knee follows Vth.
     - module testbench: ``amp_mos_mv`` and ``amp_mim_mv`` at every corner;
       start-up testbench ``amp_final_mv``.
   * - 3
     - A stability testbench with the ring closed measures the oscillator's
       own loop, whose margin is zero by design.
     - medium
     - The ring is opened at one resistor per loop, the far end tied to vcm,
       every load kept.
     - stability testbench: ``pm_*_deg`` rows and each loop's ``f_*_mhz``.
   * - 4
     - With alpha about 3%, the path difference at the corners pushed the
       tracking sum over 2%.
     - high
     - Integrator OTAs with at least 40 MHz of GBW on their real load at
       ss_cold, and a per-corner budget with a rounding term.
     - rows ``tracking_corners`` and ``tracking_mismatch`` at every corner;
       stability testbench ``f_int1_mhz`` and ``f_int2_mhz`` (unity-gain
       frequency of each integrator's own loop) and ``gbw_int1_mhz``,
       ``gbw_int2_mhz`` (loop gain times frequency at 500 kHz, feedback
       factor included), and ``ota_gbw_mhz``, each integrator OTA's
       open-loop gain times frequency at 1 MHz on the core's own load, both
       paths.
   * - 5
     - With pd low from the start of a slow ramp, bias settling reads about
       zero and the kick never acts.
     - medium
     - The supply ramps with pd, clamp and kick high, and they are released
       through the module's kit buffers at the end of the ramp, with the
       sequencer's timing.
     - start-up testbench at both ramps and every corner; one recorded run
       with pd low during the ramp (Recorded runs, section 3).
   * - 6
     - A dead oscillator gave a plausible code, and a long MIM period wrapped
       the 10-bit counter.
     - high
     - Counters saturate and set OVERFLOW, the watchdog sets ERROR, and
       ``kurtau.code`` rejects an invalid lambda or target and warns when it
       saturates.
     - Icarus testbench ``tests/logic/kurtau_seq_tb.sv`` (dead oscillator,
       5.5 us period), ``tests/test_firmware.py``. The record's parser is not
       built yet (pending ``test-mode-record``).
   * - 7
     - The reference's middle node, left to settle through 1 MOhm, is still
       0.17 V off at 16 us.
     - medium
     - A switch clamps the middle node to vss during warm-up.
     - module testbench ``mid_mv`` at the start of the MOS count.
   * - 8
     - CI run time was underestimated once the core is extracted.
     - medium
     - The module transient stops at 72 us.
     - recorded CPU times (Recorded runs, section 4): 110 s for the module
       at ss_cold and 75 s for the 100 us start-up run.
   * - 9
     - The logic's own current is outside ``idd_meas_ua``.
     - low
     - The flow's power report at 32 MHz is to be added to the measuring
       current.
     - not built yet (pending ``flow``).
   * - 10
     - With the clamp held until 14 us the integrators have no feedback
       capacitor before then, and the kick was spent at 0 before vcm and bias
       were up, so the ring started from an undefined state near the count.
     - high
     - The sequencer releases the clamp 5 us and the kick 6 us after pd, once
       bias and vcm have settled, and the start-up testbench drives pd, clamp
       and kick with that timing.
     - Icarus testbench (clamp and kick times), start-up testbench,
       ``amp_err_pct`` rows.
   * - 11
     - The test record was called 24 bits while its fields make 25, and the
       parity coverage was ambiguous, so a tester and the RTL could disagree
       on every good record.
     - medium
     - The record is 25 bits: a start bit, VALID, ERROR, OVERFLOW, the two
       counts MSB first, and even parity over all 24 bits before it.
       ``parse()`` is to be tested on a record shifted out of the RTL.
     - not built yet (pending ``test-mode-record``).
