// ==============================================================================
// kurtau_seq_tb.sv : self-checking testbench of the sequencer
// ==============================================================================

`timescale 1ns / 1ps

module kurtau_seq_tb;

    localparam real CLOCK_NS = 31.25;
    localparam int  WARM     = 512;
    localparam int  CLAMP    = 160;
    localparam int  KICK     = 192;
    localparam int  WATCHDOG = 2880;

    `include "kurtau_seq_harness.svh"

    // ------------------------------------------------------------------------
    // Checks and counters
    // ------------------------------------------------------------------------

    int passed = 0;
    int failed = 0;
    int unknown_cycles = 0;
    int unknown_outputs = 0;
    int sdo_without_test = 0;
    bit reset_seen = 1'b0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
            $display("PASS  %s", what);
        end else begin
            failed++;
            $display("FAIL  %s", what);
        end
    endtask

    function automatic bit near(input real value, input real target, input real tolerance);
        return (value >= target - tolerance) && (value <= target + tolerance);
    endfunction

    wire [28:0] outputs = {pd, sel_mos, sel_mim, kick, clamp, valid, error,
                           overflow, sdo, count_mos, count_mim};

    // Sampled on the falling edge, away from the registers' updates. Each
    // output bit that is ever X or Z counts once.
    logic [28:0] ever_unknown = '0;

    always @(negedge clk)
        if (reset_seen && $isunknown(outputs)) begin
            unknown_cycles++;
            for (int i = 0; i < 29; i++)
                if ($isunknown(outputs[i])) ever_unknown[i] = 1'b1;
        end

    // TEST changes on the falling edge, so SDO is watched on the rising one.
    always @(posedge clk)
        if (reset_seen && !test && sdo !== 1'b0) sdo_without_test++;

    // ------------------------------------------------------------------------
    // Comparator model
    // ------------------------------------------------------------------------

    // The period follows the selected path, as the real oscillator does.
    real period_mos = 2000.0;
    real period_mim = 2000.0;
    real phase      = 300.0;
    bit  running    = 1'b0;
    real rises[$];

    initial begin
        forever begin
            wait (running);
            #(phase);
            while (running) begin
                cmp = 1'b1;
                rises.push_back($realtime);
                #((sel_mim ? period_mim : period_mos) / 2.0);
                cmp = 1'b0;
                #((sel_mim ? period_mim : period_mos) / 2.0);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Output event times
    // ------------------------------------------------------------------------

    real t_start, t_pd_fall, t_clamp_fall, t_kick_fall, t_switch, t_valid, t_error;

    always @(negedge pd)      t_pd_fall    = $realtime;
    always @(negedge clamp)   t_clamp_fall = $realtime;
    always @(negedge kick)    t_kick_fall  = $realtime;
    always @(posedge sel_mim) t_switch     = $realtime;
    always @(posedge valid)   t_valid      = $realtime;
    always @(posedge error)   t_error      = $realtime;

    task automatic clear_times;
        t_pd_fall    = -1.0;
        t_clamp_fall = -1.0;
        t_kick_fall  = -1.0;
        t_switch     = -1.0;
        t_valid      = -1.0;
        t_error      = -1.0;
    endtask

    task automatic pulse_start;
        start = 1'b1;
        #(200.0);
        start = 1'b0;
    endtask

    // Start a measurement and wait for its end.
    task automatic run;
        clear_times();
        t_start = $realtime;
        fork
            pulse_start();
        join_none
        wait (!pd);
        wait (valid || error);
    endtask

    // Restart the comparator at a known phase.
    task automatic oscillate(input real mos_ns, input real mim_ns, input real phase_ns);
        running = 1'b0;
        #(period_mos + period_mim);
        period_mos = mos_ns;
        period_mim = mim_ns;
        phase      = phase_ns;
        rises.delete();
        running    = 1'b1;
    endtask

    // The arming edge is the first comparator rise that reaches the counter
    // after the warm-up, through two synchroniser flops and the edge detector.
    function automatic int arming_index(input real k0);
        for (int i = 0; i < rises.size(); i++)
            if (rises[i] > k0 + (WARM - 2) * CLOCK_NS) return i;
        return -1;
    endfunction

    task automatic check_idle_outputs(input string when);
        check(pd && kick && clamp && sel_mos && !sel_mim && !sdo,
              {"idle outputs (pd kick clamp sel_mos high, sel_mim sdo low) ", when});
    endtask

    // ------------------------------------------------------------------------
    // Test-mode record
    // ------------------------------------------------------------------------

    // The tester changes TEST and SHIFT on the falling edge and samples SDO
    // there, half a clock after each shift. SHIFT pauses for four clocks after
    // bit 12, and a full read shifts once more past the end.
    logic [24:0] record_bits;
    logic [24:0] record_last;
    logic        record_paused;
    logic        record_tail;
    logic        record_dropped;

    task automatic read_record(input int length = 25);
        @(negedge clk);
        test  = 1'b1;
        shift = 1'b1;
        for (int i = 24; i > 24 - length; i--) begin
            @(negedge clk);
            record_bits[i] = sdo;
            if (i == 13) begin
                shift = 1'b0;
                repeat (4) @(negedge clk);
                record_paused = (sdo === record_bits[i]);
                shift = 1'b1;
            end
        end
        if (length == 25) begin
            @(negedge clk);
            record_tail = sdo;
        end
        shift = 1'b0;
        test  = 1'b0;
        #(1.0);
        record_dropped = (sdo === 1'b0);
    endtask

    // Fields against the parallel outputs, then a second read after TEST was
    // dropped for one clock.
    task automatic check_record(input string name);
        logic [24:0] first;

        read_record();
        first = record_bits;
        check(first[24] === 1'b1, $sformatf("%s: record start bit 1", name));
        check(first[23:21] === {valid, error, overflow},
              $sformatf("%s: record VALID ERROR OVERFLOW %b against %b%b%b",
                        name, first[23:21], valid, error, overflow));
        check(first[20:11] === count_mos,
              $sformatf("%s: record count_mos %0d against %0d", name, first[20:11], count_mos));
        check(first[10:1] === count_mim,
              $sformatf("%s: record count_mim %0d against %0d", name, first[10:1], count_mim));
        check(!$isunknown(first) && ^first === 1'b0,
              $sformatf("%s: record %b has even parity", name, first));
        check(record_paused, $sformatf("%s: SDO holds while SHIFT is low", name));
        check(record_tail === 1'b0, $sformatf("%s: SDO 0 after the 25th bit", name));
        check(record_dropped, $sformatf("%s: SDO low as soon as TEST falls", name));

        read_record();
        check(record_bits === first, $sformatf("%s: record read again after TEST low", name));
        record_last = first;
    endtask

    // ------------------------------------------------------------------------
    // One full measurement
    // ------------------------------------------------------------------------

    task automatic measure(input real mos_ns, input real mim_ns, input string name);
        int  arm;
        real mos_expected, mim_expected, latency;

        run();
        #(2000.0);

        arm = arming_index(t_pd_fall);
        mos_expected = 8.0 * mos_ns / CLOCK_NS;
        mim_expected = 8.0 * mim_ns / CLOCK_NS;

        check(valid && !error, $sformatf("%s: VALID without ERROR", name));
        check(near(count_mos, mos_expected, 1.0),
              $sformatf("%s: count_mos %0d against %.1f +-1", name, count_mos, mos_expected));
        check(near(count_mim, mim_expected, 1.0),
              $sformatf("%s: count_mim %0d against %.1f +-1", name, count_mim, mim_expected));
        check(!overflow, $sformatf("%s: no OVERFLOW", name));

        check(near(t_pd_fall - t_start, 2.5 * CLOCK_NS, 0.5 * CLOCK_NS),
              $sformatf("%s: pd falls %.1f ns after START", name, t_pd_fall - t_start));
        check(near(t_clamp_fall - t_pd_fall, CLAMP * CLOCK_NS, 0.01),
              $sformatf("%s: clamp falls %.3f us after pd", name, (t_clamp_fall - t_pd_fall) / 1000.0));
        check(near(t_kick_fall - t_pd_fall, KICK * CLOCK_NS, 0.01),
              $sformatf("%s: kick falls %.3f us after pd", name, (t_kick_fall - t_pd_fall) / 1000.0));

        if (arm < 0 || rises.size() < arm + 19) begin
            check(1'b0, $sformatf("%s: comparator edges logged (%0d)", name, rises.size()));
        end else begin
            latency = t_switch - rises[arm + 8];
            check(latency > 2.0 * CLOCK_NS && latency <= 3.0 * CLOCK_NS,
                  $sformatf("%s: sel_mos/sel_mim switch %.1f ns after the 8th MOS edge", name, latency));
            latency = t_valid - rises[arm + 18];
            check(latency > 2.0 * CLOCK_NS && latency <= 3.0 * CLOCK_NS,
                  $sformatf("%s: VALID %.1f ns after the 10th edge from the switch (2 discarded)", name, latency));
        end
        check(t_valid - t_start < 70000.0,
              $sformatf("%s: t_valid %.3f us after START, under 70 us", name, (t_valid - t_start) / 1000.0));
        check_idle_outputs($sformatf("after VALID in %s", name));
        check_record(name);
    endtask

    // ------------------------------------------------------------------------
    // Sequence of tests
    // ------------------------------------------------------------------------

    initial begin
        real hold_mos, hold_mim;
        bit  held;

        // Reset
        #(100.0);
        check(!$isunknown(outputs), "no output X or Z during reset");
        check_idle_outputs("during reset");
        check(!valid && !error && !overflow && count_mos == 0 && count_mim == 0,
              "status and counts cleared during reset");
        #(17.0);
        rst_n = 1'b1;
        reset_seen = 1'b1;
        #(500.0);
        check(!$isunknown(outputs), "no output X or Z after reset");
        check_idle_outputs("after reset");

        // Typical periods
        oscillate(2020.0, 2050.0, 300.0);
        #(1000.0);
        measure(2020.0, 2050.0, "typical 2.02/2.05 us");

        // Status and record held until the next START
        hold_mos = count_mos;
        hold_mim = count_mim;
        #(20000.0);
        check(valid && count_mos == hold_mos && count_mim == hold_mim && pd,
              "VALID and counts held 20 us after the measurement");
        read_record();
        check(record_bits === record_last, "record held 20 us after the measurement");
        read_record(2);
        check(record_bits[24:23] === 2'b11 && record_dropped,
              "read stopped after VALID: SDO low as soon as TEST falls");
        read_record();
        check(record_bits === record_last, "full record read after a stopped read");

        // Second START with a slower MIM path, and START ignored meanwhile
        oscillate(2000.0, 2200.0, 410.0);
        #(5000.0);
        fork
            begin
                #(500.0);
                check(!valid && count_mos == 0 && count_mim == 0,
                      "second START clears VALID and the counts");
                read_record();
                check(record_bits === 25'b1_000_0000000000_0000000000_1,
                      $sformatf("record during the warm-up %b: start bit, status and counts cleared, parity 1",
                                record_bits));
                #(29000.0);
                pulse_start();
                check(!pd, "START during the MOS count is ignored");
                #(18000.0);
                pulse_start();
                check(!pd && sel_mim, "START during the MIM count is ignored");
            end
        join_none
        measure(2000.0, 2200.0, "2.0/2.2 us");

        // Corner periods of the extracted core
        oscillate(2230.0, 2640.0, 500.0);
        #(3000.0);
        measure(2230.0, 2640.0, "ss_cold 2.23/2.64 us");

        oscillate(1790.0, 1550.0, 700.0);
        #(3000.0);
        measure(1790.0, 1550.0, "ff_hot 1.79/1.55 us");

        oscillate(1650.0, 1470.0, 200.0);
        #(3000.0);
        measure(1650.0, 1470.0, "ss_cold_low_rc 1.65/1.47 us");

        // Saturated MIM count, still valid
        oscillate(2000.0, 4500.0, 900.0);
        #(3000.0);
        run();
        #(1000.0);
        check(valid && !error && overflow && count_mim == 1023 && near(count_mos, 512.0, 1.0),
              $sformatf("4.5 us MIM: VALID, OVERFLOW, count_mim %0d saturated, count_mos %0d",
                        count_mim, count_mos));
        check_record("4.5 us MIM");

        // Saturated MOS count, then the watchdog
        oscillate(5500.0, 5500.0, 1100.0);
        #(3000.0);
        fork
            begin
                #(5000.0);
                check(!overflow && !valid && !error, "START clears OVERFLOW and VALID");
            end
        join_none
        run();
        #(1000.0);
        check(overflow && count_mos == 1023,
              $sformatf("5.5 us: OVERFLOW set, count_mos %0d saturated at 1023", count_mos));
        check(error && !valid,
              "5.5 us: the watchdog ends the run with ERROR, VALID low");
        check(near(t_error - t_pd_fall, WATCHDOG * CLOCK_NS, 0.01),
              $sformatf("5.5 us: ERROR %.3f us after pd", (t_error - t_pd_fall) / 1000.0));
        check_idle_outputs("after ERROR");
        check_record("5.5 us");

        // Dead oscillator, low and high
        for (int level = 0; level < 2; level++) begin
            running = 1'b0;
            #(12000.0);
            cmp = level[0];
            clear_times();
            t_start = $realtime;
            fork
                pulse_start();
            join_none
            #(80000.0);
            check(!error && !valid && !pd,
                  $sformatf("dead oscillator at %0d: still measuring at 80 us", level));
            #(11000.0);
            check(error && !valid && count_mos == 0 && count_mim == 0,
                  $sformatf("dead oscillator at %0d: ERROR, VALID low, counts 0", level));
            check(near(t_error - t_start, 90000.0, 3.0 * CLOCK_NS),
                  $sformatf("dead oscillator at %0d: ERROR %.3f us after START",
                            level, (t_error - t_start) / 1000.0));
            check_idle_outputs($sformatf("after the watchdog, cmp at %0d", level));
            check_record($sformatf("dead oscillator at %0d", level));
        end
        cmp = 1'b0;

        // A START held high across the end starts nothing
        oscillate(2000.0, 2000.0, 300.0);
        #(3000.0);
        clear_times();
        t_start = $realtime;
        start = 1'b1;
        wait (!pd);
        wait (valid || error);
        #(3000.0);
        held = valid && pd;
        #(20000.0);
        start = 1'b0;
        check(held && valid && pd, "START held high across VALID starts no second run");

        // Reset in the middle of a measurement
        #(3000.0);
        pulse_start();
        #(30000.0);
        rst_n = 1'b0;
        #(1.0);
        check(!$isunknown(outputs), "no output X or Z on reset during a measurement");
        check_idle_outputs("on reset during a measurement");
        check(!valid && !error && !overflow && count_mos == 0 && count_mim == 0,
              "status and counts cleared on reset during a measurement");
        #(100.0);
        rst_n = 1'b1;
        #(3000.0);
        measure(2000.0, 2000.0, "after reset");

        running = 1'b0;
        unknown_outputs = $countones(ever_unknown);
        check(unknown_outputs == 0,
              $sformatf("no output X or Z in any cycle after the first reset (%0d cycles)", unknown_cycles));
        check(sdo_without_test == 0,
              $sformatf("SDO low at every clock with TEST low (%0d clocks high)", sdo_without_test));

        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed == 0) $finish;
        else $finish_and_return(1);
    end

    // ------------------------------------------------------------------------
    // Switching activity
    // ------------------------------------------------------------------------
    // With +vcd=FILE the first measurement's counting window, from the arming
    // edge to VALID, is dumped at the sequencer's ports and nets, and the run
    // ends there. The flow's power report reads it.

    string activity;
    real   window_start;

    initial if ($value$plusargs("vcd=%s", activity)) begin
        wait (reset_seen);
        @(negedge pd);
        #((WARM - 2) * CLOCK_NS);
        @(posedge cmp);
        repeat (3) @(posedge clk);
        window_start = $realtime;
        $dumpfile(activity);
        $dumpvars(2, dut);
        @(posedge valid);
        $dumpflush;
        $display("activity window %.3f us from %.3f us", ($realtime - window_start) / 1000.0, window_start / 1000.0);
        $finish;
    end

    // Stop a hung run.
    initial begin
        #(2_000_000.0);
        $display("FAIL  testbench timed out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish_and_return(1);
    end

endmodule
