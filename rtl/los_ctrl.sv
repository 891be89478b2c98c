// -----------------------------------------------------------------------------
// los_ctrl.sv   Loss-of-signal, squelch and loop mode logic
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module los_ctrl #(
    parameter int unsigned ASSERT_COUNT   = 8,
    parameter int unsigned DEASSERT_COUNT = 8,
    parameter int unsigned ACQUIRE_COUNT  = 40
) (
    input  logic clk,
    input  logic rst_n,
    input  logic sq_en,
    input  logic det_lo,
    input  logic det_hi,
    output logic los,
    output logic sq,
    output logic track
);
    localparam int unsigned ASSERT_WIDTH   = ASSERT_COUNT > 1 ? $clog2(ASSERT_COUNT) : 1;
    localparam int unsigned DEASSERT_WIDTH = DEASSERT_COUNT > 1 ? $clog2(DEASSERT_COUNT) : 1;
    localparam int unsigned ACQUIRE_WIDTH  = ACQUIRE_COUNT > 1 ? $clog2(ACQUIRE_COUNT) : 1;

    localparam logic [ASSERT_WIDTH-1:0]   ASSERT_LAST   = ASSERT_WIDTH'(ASSERT_COUNT - 1);
    localparam logic [DEASSERT_WIDTH-1:0] DEASSERT_LAST = DEASSERT_WIDTH'(DEASSERT_COUNT - 1);
    localparam logic [ACQUIRE_WIDTH-1:0]  ACQUIRE_LAST  = ACQUIRE_WIDTH'(ACQUIRE_COUNT - 1);

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------
    logic [1:0] reset_stages;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_stages <= 2'b00;
        else
            reset_stages <= {reset_stages[0], 1'b1};

    assign reset_n = reset_stages[1];

    // -------------------------------------------------------------------------
    // Input synchronisers
    // -------------------------------------------------------------------------
    // det_lo, det_hi and sq_en come from comparators and a pin with no
    // relation to clk, so each passes two flops before any logic reads it.
    logic [2:0] first_stage, second_stage;
    logic       above_assert, above_deassert, squelch_enabled;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            first_stage  <= 3'b000;
            second_stage <= 3'b000;
        end else begin
            first_stage  <= {sq_en, det_hi, det_lo};
            second_stage <= first_stage;
        end

    assign {squelch_enabled, above_deassert, above_assert} = second_stage;

    // -------------------------------------------------------------------------
    // Assert and deassert counters
    // -------------------------------------------------------------------------
    // Each counts consecutive samples and stops one short of its count. The
    // sample that would complete the count sets or clears LOS instead.
    logic [ASSERT_WIDTH-1:0]   quiet_count;
    logic [DEASSERT_WIDTH-1:0] active_count;
    logic                      quiet_done, active_done;

    assign quiet_done  = !above_assert && quiet_count == ASSERT_LAST;
    assign active_done = above_deassert && active_count == DEASSERT_LAST;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            quiet_count <= '0;
        else if (above_assert)
            quiet_count <= '0;
        else if (!quiet_done)
            quiet_count <= quiet_count + 1'b1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            active_count <= '0;
        else if (!above_deassert)
            active_count <= '0;
        else if (!active_done)
            active_count <= active_count + 1'b1;

    // A detector that reads above deassert and below assert at once is
    // faulty, and then a lost signal wins.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            los <= 1'b1;
        else if (quiet_done)
            los <= 1'b1;
        else if (active_done)
            los <= 1'b0;

    // -------------------------------------------------------------------------
    // Squelch and acquisition timer
    // -------------------------------------------------------------------------
    logic [ACQUIRE_WIDTH-1:0] acquire_count;
    logic                     acquire_done;

    assign acquire_done = acquire_count == ACQUIRE_LAST;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            acquire_count <= '0;
        else if (los || track)
            acquire_count <= '0;
        else
            acquire_count <= acquire_count + 1'b1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            track <= 1'b0;
        else if (los)
            track <= 1'b0;
        else if (acquire_done)
            track <= 1'b1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            sq <= 1'b0;
        else
            sq <= los && squelch_enabled;
endmodule
