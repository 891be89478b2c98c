// -----------------------------------------------------------------------------
// logic_tb.sv   Model chain with los_ctrl in the loop, self-checking
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module logic_tb;

// -----------------------------------------------------------------------------
// Chain parameters, set with -P
// -----------------------------------------------------------------------------
`include "chain_parameters.svh"

    parameter real SIGDET_COUPLING_HZ  = 0.0;
    parameter real SIGDET_FILTER_HZ    = 0.0;
    parameter real SIGDET_ASSERT_V     = 0.0;
    parameter real SIGDET_DEASSERT_V   = 0.0;

// -----------------------------------------------------------------------------
// Run
// -----------------------------------------------------------------------------
    // A step of 20 ps was checked against 1 ps over 2.45 us of bursts, a
    // 150-bit run, the level between the thresholds and silence at tt: the
    // detector's level stayed within 0.10 mV of the 1 ps run (0.05 mV at
    // 10 ps) against an assert level of 29 mV, and det_lo and det_hi moved
    // in the same 5 ns intervals.
    parameter integer STEP_PS     = 20;
    parameter integer PRBS15_BITS = 32767;
    parameter real    IMEAN_A     = 100.0e-6;

    localparam integer BIT_PS   = 1000;
    localparam integer EDGE_PS  = 100;
    localparam integer CLOCK_PS = 25000;

    // The logic's counts, from its specification
    localparam integer SYNC_CLOCKS     = 2;
    localparam integer ASSERT_CLOCKS   = 8;
    localparam integer DEASSERT_CLOCKS = 8;
    localparam integer ACQUIRE_CLOCKS  = 40;

// -----------------------------------------------------------------------------
// Tolerances of the scoreboard
// -----------------------------------------------------------------------------
    // The detector's level for PRBS data at 1 Gb/s lies between LEVEL_SHARE
    // and 1 of the square-wave level (p-p/2) Zt G1 G2 at la2 (0.956 to 0.969
    // at tt from 6.3 to 20 uA p-p). An amplitude whose band straddles a
    // threshold is refused.
    localparam real LEVEL_SHARE = 0.9;

    // The detector reaches its class SETTLE_NS after a change of amplitude
    // (5.7 time constants of the 3 MHz filter), and LOS follows within the
    // synchronisers, the count and one period for the phase of the change.
    localparam integer SETTLE_NS      = 300;
    localparam integer LOS_LAG_CLOCKS = SYNC_CLOCKS + ASSERT_CLOCKS + 1;

    // A step of the mean saturates the chain, and the AC-coupled level reads
    // the loops' recovery as signal. After a step to dark at tt, LOS sets
    // within 0.3 us, clears for 0.8 to 0.9 us while the acquisition loop
    // pulls the chain back, and sets for good 1.4 to 1.7 us after the step,
    // so nothing is checked for STEP_WINDOW_NS after a step. A run of equal
    // bits reads as lost within RUN_WINDOW_NS.
    localparam integer STEP_WINDOW_NS = 2000;
    localparam integer RUN_WINDOW_NS  = 1000;

    // Expectation codes
    localparam integer ANY = 2, HOLD = 3;

// -----------------------------------------------------------------------------
// Chain and logic
// -----------------------------------------------------------------------------
    logic clock = 1'b0;
    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic sq_en = 1'b1;
    logic det_lo, det_hi, los, sq, track;
    real  photocurrent = IMEAN_A;
    real  out;

    // The model steps on clock, and the testbench drives photocurrent at
    // whole steps, half a step before the model samples it. The 40 MHz
    // edges fall between model edges, so neither samples the other's
    // outputs as they change.
    always #(STEP_PS / 2.0) clock = ~clock;
    always #(CLOCK_PS / 2) clk = ~clk;

    krait_rx #(
        .TIA_ZT_OHM(TIA_ZT_OHM), .TIA_FZ_HZ(TIA_FZ_HZ), .TIA_F0_HZ(TIA_F0_HZ),
        .TIA_Q(TIA_Q), .LA1_GAIN(LA1_GAIN), .LA1_FZ_HZ(LA1_FZ_HZ),
        .LA1_F0_HZ(LA1_F0_HZ), .LA1_Q(LA1_Q), .LA1_SWING_V(LA1_SWING_V),
        .LA1_SHAPE_NUM(LA1_SHAPE_NUM), .LA1_SHAPE_DEN(LA1_SHAPE_DEN),
        .LA1_SLEW_V_PER_S(LA1_SLEW_V_PER_S),
        .LA2_GAIN(LA2_GAIN), .LA2_FZ_HZ(LA2_FZ_HZ), .LA2_F0_HZ(LA2_F0_HZ),
        .LA2_Q(LA2_Q), .LA2_SWING_V(LA2_SWING_V),
        .LA2_SHAPE_NUM(LA2_SHAPE_NUM), .LA2_SHAPE_DEN(LA2_SHAPE_DEN),
        .LA2_SLEW_V_PER_S(LA2_SLEW_V_PER_S),
        .LA3_GAIN(LA3_GAIN), .LA3_FZ_HZ(LA3_FZ_HZ), .LA3_F0_HZ(LA3_F0_HZ),
        .LA3_Q(LA3_Q), .LA3_SWING_V(LA3_SWING_V),
        .LA3_SHAPE_NUM(LA3_SHAPE_NUM), .LA3_SHAPE_DEN(LA3_SHAPE_DEN),
        .LA3_SLEW_V_PER_S(LA3_SLEW_V_PER_S),
        .LA4_GAIN(LA4_GAIN), .LA4_FZ_HZ(LA4_FZ_HZ), .LA4_F0_HZ(LA4_F0_HZ),
        .LA4_Q(LA4_Q), .LA4_SWING_V(LA4_SWING_V),
        .LA4_SHAPE_NUM(LA4_SHAPE_NUM), .LA4_SHAPE_DEN(LA4_SHAPE_DEN),
        .LA4_SLEW_V_PER_S(LA4_SLEW_V_PER_S),
        .DRV_GAIN(DRV_GAIN), .DRV_FZ_HZ(DRV_FZ_HZ), .DRV_F0_HZ(DRV_F0_HZ),
        .DRV_Q(DRV_Q), .DRV_SWING_V(DRV_SWING_V),
        .DRV_SHAPE_NUM(DRV_SHAPE_NUM), .DRV_SHAPE_DEN(DRV_SHAPE_DEN),
        .DCC_CORNER_HZ(DCC_CORNER_HZ), .OSC_CORNER_HZ(OSC_CORNER_HZ),
        .DCC_TRACK_CORNER_HZ(DCC_TRACK_CORNER_HZ),
        .OSC_TRACK_CORNER_HZ(OSC_TRACK_CORNER_HZ),
        .DCC_FILTER_HZ(DCC_FILTER_HZ), .DCC_TRACK_FILTER_HZ(DCC_TRACK_FILTER_HZ),
        .OSC_LOOP_GAIN(OSC_LOOP_GAIN),
        .IMEAN_A(IMEAN_A),
        .SIGDET_COUPLING_HZ(SIGDET_COUPLING_HZ), .SIGDET_FILTER_HZ(SIGDET_FILTER_HZ),
        .SIGDET_ASSERT_V(SIGDET_ASSERT_V), .SIGDET_DEASSERT_V(SIGDET_DEASSERT_V),
        .STEP_S(STEP_PS * 1.0e-12)
    ) dut (
        .clock(clock), .track(track), .sq(sq), .photocurrent(photocurrent),
        .out(out), .det_lo(det_lo), .det_hi(det_hi)
    );

    los_ctrl logic_block (
        .clk(clk), .rst_n(rst_n), .sq_en(sq_en), .det_lo(det_lo), .det_hi(det_hi),
        .los(los), .sq(sq), .track(track)
    );

// -----------------------------------------------------------------------------
// Amplitudes
// -----------------------------------------------------------------------------
    localparam real LEVEL_PER_SWING = TIA_ZT_OHM * LA1_GAIN * LA2_GAIN / 2.0;
    localparam real ASSERT_SWING    = SIGDET_ASSERT_V / LEVEL_PER_SWING;
    localparam real DEASSERT_SWING  = SIGDET_DEASSERT_V / LEVEL_PER_SWING;

    localparam integer LOST = 0, SIGNAL = 1, BETWEEN = 2, AMBIGUOUS = 3;

    function automatic integer amplitude_class(input real swing);
        real level;
        level = swing * LEVEL_PER_SWING;
        if (level < SIGDET_ASSERT_V)
            return LOST;
        if (LEVEL_SHARE * level > SIGDET_DEASSERT_V)
            return SIGNAL;
        if (LEVEL_SHARE * level > SIGDET_ASSERT_V && level < SIGDET_DEASSERT_V)
            return BETWEEN;
        return AMBIGUOUS;
    endfunction

// -----------------------------------------------------------------------------
// Expectations
// -----------------------------------------------------------------------------
    // The sequence below states what each stretch of stimulus must give:
    // det_lo and det_hi (0, 1 or ANY) from rules_from on, and LOS (0 or 1
    // from rules_from plus the LOS lag, HOLD at its value when the stretch
    // began, or ANY).
    integer det_lo_rule = 0, det_hi_rule = 0, los_rule = 1;
    logic   held_los    = 1'b1;
    longint rules_from  = 0;
    string  stretch     = "reset";

    logic expected_los = 1'bx;

    task automatic expect_rules(input string name, input integer lo, input integer hi,
                                input integer los_value, input integer settle_ns);
        stretch     = name;
        det_lo_rule = lo;
        det_hi_rule = hi;
        los_rule    = los_value;
        rules_from  = $time + longint'(settle_ns) * 1000;
        if (los_value == HOLD) begin
            if (expected_los === 1'bx)
                $fatal(1, "logic_tb: %s holds LOS, whose value is not known there", name);
            held_los = expected_los;
        end
    endtask

    task automatic expect_class(input string name, input integer class_code,
                                input integer settle_ns);
        case (class_code)
            SIGNAL:  expect_rules(name, 1, 1, 0, settle_ns);
            LOST:    expect_rules(name, 0, 0, 1, settle_ns);
            BETWEEN: expect_rules(name, 1, 0, HOLD, settle_ns);
            default: $fatal(1, "logic_tb: %s has an amplitude too near a level to judge", name);
        endcase
    endtask

// -----------------------------------------------------------------------------
// Stimulus
// -----------------------------------------------------------------------------
    real    mean_a    = IMEAN_A;
    real    present_a = IMEAN_A;
    longint bit_start = 0;
    integer prbs7_state  = 7'h7f;
    integer prbs15_state = 15'h7fff;

    // One bit at LEVEL_A, reached by a linear edge of EDGE_PS, each step's
    // value taken at its middle
    task automatic send(input real level_a, input integer bits = 1);
        integer step, edge_steps;
        edge_steps = EDGE_PS / STEP_PS;
        if ($time > bit_start)
            $fatal(1, "logic_tb: the stimulus fell behind its bit grid at %0t ps", $time);
        if (level_a != present_a) begin
            for (step = 0; step < edge_steps; step = step + 1) begin
                #(bit_start + step * STEP_PS - $time);
                photocurrent = present_a + (level_a - present_a) * (step + 0.5) / edge_steps;
            end
            #(bit_start + EDGE_PS - $time);
            photocurrent = level_a;
            present_a    = level_a;
        end
        bit_start = bit_start + longint'(bits) * BIT_PS;
        #(bit_start - $time);
    endtask

    // x^7 + x^6 + 1 and x^15 + x^14 + 1 in Fibonacci form, as eye_tb's
    task automatic prbs(input integer order, input real swing, input integer bits);
        integer bit_value;
        repeat (bits) begin
            if (order == 7) begin
                bit_value   = (prbs7_state >> 6) & 1;
                prbs7_state = ((prbs7_state << 1) | (bit_value ^ ((prbs7_state >> 5) & 1))) & 7'h7f;
            end else begin
                bit_value    = (prbs15_state >> 14) & 1;
                prbs15_state = ((prbs15_state << 1) | (bit_value ^ ((prbs15_state >> 13) & 1))) & 15'h7fff;
            end
            send(bit_value ? mean_a + swing / 2.0 : mean_a - swing / 2.0);
        end
    endtask

    task automatic burst(input string name, input real swing, input integer bits,
                         input integer order = 7);
        expect_class(name, amplitude_class(swing), SETTLE_NS);
        prbs(order, swing, bits);
    endtask

    task automatic silence(input string name, input integer bits);
        expect_class(name, LOST, SETTLE_NS);
        send(mean_a, bits);
    endtask

    // Alternates two amplitudes with LOS held. The dwell on the far side of
    // the level lasts 100 bits, so the detector stays there for about
    // 100 ns, four clock periods, short of the eight that the logic counts.
    task automatic chatter(input string name, input real near_swing, input real far_swing,
                           input integer cycles);
        expect_rules(name, ANY, ANY, HOLD, 0);
        repeat (cycles) begin
            prbs(7, near_swing, 300);
            prbs(7, far_swing, 100);
        end
        prbs(7, near_swing, 300);
    endtask

    // A step of the mean, then BITS of data at SWING on the new mean
    task automatic mean_step(input string name, input real new_mean_a, input real swing,
                             input integer bits);
        expect_rules(name, ANY, ANY, ANY, 0);
        mean_a = new_mean_a;
        if (swing > 0.0)
            prbs(7, swing, STEP_WINDOW_NS);
        else
            send(mean_a, STEP_WINDOW_NS);
        if (swing > 0.0) begin
            expect_class(name, amplitude_class(swing), 0);
            prbs(7, swing, bits);
        end else begin
            expect_class(name, LOST, 0);
            send(mean_a, bits);
        end
    endtask

// -----------------------------------------------------------------------------
// Reference of the logic, cycle by cycle
// -----------------------------------------------------------------------------
    integer reference_release, quiet_samples, active_samples, clear_clocks;
    logic [2:0] reference_first, reference_second;
    logic reference_los, reference_sq, reference_track;
    logic next_los, next_sq, next_track;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reference_release = 0;
            reference_first   = 3'b000;
            reference_second  = 3'b000;
            quiet_samples     = 0;
            active_samples    = 0;
            clear_clocks      = 0;
            reference_los     = 1'b1;
            reference_sq      = 1'b0;
            reference_track   = 1'b0;
        end else if (reference_release < 2) begin
            reference_release = reference_release + 1;
        end else begin
            // {sq_en, det_hi, det_lo} after its two synchroniser flops
            quiet_samples  = reference_second[0] ? 0 : quiet_samples + 1;
            active_samples = reference_second[1] ? active_samples + 1 : 0;
            next_los = reference_los;
            if (quiet_samples >= ASSERT_CLOCKS)
                next_los = 1'b1;
            else if (active_samples >= DEASSERT_CLOCKS)
                next_los = 1'b0;
            next_sq = reference_los && reference_second[2];
            if (reference_los) begin
                clear_clocks = 0;
                next_track   = 1'b0;
            end else begin
                clear_clocks = clear_clocks + 1;
                next_track   = reference_track || clear_clocks >= ACQUIRE_CLOCKS;
            end
            reference_second = reference_first;
            reference_first  = {sq_en, det_hi, det_lo};
            reference_los    = next_los;
            reference_sq     = next_sq;
            reference_track  = next_track;
        end

// -----------------------------------------------------------------------------
// Scoreboard
// -----------------------------------------------------------------------------
    localparam integer CHECKS = 7;
    localparam integer DET_LO = 0, DET_HI = 1, LOS = 2, SQ = 3, TRACK = 4, EXACT = 5,
                       SQUELCH = 6;

    integer checks [0:CHECKS-1];
    integer mismatches [0:CHECKS-1];
    integer failures = 0;

    initial
        for (int which = 0; which < CHECKS; which++) begin
            checks[which]     = 0;
            mismatches[which] = 0;
        end

    function automatic string check_name(input integer which);
        case (which)
            DET_LO:  return "det_lo";
            DET_HI:  return "det_hi";
            LOS:     return "los";
            SQ:      return "sq";
            TRACK:   return "track";
            EXACT:   return "cycle reference";
            default: return "squelched output";
        endcase
    endfunction

    integer released_clocks = 0, zero_clocks = 0, one_clocks = 0, steady_sq_en = 0;
    logic   last_sq_en = 1'b1;
    integer los_rises = 0, track_rises = 0, sq_rises = 0;
    logic   last_los = 1'b1, last_track = 1'b0, last_sq = 1'b0;

    task automatic compare(input integer which, input logic expected, input logic got);
        checks[which] = checks[which] + 1;
        if (got !== expected) begin
            mismatches[which] = mismatches[which] + 1;
            failures = failures + 1;
            if (failures <= 30)
                $display("mismatch at %.3f us in %s: %s is %b, expected %b",
                         $realtime / 1.0e6, stretch, check_name(which), got, expected);
        end
    endtask

    // Samples at the falling edge of clk, half a period after the logic moved
    always @(negedge clk) begin
        released_clocks = rst_n ? released_clocks + 1 : 0;
        steady_sq_en    = sq_en === last_sq_en ? steady_sq_en + 1 : 0;
        last_sq_en      = sq_en;

        // LOS expected from the stimulus
        if (los_rule == HOLD)
            expected_los = held_los;
        else if (los_rule == ANY)
            expected_los = 1'bx;
        else if ($time >= rules_from + LOS_LAG_CLOCKS * CLOCK_PS)
            expected_los = los_rule[0];
        else
            expected_los = 1'bx;
        zero_clocks = expected_los === 1'b0 ? zero_clocks + 1 : 0;
        one_clocks  = expected_los === 1'b1 ? one_clocks + 1 : 0;

        if ($time >= rules_from) begin
            if (det_lo_rule != ANY)
                compare(DET_LO, det_lo_rule[0], det_lo);
            if (det_hi_rule != ANY)
                compare(DET_HI, det_hi_rule[0], det_hi);
        end

        // Outputs expected from the stimulus, once the reset flops and
        // synchronisers are through
        if (released_clocks > SYNC_CLOCKS + 4) begin
            if (expected_los !== 1'bx)
                compare(LOS, expected_los, los);
            if (one_clocks >= 2)
                compare(TRACK, 1'b0, track);
            else if (zero_clocks > ACQUIRE_CLOCKS)
                compare(TRACK, 1'b1, track);
            if ((one_clocks >= 2 || zero_clocks >= 2) && steady_sq_en >= SYNC_CLOCKS + 2)
                compare(SQ, expected_los && sq_en, sq);
        end

        // Outputs against the reference, every period
        compare(EXACT, reference_los, los);
        compare(EXACT, reference_sq, sq);
        compare(EXACT, reference_track, track);

        // The driver's output while squelched
        if (sq === 1'b1) begin
            checks[SQUELCH] = checks[SQUELCH] + 1;
            if (out != -DRV_SWING_V) begin
                mismatches[SQUELCH] = mismatches[SQUELCH] + 1;
                failures = failures + 1;
                if (failures <= 30)
                    $display("mismatch at %.3f us in %s: squelched output %.4f V, expected %.4f V",
                             $realtime / 1.0e6, stretch, out, -DRV_SWING_V);
            end
        end

        los_rises   = los_rises + (los === 1'b1 && last_los === 1'b0);
        track_rises = track_rises + (track === 1'b1 && last_track === 1'b0);
        sq_rises    = sq_rises + (sq === 1'b1 && last_sq === 1'b0);
        last_los    = los;
        last_track  = track;
        last_sq     = sq;
    end

// -----------------------------------------------------------------------------
// Trace
// -----------------------------------------------------------------------------
    // +trace prints every move of the detector and the logic
    logic tracing = 1'b0;

    initial tracing = $test$plusargs("trace");

    always @(det_lo, det_hi, los, sq, track)
        if (tracing)
            $display("trace %.3f us %s: det_lo %b det_hi %b los %b sq %b track %b",
                     $realtime / 1.0e6, stretch, det_lo, det_hi, los, sq, track);

// -----------------------------------------------------------------------------
// Sequence
// -----------------------------------------------------------------------------
    initial begin : stimulus
        integer which;

        if (SIGDET_ASSERT_V <= 0.0 || SIGDET_DEASSERT_V <= SIGDET_ASSERT_V)
            $fatal(1, "logic_tb: the detector's levels (-P) must be positive and rising");
        if (DCC_TRACK_CORNER_HZ <= 0.0 || OSC_TRACK_CORNER_HZ <= 0.0)
            $fatal(1, "logic_tb: the tracking corners (-P) must be positive");
        if (BIT_PS % STEP_PS != 0 || EDGE_PS % STEP_PS != 0 || STEP_PS % 2 != 0)
            $fatal(1, "logic_tb: STEP_PS (%0d) must be even and divide the edge and the bit",
                   STEP_PS);

        // Reset, no modulation, output squelched once the logic runs
        expect_rules("reset", 0, 0, 1, 0);
        send(mean_a, 300);
        rst_n <= #(CLOCK_PS / 5) 1'b1;
        silence("silence after reset", 1000);

        // Bursts and the hysteresis
        burst("burst of 20 uA p-p", 20.0e-6, 3000);
        silence("silence", 1500);
        burst("burst of 16 uA p-p", 16.0e-6, 2000);
        burst("between the levels after signal", 1.25 * ASSERT_SWING, 2000);
        chatter("chatter across the assert level", 1.25 * ASSERT_SWING, 0.8 * ASSERT_SWING, 6);
        silence("silence", 1500);
        burst("between the levels after silence", 1.25 * ASSERT_SWING, 2000);
        chatter("chatter across the deassert level", 0.85 * DEASSERT_SWING,
                1.25 * DEASSERT_SWING, 6);
        burst("burst above the deassert level", 1.25 * DEASSERT_SWING, 2000);

        // Runs of equal bits while tracking. The detector's level dips in
        // each run, the deepest (200 bits) below the deassert level for
        // 35 ns at tt and never below the assert level, so LOS holds.
        expect_rules("runs of 72 to 200 equal bits", ANY, ANY, HOLD, 0);
        prbs(7, 20.0e-6, 300);
        send(mean_a + 10.0e-6, 72);
        prbs(7, 20.0e-6, 300);
        send(mean_a - 10.0e-6, 100);
        prbs(7, 20.0e-6, 300);
        send(mean_a + 10.0e-6, 150);
        prbs(7, 20.0e-6, 300);
        send(mean_a - 10.0e-6, 200);
        prbs(7, 20.0e-6, 300);

        // A run long enough to read as a lost signal
        expect_rules("run of 3000 equal bits", ANY, ANY, ANY, 0);
        send(mean_a + 10.0e-6, RUN_WINDOW_NS);
        expect_rules("run of 3000 equal bits", 0, 0, 1, 0);
        send(mean_a + 10.0e-6, 3000 - RUN_WINDOW_NS);
        burst("burst after the run", 20.0e-6, 2000);

        // Squelch disabled, then enabled, while the signal is lost
        sq_en <= #(CLOCK_PS / 3) 1'b0;
        silence("silence with squelch disabled", 1500);
        sq_en <= #(CLOCK_PS / 3) 1'b1;
        send(mean_a, 500);

        // Long PRBS. The wander of the 2^15-1 sequence's density of ones
        // moves the level at 20 uA p-p from 78 to 91 mV at tt.
        burst("PRBS7 near the deassert level", 1.3 * DEASSERT_SWING, 127 * 40);
        burst("PRBS 2^15-1", 20.0e-6, PRBS15_BITS, 15);

        // Steps of the mean current
        mean_step("step from 100 uA to dark while tracking", 0.0, 0.0, 1000);
        mean_step("step from dark to 200 uA", 200.0e-6, 20.0e-6, 3000);
        mean_step("step from 200 uA to dark while tracking", 0.0, 0.0, 1000);

        // Every check must have run, and the logic must have moved
        for (which = 0; which < CHECKS; which = which + 1) begin
            $display("%-16s %0d checks, %0d mismatches", check_name(which), checks[which],
                     mismatches[which]);
            if (checks[which] == 0) begin
                $display("no %s check ran", check_name(which));
                failures = failures + 1;
            end
        end
        $display("LOS rose %0d times, track %0d times, sq %0d times", los_rises, track_rises,
                 sq_rises);
        if (los_rises < 5 || track_rises < 5 || sq_rises < 3) begin
            $display("the logic moved too seldom for the sequence");
            failures = failures + 1;
        end
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
