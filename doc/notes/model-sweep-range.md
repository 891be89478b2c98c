# Model sweep range below 333 MHz

The model's first sine sweep held the 50 MHz reference and whole-picosecond periods from 3000 ps (333 MHz) to 331 ps in steps of 1%. A chain slower than 333 MHz would find its -3 dB point between 50 MHz and the first swept point, and the linear interpolation across that gap would place it far off. The planted pair-length fault makes such a chain (298.6 MHz on the transistors at tt).

The bench now sweeps in two passes: 5% steps from 100 MHz to 3.3 GHz to find the bracket, then 0.25% steps across it, each with the 50 MHz reference. The pair of sweeps takes 11 s of Icarus at tt against 21 s for the single fine sweep, and reads 1059.33 MHz against 1059.34 MHz on the same parameters.

Covered by the fault run of the model bench in the design review's model findings.
