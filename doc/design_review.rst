.. ==============================================================================
.. design_review.rst : findings of the plan reviews and what covers them
.. ==============================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed twice before the circuits were drawn, and the design as
built was reviewed once more before the core was laid out (findings 12 to 18).
The design as signed off was reviewed again before the banks (findings 19 to
25), and so was the plan for the banks and the drawn blocks (findings 26 to
29).
The table keeps each finding with its failing case, its severity, the fix, and
the testbench, row or run that now covers it. Where the part that would cover
a finding is not built yet, the row says so, and the part stands in
``signoff/pending``.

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
       paths. The project row ``ota_gbw`` holds the model testbench's fitted
       gain-bandwidth to 40 MHz at ss_cold, where it reads 40.08 MHz. The
       stability testbench's direct reading there is 39.4 MHz for the first
       integrator, 1.4% under the budget (Recorded runs, section 6).
   * - 5
     - With pd low from the start of a slow ramp, bias settling reads about
       zero and the kick never acts.
     - medium
     - The supply ramps with pd, clamp and kick high, and they are released
       through the module's kit buffers at the end of the ramp, with the
       sequencer's timing.
     - start-up testbench at both ramps and every corner; one recorded run
       with pd low during the ramp (Recorded runs, section 4).
   * - 6
     - A dead oscillator gave a plausible code, and a long MIM period wrapped
       the 10-bit counter.
     - high
     - Counters saturate and set OVERFLOW, the watchdog sets ERROR, and
       ``kurtau.code`` rejects an invalid lambda or target and warns when it
       saturates.
     - logic bench, rows ``logic_bench`` and ``logic_reset``: Icarus
       testbench ``tests/logic/kurtau_seq_tb.sv`` (dead oscillator, 5.5 us
       period, 4.5 us MIM period, and the record of each);
       ``tests/test_firmware.py``; records ``dead_oscillator``,
       ``period_5u5`` and ``mim_4u5`` of ``make records``, which
       ``kurtau.tester.parse`` rejects (``tests/test_records.py``).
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
     - recorded CPU times (Recorded runs, section 5): 71 s for the module
       at ss_cold on the extracted core and 43 s for the 100 us start-up
       run.
   * - 9
     - The logic's own current is outside ``idd_meas_ua``.
     - low
     - The flow's power report at 32 MHz gives the logic's current (130 uA,
       an estimate at the default switching activity), which is added to the
       measuring current.
     - flow bench, row ``logic_current``, and the project goal
       ``measuring_current_with_logic_ua`` (at most 750 uA, 708 uA with the
       module at tt).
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
       ``parse()`` is tested on records shifted out of the RTL.
     - logic bench, row ``logic_bench``: the testbench checks every field
       and the parity of the record after each measurement;
       ``tests/test_tester.py``; records of ``make records`` at the typical,
       ss_cold and ff_hot periods and a truncated read, parsed and rebuilt
       from the RTL in ``tests/test_records.py``.
   * - 12
     - At ss, 1.62 V, 0 C with low-R, low-C passives the ring decayed from its
       kick (44 and 17 mV at the count starts), and the integrator loops had
       46.5 and 49.5 degrees.
     - high
     - The gates to the virtual grounds are five times wider, the inverter's
       designed lag is doubled, the limiter runs in weak inversion from a
       1/R reference current, and the hold resistor is twice as long (design
       notes 10 to 13). The counts now start at 130 to 169 mV over eleven
       crossings, with at least 59.5 degrees in every integrator loop.
     - crossing records ``doc/records/crossings_3c4f8de.txt`` (before) and
       ``doc/records/crossings.txt`` (after), of the module, stability,
       start-up and power-down testbenches at each crossing; that crossing
       is the fourth corner ``ss_cold_low_rc`` of ``signoff/kurtau.toml``,
       where every row without a corner list runs in CI.
   * - 13
     - The ring and tap resistors were res_high_po at 1 um, a width that
       Magic's generators cannot draw.
     - high
     - Every res_high_po of the core is a unit of 1.41 um x 43.45 um
       (10.27 kOhm), nine to a ring resistor and sixteen in the limiter tap,
       and the hold resistors are 0.35 um wide. Corners and crossings were
       rerun.
     - LVS of the drawn core (``signoff/kurtau_core.toml``, check lvs).
   * - 14
     - The module testbench probed ``xdut.xcore.xmos1.mid``, a net that the
       flat extracted core no longer has, so every module run would stop.
     - high
     - The middle nodes are ports ``mid1`` and ``mid2`` of kurtau_core,
       labelled in the layout and probed one level up (``v(xdut.mid1)``).
     - module and extracted testbenches on the drawn core at every corner in
       CI, which print ``mid_mv``.
   * - 15
     - kurtau_cmos and kurtau_cmim kept estimated wire capacitors, which fail
       LVS once the schematic is flattened.
     - high
     - kurtau_core, kurtau_cmos and kurtau_cmim carry no estimated load; the
       drawn core's parasitics come from extraction. ``make nominal`` was
       rerun on the extracted typical run.
     - LVS of the drawn core (``signoff/kurtau_core.toml``).
   * - 16
     - A model that finds the frequency from the phase condition of the
       ring's loop gain finds no root near 500 kHz.
     - high
     - ``kurtau/model.py`` solves L(jw, G) = 1 for the frequency and the
       limiter conductance together by Newton's method, each stage built
       from the drawn core's admittances and its OTA's fitted gain. G moves
       the frequency only at second order.
     - ``tests/test_model.py`` (ideal OTAs give 1/(2 pi R C) within 0.1%,
       the inverter's lag is balanced by a positive G, a two-pole OTA gives
       its first-order shift); row ``model_count_ratio`` at every corner.
   * - 17
     - Quantization and path-asymmetric parasitics of the drawn core can use
       up the model's 1.0%.
     - medium
     - Each path's admittance between each output and its virtual ground,
       and every ring resistor and node load, is measured on the drawn core
       (model testbench, ``model_core.sp``). Extracted, the MOS path is
       3.426 pF and the MIM path 3.473 pF (ratio 0.986). The replica's plate
       node couples 67 fF to its own output and the reference's middle node
       58 fF, each in parallel with its own element. The model counts with
       the clock phase of the transistor run it is compared with, so
       ``ratio_err_pct`` compares integer count ratios.
     - row ``path_capacitance_ratio`` of ``signoff/kurtau_core.toml``; row
       ``model_count_ratio`` at every corner, -0.18% to 0.18%, the model
       testbench at ff_hot included (0.15%).
   * - 18
     - With every module row on the drawn core, the tracking budget was not
       redone, and CI grows towards 190 core-minutes.
     - medium
     - The faults are aimed at short checks (the power-down testbench at
       ff_hot, LVS of the core). The tracking rows run on the extracted core,
       at four corners with nominal devices and at the three locked corners
       with mismatch, where the worst error is 0.92%. The whole sign-off of
       the module took 97 core-minutes.
     - rows ``tracking_corners`` and ``tracking_mismatch`` on the extracted
       core; the time of one extracted module run and of the whole
       sign-off run (Recorded runs, section 5).
   * - 19
     - The extracted core coupled each output to its replica's plate by
       67 fF, 51 fF of it metal 4 over capm that Magic counts as coupling to
       the bottom plate and silicon does not have. The nominal MIM count took
       it in, so a part would read 1.5% low and choose code 65 at tt.
     - high
     - Each replica unit is contacted through one via3 pad and the plate lines
       run between the units (design note 19). The excess left, computed from
       the drawn geometry with the technology file's coefficients, is
       0.120 fF a unit, 7.7 fF and 0.23% a replica, and the tracking budget
       carries it. The nominal counts are not scaled for it (finding 26).
       MIM_NOM is 517.0 with it, and about 515.8 for silicon without it.
     - ``doc/records/excess.txt`` (``tools/mim_excess.py`` on the core and
       the bank), ``doc/records/couplings.txt`` (o1 and o2 to their own
       plate 12.7 and 13.0 fF extracted, 5.0 and 5.3 fF without the excess),
       row ``lambda_extracted``. The core's inverter, kick and clock MIMs
       and the OTA's Miller capacitor have their top contacts cut back to one
       pad as well (0.142 fF each, 0.57 fF in the core against 75 fF).
   * - 20
     - The bank at code M was M/64 of the replica, with no off bits, switches
       or mismatch draw of its own, and no netlist, layout or testbench.
     - high
     - kurtau_bank is built, drawn and extracted. The module testbench holds a
       separate extracted bank, measures it at code 0 and with each bit alone
       in its transient, and the tracking rows judge it at the run's own code
       against the typical bank at code 64 with its off bits.
     - ``signoff/kurtau_bank.toml`` (DRC, LVS, rows ``bank_dnl`` and
       ``bank_inl``), rows ``tracking_corners``, ``tracking_mismatch`` and
       ``absolute_error`` on the extracted bank, ``tests/test_post.py``.
   * - 21
     - No row held the oscillation amplitude, so a limiter tap moved by one
       unit would raise it by about 60 mV with every row met.
     - medium
     - Project rows on the amplitude at both count starts and at the end of
       the start-up run, 120 to 180 mV.
     - rows ``amplitude_mos`` and ``amplitude_mim`` at every corner, and
       ``amplitude_final`` at both ramps and every corner.
   * - 22
     - The integrator OTA met its 40 MHz by the model's fit (40.08 MHz) and
       missed it by the stability testbench's direct reading (39.4 MHz), with
       57.9 degrees against 55, before drawing adds its parasitics.
     - medium
     - The input pair at l = 1, the mirror load at l = 0.8, the driver at
       l = 0.5 and a 21.3 um Miller capacitor whose top contact is one pad,
       with no change of current (design notes 27 and 32). The extracted OTA
       reads 46.4 MHz directly at ss_cold and keeps 62.3 degrees at worst.
     - Rows ``ota_gbw`` (model's fit) and ``ota_gbw_direct`` (stability
       testbench), at least 44 MHz at ss_cold, and ``pm_integrator1_drawn``
       to ``pm_buffer_drawn``, at least 60 degrees at every corner, all on
       the extracted OTA; ``signoff/kurtau_ota.toml`` row ``ota_block_gbw``;
       stability testbench at the eleven crossings
       (``doc/records/crossings_blocks.txt``).
   * - 23
     - The logic's current was the flow's power report at a default activity
       of 0.1, low for a counter whose lowest bit toggles every clock.
     - medium
     - The flow bench runs the logic testbench on the routed netlist with
       the kit's cell models and dumps the first measurement's counting
       window, and the power report reads that VCD for every pin (design
       note 28). The logic takes 133.1 uA against 130 at the default
       activity, because the clock tree and the registers carry 97% of it.
     - Row ``logic_current`` and the goal on the measuring current with the
       logic (at most 750 uA), from the VCD; ``tests/test_flow.py`` rejects
       a report with any pin left to a default activity.
   * - 24
     - The datasheet gave the measuring current at tt alone, 578 uA, while it
       runs from 434 uA at ss_cold to 835 uA at ff_hot.
     - low
     - The datasheet gives the least and greatest analog measuring current
       over the corners, with the logic's share added.
     - ``doc/datasheet.rst`` section 5, from ``signoff run
       signoff/kurtau.toml``; ``tests/test_datasheet.py``.
   * - 25
     - A design change that moved the typical counts by up to 0.7% still gave
       code 64 at tt and met every row, so stale constants went unnoticed.
     - low
     - The module testbench prints the larger distance of the two typical
       counts from their constants.
     - row ``nominal_counts`` at tt, at most 1 count.
   * - 26
     - Scaling MIM_NOM by 0.985 for silicon would move every lambda in CI by
       1.5%, past 1.5% on lambda_extracted and 2% on tracking.
     - high
     - The strip over capm went instead (finding 19). The residual excess is
       computed and carried in the budget, and the constants stay as the
       extracted typical run gives them.
     - ``doc/records/excess.txt``; rows ``lambda_extracted`` and the tracking
       rows at every corner with the constants of ``make nominal``.
   * - 27
     - A row on the bank at code 64 against the schematic replica would read
       1.017 to 1.022 with the off bits and the excess, against 1.0 +-0.01.
     - high
     - The bank's rows are its DNL and INL. The module testbench prints the
       bank at code 64 less its estimated off bits over the replica
       (``bank64_rep_ratio``), which no row holds.
     - ``signoff/kurtau_bank.toml`` rows ``bank_dnl`` and ``bank_inl``;
       ``bank64_rep_ratio`` in every module run (datasheet section 11).
   * - 28
     - The resistor bank's budget missed rounding at low R, the switch share
       at slow transistors and 70 C, and the line width of a narrower unit,
       so it reached 5.4% at one crossing against 5%.
     - high
     - The bank is built from the ring's own unit, in legs of four, and each
       pair of legs has its own one-finger switch segment of 320 um, which
       holds the switch at 0.24% of a leg at ss, 1.62 V, 70 C with low R and
       at most 0.29% over the crossings. The row is 6% on the resistor bank
       and 5% on the time constant. The model testbench prints gamma's error
       with its terms at every corner.
     - Rows ``rbank_corners``, ``rbank_mismatch``, ``rc_corners`` and
       ``rc_mismatch`` on the extracted banks; ``rbank_switch_share`` in
       ``signoff/kurtau_rbank.toml``, with ss, 1.62 V, 70 C, low R as a
       corner; module runs at the eleven crossings, rbank_err_pct -2.08% to
       +2.97% (``doc/records/crossings_rbank.txt``).
   * - 29
     - Superposing code 0 and single bits assumes that no two bits' plate
       nets couple, and long parallel plate buses of bits 5 and 6 would read
       codes 96 to 127 about 20 fF high.
     - medium
     - Every gap of the bank's array carries one bit's plate bus, and the
       buses of different bits are kept apart by lines on vss. The largest
       bit-to-bit coupling extracted is 0.13 fF. The bank testbench measures
       every code directly as well.
     - bank testbench ``superposition_ff`` (1.7 fF at most over the corners
       on the extracted bank, 0.03 LSB); rows ``bank_dnl`` and ``bank_inl``.
