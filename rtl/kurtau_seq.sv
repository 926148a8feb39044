// ==============================================================================
// kurtau_seq.sv : measurement sequencer and period counters
// ==============================================================================

`timescale 1ns / 1ps

module kurtau_seq #(
    parameter int CLAMP_CYCLES    = 160,
    parameter int KICK_CYCLES     = 192,
    parameter int WARM_CYCLES     = 512,
    parameter int WATCHDOG_CYCLES = 2880
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       test,
    input  logic       shift,
    input  logic       cmp,
    output logic       pd,
    output logic       sel_mos,
    output logic       sel_mim,
    output logic       kick,
    output logic       clamp,
    output logic       valid,
    output logic       error,
    output logic       overflow,
    output logic       sdo,
    output logic [9:0] count_mos,
    output logic [9:0] count_mim
);

    localparam int TIMER_BITS = $clog2(WATCHDOG_CYCLES + 1);
    localparam logic [9:0] COUNT_FULL = 10'd1023;

    typedef enum logic [2:0] {
        IDLE,
        WARM,
        ARM,
        COUNT_MOS,
        DISCARD,
        COUNT_MIM
    } state_t;

    // ------------------------------------------------------------------------
    // Reset and input synchronisers
    // ------------------------------------------------------------------------

    // Reset is asserted at once and released on a clock edge, so that no flop
    // sees the release of rst_n inside its recovery window.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    logic [2:0] start_sync;
    logic [2:0] cmp_sync;
    logic       start_rise;
    logic       cmp_rise;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= 3'b000;
            cmp_sync   <= 3'b000;
        end else begin
            start_sync <= {start_sync[1:0], start};
            cmp_sync   <= {cmp_sync[1:0], cmp};
        end
    end

    assign start_rise = start_sync[1] & ~start_sync[2];
    assign cmp_rise   = cmp_sync[1] & ~cmp_sync[2];

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    state_t                state;
    logic [TIMER_BITS-1:0] elapsed;
    logic [TIMER_BITS-1:0] elapsed_next;
    logic [2:0]            edges;
    logic [9:0]            count;
    logic [9:0]            count_next;

    assign elapsed_next = elapsed + 1'b1;
    assign count_next   = (count == COUNT_FULL) ? COUNT_FULL : count + 1'b1;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= IDLE;
            elapsed   <= '0;
            edges     <= '0;
            count     <= '0;
            pd        <= 1'b1;
            kick      <= 1'b1;
            clamp     <= 1'b1;
            sel_mos   <= 1'b1;
            sel_mim   <= 1'b0;
            valid     <= 1'b0;
            error     <= 1'b0;
            overflow  <= 1'b0;
            count_mos <= '0;
            count_mim <= '0;
        end else if (state == IDLE) begin
            if (start_rise) begin
                state     <= WARM;
                elapsed   <= '0;
                pd        <= 1'b0;
                valid     <= 1'b0;
                error     <= 1'b0;
                overflow  <= 1'b0;
                count_mos <= '0;
                count_mim <= '0;
            end
        end else if (elapsed_next == TIMER_BITS'(WATCHDOG_CYCLES)) begin
            state   <= IDLE;
            pd      <= 1'b1;
            kick    <= 1'b1;
            clamp   <= 1'b1;
            sel_mos <= 1'b1;
            sel_mim <= 1'b0;
            error   <= 1'b1;
        end else begin
            elapsed <= elapsed_next;
            if (elapsed_next == TIMER_BITS'(CLAMP_CYCLES)) clamp <= 1'b0;
            if (elapsed_next == TIMER_BITS'(KICK_CYCLES))  kick  <= 1'b0;

            case (state)
                WARM:
                    if (elapsed_next == TIMER_BITS'(WARM_CYCLES)) state <= ARM;

                ARM:
                    if (cmp_rise) begin
                        state <= COUNT_MOS;
                        edges <= '0;
                        count <= '0;
                    end

                // The MOS count is latched at the path change, so that a
                // saturated count stays visible if the watchdog ends the run.
                COUNT_MOS: begin
                    count <= count_next;
                    if (count_next == COUNT_FULL) overflow <= 1'b1;
                    if (cmp_rise) begin
                        edges <= edges + 1'b1;
                        if (edges == 3'd7) begin
                            state     <= DISCARD;
                            edges     <= '0;
                            count_mos <= count_next;
                            sel_mos   <= 1'b0;
                            sel_mim   <= 1'b1;
                        end
                    end
                end

                DISCARD:
                    if (cmp_rise) begin
                        edges <= edges + 1'b1;
                        if (edges == 3'd1) begin
                            state <= COUNT_MIM;
                            edges <= '0;
                            count <= '0;
                        end
                    end

                COUNT_MIM: begin
                    count <= count_next;
                    if (count_next == COUNT_FULL) overflow <= 1'b1;
                    if (cmp_rise) begin
                        edges <= edges + 1'b1;
                        if (edges == 3'd7) begin
                            state     <= IDLE;
                            count_mim <= count_next;
                            valid     <= 1'b1;
                            pd        <= 1'b1;
                            kick      <= 1'b1;
                            clamp     <= 1'b1;
                            sel_mos   <= 1'b1;
                            sel_mim   <= 1'b0;
                        end
                    end
                end

                default:
                    state <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Test record
    // ------------------------------------------------------------------------

    // The record reloads at every clock with TEST low, so it follows the held
    // status and counts, and it stands still while TEST is high. SDO is gated
    // by TEST itself, so it is low in the same cycle that TEST falls.
    logic [24:0] record;
    logic        record_out;
    logic        record_parity;

    assign record_parity = ^{1'b1, valid, error, overflow, count_mos, count_mim};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            record     <= '0;
            record_out <= 1'b0;
        end else if (!test) begin
            record     <= {1'b1, valid, error, overflow, count_mos, count_mim, record_parity};
            record_out <= 1'b0;
        end else if (shift) begin
            record     <= {record[23:0], 1'b0};
            record_out <= record[24];
        end
    end

    assign sdo = test & record_out;

endmodule
