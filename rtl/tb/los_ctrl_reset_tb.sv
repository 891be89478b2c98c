// -----------------------------------------------------------------------------
// los_ctrl_reset_tb.sv   Unknown outputs of los_ctrl around reset
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module los_ctrl_reset_tb;

    localparam integer CLOCK_NS     = 25;
    localparam integer RESET_CLOCKS = 10;
    localparam integer AFTER_CLOCKS = 120;

    logic clk = 1'b0;
    logic clock_running = 1'b0;
    logic rst_n;
    logic sq_en, det_lo, det_hi;
    logic los, sq, track;

    integer unknown_outputs = 0;
    integer checks          = 0;
    integer seed            = 20261221;

    los_ctrl dut (
        .clk(clk), .rst_n(rst_n), .sq_en(sq_en), .det_lo(det_lo), .det_hi(det_hi),
        .los(los), .sq(sq), .track(track)
    );

    always #(CLOCK_NS / 2.0) if (clock_running) clk = ~clk;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    task automatic check(input string where);
        checks = checks + 1;
        // The reduction is x when any bit is x or z
        if (^{los, sq, track} === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            if (unknown_outputs <= 20)
                $display("unknown output at %.1f ns, %s: los %b sq %b track %b",
                         $realtime, where, los, sq, track);
        end
    endtask

    // Every rising edge while asked, 1 ns after it, once the flops have moved
    logic watching = 1'b0;
    string stage = "";

    always @(posedge clk)
        if (watching) begin
            #1;
            check(stage);
        end

    // -------------------------------------------------------------------------
    // Inputs
    // -------------------------------------------------------------------------
    // HOLD_0, HOLD_1 and HOLD_X hold every input there. TOGGLE moves one
    // input at a time, at random times unrelated to clk.
    localparam integer HOLD_0 = 0, HOLD_1 = 1, HOLD_X = 2, TOGGLE = 3;

    integer pattern = HOLD_0;

    always begin
        #(3 + $urandom(seed) % 9);
        if (pattern == TOGGLE) begin
            case ($urandom(seed) % 3)
                0: sq_en  = ~sq_en;
                1: det_lo = ~det_lo;
                2: det_hi = ~det_hi;
            endcase
        end
    end

    task automatic hold_inputs(input integer value);
        pattern = value;
        case (value)
            HOLD_0:  {sq_en, det_lo, det_hi} = 3'b000;
            HOLD_1:  {sq_en, det_lo, det_hi} = 3'b111;
            HOLD_X:  {sq_en, det_lo, det_hi} = 3'bxxx;
            TOGGLE:  {sq_en, det_lo, det_hi} = 3'($urandom(seed));
            default: $fatal(1, "los_ctrl_reset_tb: unknown pattern %0d", value);
        endcase
    endtask

    function automatic string pattern_name(input integer value);
        case (value)
            HOLD_0:  return "0";
            HOLD_1:  return "1";
            HOLD_X:  return "x";
            default: return "toggling";
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    // Reset is asserted and released between clock edges. Inputs that were
    // unknown during reset take known values at the release, as a
    // comparator does once it has settled.
    task automatic reset_case(input integer value, input logic clock_in_reset);
        #(CLOCK_NS / 4.0);
        hold_inputs(value);
        rst_n = 1'b0;
        #1;
        stage = {"in reset, inputs ", pattern_name(value), clock_in_reset ? "" : ", clock still"};
        check(stage);

        clock_running = clock_in_reset;
        watching      = clock_in_reset;
        #(RESET_CLOCKS * CLOCK_NS);
        check(stage);

        clock_running = 1'b1;
        if (value == HOLD_X)
            hold_inputs(TOGGLE);
        #(CLOCK_NS / 4.0 + 0.3);
        rst_n    = 1'b1;
        watching = 1'b1;
        stage    = {"after reset, inputs ", pattern_name(value)};
        #(AFTER_CLOCKS * CLOCK_NS);
    endtask

    initial begin
        rst_n = 1'bx;
        hold_inputs(HOLD_0);

        // RST_N low from the start with CLK still, as in the benches that
        // do not test LOS
        #1 rst_n = 1'b0;
        #1 stage = "first reset, clock still";
        check(stage);
        #(5 * CLOCK_NS) check(stage);

        for (int clocked = 1; clocked >= 0; clocked--)
            for (int value = HOLD_0; value <= TOGGLE; value++)
                reset_case(value, clocked[0]);

        // Reset in the middle of tracking: LOS clears and track rises first
        hold_inputs(HOLD_1);
        #(80 * CLOCK_NS);
        if (los !== 1'b0 || track !== 1'b1)
            $fatal(1, "los_ctrl_reset_tb: los %b track %b, not tracking before the reset", los, track);
        reset_case(HOLD_1, 1'b1);

        if (checks < 100) begin
            $display("only %0d checks ran", checks);
            unknown_outputs = unknown_outputs + 1;
        end
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
