// -----------------------------------------------------------------------------
// eye_tb.sv   Long PRBS eye, bit errors and offset correction
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module eye_tb;

// -----------------------------------------------------------------------------
// Chain parameters, set with -P
// -----------------------------------------------------------------------------
`include "chain_parameters.svh"

// -----------------------------------------------------------------------------
// Stimulus and measurement
// -----------------------------------------------------------------------------
    parameter real    IMEAN_A       = 100.0e-6;
    parameter real    SWING_A       = 20.0e-6;
    parameter integer EDGE_PS       = 100;
    parameter integer PREAMBLE_BITS = 16;
    parameter integer MAX_LATENCY   = 4;
    parameter integer MAX_PERIOD_PS = 4000;

    // Samples are kept per phase and per history of the last MAX_LATENCY + 1
    // bits, so every candidate latency is judged from one update a step.
    localparam integer HISTORIES = 1 << (MAX_LATENCY + 1);

    logic clock = 1'b0;
    real  photocurrent = IMEAN_A;
    real  out;

    `include "chain_instance.svh"

    // A step of 1 ps. The chain updates at the rising edge, and the
    // testbench samples and drives at the falling edge.
    always #0.5 clock = ~clock;

    real    lowest [0:MAX_PERIOD_PS * HISTORIES - 1];
    real    highest [0:MAX_PERIOD_PS * HISTORIES - 1];
    integer positives [0:MAX_PERIOD_PS * HISTORIES - 1];
    integer slots [0:HISTORIES - 1];

    initial begin : eye
        integer pattern, period, bits, mask, state, bit_value, history;
        integer slot, phase, index, latency, entry, errors, measured;
        integer best_errors, best_phase, best_latency;
        real    level, previous, sample, one, zero, opening, best_opening;
        real    offset_low, offset_high;

        // Run setup
        if (!$value$plusargs("pattern=%d", pattern) || (pattern != 7 && pattern != 15))
            $fatal(1, "eye_tb: give +pattern=7 or +pattern=15");
        if (!$value$plusargs("period_ps=%d", period) || period < EDGE_PS || period > MAX_PERIOD_PS)
            $fatal(1, "eye_tb: give +period_ps from %0d to %0d", EDGE_PS, MAX_PERIOD_PS);
        if (!$value$plusargs("bits=%d", bits) || bits < 1)
            $fatal(1, "eye_tb: give +bits=N with N of at least 1");
        if (PREAMBLE_BITS < MAX_LATENCY)
            $fatal(1, "eye_tb: the preamble must cover the largest latency");

        for (index = 0; index < period * HISTORIES; index = index + 1) begin
            lowest[index]    = 1.0e30;
            highest[index]   = -1.0e30;
            positives[index] = 0;
        end
        for (entry = 0; entry < HISTORIES; entry = entry + 1)
            slots[entry] = 0;

        // x^7 + x^6 + 1 or x^15 + x^14 + 1 in Fibonacci form, seeded with
        // ones, as the transistor bench's PRBS7 source
        mask        = (1 << pattern) - 1;
        state       = mask;
        history     = 0;
        level       = IMEAN_A;
        offset_low  = 1.0e30;
        offset_high = -1.0e30;

        // Bits, one step at a time
        for (slot = 0; slot < PREAMBLE_BITS + bits; slot = slot + 1) begin
            bit_value = (state >> (pattern - 1)) & 1;
            state     = ((state << 1) | (bit_value ^ ((state >> (pattern - 2)) & 1))) & mask;
            history   = ((history << 1) | bit_value) & (HISTORIES - 1);
            previous  = level;
            level     = bit_value ? IMEAN_A + SWING_A / 2.0 : IMEAN_A - SWING_A / 2.0;
            measured  = slot >= PREAMBLE_BITS;
            if (measured) begin
                slots[history] = slots[history] + 1;
                if (dut.correction < offset_low)
                    offset_low = dut.correction;
                if (dut.correction > offset_high)
                    offset_high = dut.correction;
            end

            index = history;
            for (phase = 0; phase < period; phase = phase + 1) begin
                @(negedge clock);
                if (measured) begin
                    sample = out;
                    if (sample < lowest[index])
                        lowest[index] = sample;
                    if (sample > highest[index])
                        highest[index] = sample;
                    if (sample > 0.0)
                        positives[index] = positives[index] + 1;
                end
                index = index + HISTORIES;

                // Linear edge, taken at the middle of the step
                if (phase < EDGE_PS)
                    photocurrent = previous + (level - previous) * (phase + 0.5) / EDGE_PS;
                else if (phase == EDGE_PS)
                    photocurrent = level;
            end
        end

        // Best phase and latency. Ones are decided as positive, because the
        // model chain does not invert.
        best_opening = -1.0e30;
        best_errors  = -1;
        best_phase   = -1;
        best_latency = -1;
        for (phase = 0; phase < period; phase = phase + 1)
            for (latency = 0; latency <= MAX_LATENCY; latency = latency + 1) begin
                one    = 1.0e30;
                zero   = -1.0e30;
                errors = 0;
                for (entry = 0; entry < HISTORIES; entry = entry + 1) begin
                    index = phase * HISTORIES + entry;
                    if (slots[entry] > 0) begin
                        if ((entry >> latency) & 1) begin
                            if (lowest[index] < one)
                                one = lowest[index];
                            errors = errors + slots[entry] - positives[index];
                        end else begin
                            if (highest[index] > zero)
                                zero = highest[index];
                            errors = errors + positives[index];
                        end
                    end
                end
                opening = one - zero;
                if (one < 1.0e29 && zero > -1.0e29 && opening > best_opening) begin
                    best_opening = opening;
                    best_errors  = errors;
                    best_phase   = phase;
                    best_latency = latency;
                end
            end
        if (best_phase < 0)
            $fatal(1, "eye_tb: %0d bits hold no ones and zeros at any latency", bits);

        $display("period_ps = %0d", period);
        $display("eye_mv = %.4f", best_opening * 1.0e3);
        $display("bit_errors = %0d", best_errors);
        $display("bits = %0d", bits);
        $display("phase_ps = %0d", best_phase);
        $display("latency_bits = %0d", best_latency);
        $display("offset_min_mv = %.4f", offset_low * 1.0e3);
        $display("offset_max_mv = %.4f", offset_high * 1.0e3);
        $finish(0);
    end

endmodule
