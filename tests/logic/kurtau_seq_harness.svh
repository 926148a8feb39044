// ==============================================================================
// kurtau_seq_harness.svh : sequencer under test with its 32 MHz clock
// ==============================================================================

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       test = 1'b0;
    logic       shift = 1'b0;
    logic       cmp = 1'b0;
    logic       pd, sel_mos, sel_mim, kick, clamp, valid, error, overflow, sdo;
    logic [9:0] count_mos, count_mim;

    kurtau_seq dut (.*);

    always #(CLOCK_NS / 2) clk = ~clk;
