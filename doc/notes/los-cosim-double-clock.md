# Logic clocked twice an edge in co-simulation

The first run of the co-simulation deck (tests/cases/cosim/los_ctrl.sp, ngspice with d_cosim and Icarus, outside sign-off, no corner) cleared LOS 125 ns after det_hi rose, 5 clock periods in place of 10, and raised track 500 ns after LOS cleared in place of 1 us.

The adc_bridge reports an unknown state while its input lies between in_low and in_high (0.6 and 1.2 V in the deck). In Verilog a change from 0 to x and one from x to 1 are both rising edges, so each edge of CLK clocked the logic twice.

rtl/los_ctrl_cosim.sv now keeps each input bit at its last known level while the bridge reports unknown. The same deck then gives 10 periods from det_hi to LOS and 40 periods from LOS to track, which tests/unit/los_cosim.test holds.
