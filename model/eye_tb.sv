// -----------------------------------------------------------------------------
// eye_tb.sv   Long PRBS eye, jitter, bit errors and offset correction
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
    parameter integer STEP_PS       = 1;

    // Samples are kept per phase and per history of the last MAX_LATENCY + 1
    // bits, so every candidate latency is judged from one update a step.
    localparam integer HISTORIES = 1 << (MAX_LATENCY + 1);

    logic clock = 1'b0;
    logic track = 1'b0;
    real  photocurrent = IMEAN_A;
    real  out;

    `include "chain_instance.svh"

    // One step of STEP_PS. The chain updates at the rising edge, and the
    // testbench samples and drives at the falling edge.
    always #(STEP_PS / 2.0) clock = ~clock;

    real    lowest [0:MAX_PERIOD_PS * HISTORIES - 1];
    real    highest [0:MAX_PERIOD_PS * HISTORIES - 1];
    integer positives [0:MAX_PERIOD_PS * HISTORIES - 1];
    integer slots [0:HISTORIES - 1];

    // Zero crossings of the output, in bits from the start of the stream
    real crossing_at [$];

    initial begin : eye
        integer pattern, period, bits, mask, state, bit_value, history;
        integer slot, phase, index, latency, entry, errors, measured;
        integer best_errors, best_phase, best_latency;
        integer steps, edge_steps, offset, tracking, skip, sign, here, anchor, taken, count;
        integer run_bits, run_after;
        integer file, wave, trace, trace_steps;
        string  path;
        real    level, previous, sample, one, zero, opening, best_opening;
        real    offset_low, offset_high, position, anchor_position, anchor_value;
        real    first_instant, last_instant, jitter;

        // Run setup
        if (!$value$plusargs("pattern=%d", pattern) || (pattern != 7 && pattern != 15))
            $fatal(1, "eye_tb: give +pattern=7 or +pattern=15");
        if (!$value$plusargs("period_ps=%d", period) || period < EDGE_PS || period > MAX_PERIOD_PS)
            $fatal(1, "eye_tb: give +period_ps from %0d to %0d", EDGE_PS, MAX_PERIOD_PS);
        if (!$value$plusargs("bits=%d", bits) || bits < 1)
            $fatal(1, "eye_tb: give +bits=N with N of at least 1");
        if (PREAMBLE_BITS < MAX_LATENCY)
            $fatal(1, "eye_tb: the preamble must cover the largest latency");
        if (STEP_PS < 1 || period % STEP_PS != 0 || EDGE_PS % STEP_PS != 0)
            $fatal(1, "eye_tb: the bit period and the edge must be whole steps of %0d ps", STEP_PS);
        if (!$value$plusargs("offset=%d", offset))
            offset = 0;
        if (offset < 0 || offset >= (1 << pattern) - 1)
            $fatal(1, "eye_tb: +offset must lie from 0 to %0d", (1 << pattern) - 2);
        if (!$value$plusargs("track=%d", tracking))
            tracking = 0;
        if (tracking != 0 && tracking != 1)
            $fatal(1, "eye_tb: give +track=0 or +track=1");
        if (!$value$plusargs("run_bits=%d", run_bits))
            run_bits = 0;
        if (!$value$plusargs("run_after=%d", run_after))
            run_after = 0;
        if (run_bits < 0 || run_after < 0)
            $fatal(1, "eye_tb: +run_bits and +run_after must not be negative");
        track      = tracking;
        wave       = 0;
        if ($value$plusargs("wave=%s", path)) begin
            wave = $fopen(path, "w");
            if (wave == 0)
                $fatal(1, "eye_tb: cannot write %s", path);
        end
        trace = 0;
        if ($value$plusargs("trace=%s", path)) begin
            trace = $fopen(path, "w");
            if (trace == 0)
                $fatal(1, "eye_tb: cannot write %s", path);
            $fdisplay(trace, "time photocurrent sink tia la1 correction la4 out");
        end
        if (!$value$plusargs("trace_ps=%d", trace_steps))
            trace_steps = 100;
        trace_steps = trace_steps / STEP_PS;
        if (trace_steps < 1)
            $fatal(1, "eye_tb: +trace_ps must be at least one step of %0d ps", STEP_PS);
        steps      = period / STEP_PS;
        edge_steps = EDGE_PS / STEP_PS;

        for (index = 0; index < period * HISTORIES; index = index + 1) begin
            lowest[index]    = 1.0e30;
            highest[index]   = -1.0e30;
            positives[index] = 0;
        end
        for (entry = 0; entry < HISTORIES; entry = entry + 1)
            slots[entry] = 0;

        // x^7 + x^6 + 1 or x^15 + x^14 + 1 in Fibonacci form, seeded with
        // ones, as the transistor bench's PRBS7 source, and started at bit
        // offset of the sequence as scripts/pattern.tcl starts it
        mask        = (1 << pattern) - 1;
        state       = mask;
        for (skip = 0; skip < offset; skip = skip + 1)
            state = ((state << 1) | (((state >> (pattern - 1)) ^ (state >> (pattern - 2))) & 1)) & mask;
        history     = 0;
        sign        = 0;
        anchor      = -1;
        taken       = 0;
        level       = IMEAN_A;
        offset_low  = 1.0e30;
        offset_high = -1.0e30;

        // Bits, one step at a time. The stream runs MAX_LATENCY bits past the
        // last measured slot, so that the crossings of the last measured bit
        // are there at any latency. Those bits add nothing to the eye.
        for (slot = 0; slot < PREAMBLE_BITS + bits + MAX_LATENCY; slot = slot + 1) begin
            // A run of run_bits ones after the first run_after bits, the
            // sequence going on after it where it stopped
            if (slot >= run_after && slot < run_after + run_bits)
                bit_value = 1;
            else begin
                bit_value = (state >> (pattern - 1)) & 1;
                state     = ((state << 1) | (bit_value ^ ((state >> (pattern - 2)) & 1))) & mask;
            end
            history   = ((history << 1) | bit_value) & (HISTORIES - 1);
            previous  = level;
            level     = bit_value ? IMEAN_A + SWING_A / 2.0 : IMEAN_A - SWING_A / 2.0;
            measured  = slot >= PREAMBLE_BITS && slot < PREAMBLE_BITS + bits;
            if (measured) begin
                slots[history] = slots[history] + 1;
                if (dut.correction < offset_low)
                    offset_low = dut.correction;
                if (dut.correction > offset_high)
                    offset_high = dut.correction;
            end

            index = history;
            for (phase = 0; phase < steps; phase = phase + 1) begin
                @(negedge clock);
                sample = out;
                if (measured) begin
                    if (sample < lowest[index])
                        lowest[index] = sample;
                    if (sample > highest[index])
                        highest[index] = sample;
                    if (sample > 0.0)
                        positives[index] = positives[index] + 1;
                end
                index = index + HISTORIES;
                if (wave != 0)
                    $fdisplay(wave, "%.6e %.9e", (slot * period + phase * STEP_PS) * 1.0e-12, sample);
                if (trace != 0 && taken % trace_steps == 0)
                    $fdisplay(trace, "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e",
                              (slot * period + phase * STEP_PS) * 1.0e-12, photocurrent,
                              dut.sink, dut.tia_out, dut.la1_out, dut.correction, dut.la4_out,
                              sample);

                // Crossing, as scripts/eye.tcl finds it: interpolated between
                // two samples of opposite sign, or at the first of a run of
                // exact zeros
                position = slot + phase / real'(steps);
                here     = sample > 0.0 ? 1 : (sample < 0.0 ? -1 : 0);
                if (here != 0) begin
                    if (sign != 0 && here != sign) begin
                        if (anchor == taken - 1)
                            crossing_at.push_back(anchor_position + (position - anchor_position)
                                                  * anchor_value / (anchor_value - sample));
                        else
                            crossing_at.push_back(anchor_position + 1.0 / steps);
                    end
                    sign            = here;
                    anchor          = taken;
                    anchor_position = position;
                    anchor_value    = sample;
                end
                taken = taken + 1;

                // Linear edge, taken at the middle of the step
                if (phase < edge_steps)
                    photocurrent = previous + (level - previous) * (phase + 0.5) / edge_steps;
                else if (phase == edge_steps)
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
        if (wave != 0)
            $fclose(wave);
        if (trace != 0)
            $fclose(trace);
        if (best_phase < 0)
            $fatal(1, "eye_tb: %0d bits hold no ones and zeros at any latency", bits);

        // Jitter over the crossings between the sampling instants of the
        // last preamble bit and the last measured bit
        first_instant = PREAMBLE_BITS - 1 + best_latency + best_phase / real'(steps);
        last_instant  = PREAMBLE_BITS + bits - 1 + best_latency + best_phase / real'(steps);
        phase_spread(first_instant, last_instant, jitter, count);

        if ($value$plusargs("crossings=%s", path)) begin
            file = $fopen(path, "w");
            if (file == 0)
                $fatal(1, "eye_tb: cannot write %s", path);
            foreach (crossing_at[entry])
                $fdisplay(file, "%.6f", crossing_at[entry]);
            $fclose(file);
        end

        $display("period_ps = %0d", period);
        $display("eye_mv = %.4f", best_opening * 1.0e3);
        $display("bit_errors = %0d", best_errors);
        $display("bits = %0d", bits);
        $display("phase_ps = %0d", best_phase * STEP_PS);
        $display("latency_bits = %0d", best_latency);
        $display("offset_min_mv = %.4f", offset_low * 1.0e3);
        $display("offset_max_mv = %.4f", offset_high * 1.0e3);
        $display("jitter_ui = %.4f", jitter);
        $display("crossings = %0d", count);
        $finish(0);
    end

// -----------------------------------------------------------------------------
// Jitter
// -----------------------------------------------------------------------------
    // Smallest arc of the unit circle that holds the phases of the crossings
    // in [first, last), one less the widest gap between neighbours, or 1
    // when there is no crossing. The widest gap of n phases is at least
    // 1/(n - 1) of their range, so with n buckets over that range it lies
    // between neighbouring filled buckets, and no sort is needed.
    real phases [];
    real bucket_low [];
    real bucket_high [];

    task automatic phase_spread(input real first, input real last, output real spread,
                                output integer count);
        integer entry, bucket;
        real    phase, least, largest, widest, previous;
        count = 0;
        phases = new[crossing_at.size()];
        foreach (crossing_at[entry])
            if (crossing_at[entry] >= first && crossing_at[entry] < last) begin
                phases[count] = crossing_at[entry] - $floor(crossing_at[entry]);
                count = count + 1;
            end

        least   = 0.0;
        largest = 0.0;
        if (count > 0) begin
            least   = phases[0];
            largest = phases[0];
        end
        for (entry = 1; entry < count; entry = entry + 1) begin
            if (phases[entry] < least)
                least = phases[entry];
            if (phases[entry] > largest)
                largest = phases[entry];
        end

        if (count == 0)
            spread = 1.0;
        else if (largest == least)
            spread = 0.0;
        else begin
            bucket_low  = new[count];
            bucket_high = new[count];
            for (bucket = 0; bucket < count; bucket = bucket + 1) begin
                bucket_low[bucket]  = 2.0;
                bucket_high[bucket] = -1.0;
            end
            for (entry = 0; entry < count; entry = entry + 1) begin
                phase  = phases[entry];
                bucket = $rtoi((phase - least) / (largest - least) * count);
                if (bucket >= count)
                    bucket = count - 1;
                if (phase < bucket_low[bucket])
                    bucket_low[bucket] = phase;
                if (phase > bucket_high[bucket])
                    bucket_high[bucket] = phase;
            end
            widest   = 1.0 + least - largest;
            previous = least;
            for (bucket = 0; bucket < count; bucket = bucket + 1)
                if (bucket_high[bucket] >= 0.0) begin
                    if (bucket_low[bucket] - previous > widest)
                        widest = bucket_low[bucket] - previous;
                    previous = bucket_high[bucket];
                end
            spread = 1.0 - widest > 0.0 ? 1.0 - widest : 0.0;
        end
    endtask

endmodule
