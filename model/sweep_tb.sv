// -----------------------------------------------------------------------------
// sweep_tb.sv   Small-signal sine sweep of the chain's transimpedance
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module sweep_tb;

// -----------------------------------------------------------------------------
// Chain parameters, set with -P
// -----------------------------------------------------------------------------
`include "chain_parameters.svh"

// -----------------------------------------------------------------------------
// Stimulus and measurement
// -----------------------------------------------------------------------------
    parameter real    IMEAN_A     = 100.0e-6;
    parameter real    AMPLITUDE_A = 10.0e-9;
    parameter integer SETTLE_PS   = 4000;
    parameter integer MEASURE_PS  = 1000;

    localparam real    PI      = 3.14159265358979323846;
    localparam integer STEP_PS = 1;

    logic clock = 1'b0;
    logic track = 1'b0;
    real  photocurrent = IMEAN_A;
    real  out;

    `include "chain_instance.svh"

    // A step of 1 ps. The chain updates at the rising edge, and the
    // testbench samples and drives at the falling edge.
    always #0.5 clock = ~clock;

    // Each period settles for SETTLE_PS and two periods, then correlates the
    // output with sin and cos over whole periods lasting at least MEASURE_PS.
    // The drive starts as a cosine at its peak, because a sine started from
    // zero leaves the loop integrators a slowly decaying offset that leaks
    // into the correlation at long periods.
    initial begin : sweep
        string  path;
        integer file, found, period, settle, measured, step, points;
        real    phase, sine_sum, cosine_sum, amplitude;

        if (!$value$plusargs("periods=%s", path))
            $fatal(1, "sweep_tb: no +periods=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sweep_tb: cannot open %s", path);

        points = 0;
        forever begin
            found = $fscanf(file, "%d", period);
            if (found == -1)
                break;
            if (found != 1 && $feof(file))
                break;
            if (found != 1)
                $fatal(1, "sweep_tb: %s holds a token that is no period", path);
            if (period < 4)
                $fatal(1, "sweep_tb: period %0d ps is under 4 steps", period);

            settle   = SETTLE_PS > 2 * period ? SETTLE_PS : 2 * period;
            measured = period * ((MEASURE_PS + period - 1) / period);
            sine_sum   = 0.0;
            cosine_sum = 0.0;
            for (step = 0; step < settle + measured; step = step + 1) begin
                @(negedge clock);
                phase = 2.0 * PI * (step % period) / period;
                if (step >= settle) begin
                    sine_sum   = sine_sum + out * $sin(phase);
                    cosine_sum = cosine_sum + out * $cos(phase);
                end
                photocurrent = IMEAN_A + AMPLITUDE_A * $cos(phase);
            end

            amplitude = 2.0 / measured * $sqrt(sine_sum * sine_sum + cosine_sum * cosine_sum);
            $display("period_ps = %0d gain_ohm = %.9g", period, amplitude / AMPLITUDE_A);
            points = points + 1;
        end
        $fclose(file);

        if (points == 0)
            $fatal(1, "sweep_tb: %s holds no period", path);
        $finish(0);
    end

endmodule
