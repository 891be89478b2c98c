# Active-inductor gate resistor peaking

With a 0.5 x 4 um res_high_po gate resistor, each la stage peaked 1.3 to 1.6 dB and the chain 5.6 dB, which would have shown as overshoot and jitter in the eye.

The gate resistor is now 0.5 x 1.5 um (1.7 kohm), which leaves about 1 dB of peaking in the chain at a small cost in bandwidth.

The figures come from block benches of the schematic, run while the cell was designed, outside sign-off.
