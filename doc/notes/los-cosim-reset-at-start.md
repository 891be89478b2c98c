# Reset missed at the start of co-simulation

With the first version of the wrapper's level hold, the co-simulation deck (tests/cases/cosim/los_ctrl.sp, outside sign-off, no corner) held RST_N low from the start, yet LOS read 0 V until the first clock edge at 12.6 ns, where the flops saw the reset. A bench that holds CLK still would have run with LOS, sq and track never reset.

ngspice sets the d_cosim inputs before time 0, so the wrapper's process that follows the input vector saw no event, and the low RST_N never reached the logic. The wrapper now also takes the inputs once at time 0, after every process waits. The deck then reads LOS at 1.8 V and sq and track at 0 V at 5 ns, before any clock edge, which tests/unit/los_cosim.test holds.
