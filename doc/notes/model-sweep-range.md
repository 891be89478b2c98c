# Model sweep range below 333 MHz

The model's first sine sweep held the 50 MHz reference and whole-picosecond periods from 3000 ps (333 MHz) to 331 ps in steps of 1%. A chain slower than 333 MHz would find its -3 dB point between 50 MHz and the first swept point, and the linear interpolation across that gap would place it far off. The planted pair-length fault makes such a chain (298.6 MHz on the transistors at tt).

The bench now sweeps in two passes: 5% steps from 100 MHz to 3.3 GHz to find the bracket, then 0.25% steps across it, each with the 50 MHz reference. On the parameters of a model bench fit at tt (scratch run of scripts/model_bench.tcl on the extracted TIA, before the later fixes of la1's swing), the pair of sweeps took 11 s of Icarus against 21 s for the single fine sweep, and read 1059.33 MHz against 1059.34 MHz.

Covered by the fault run of the model bench in the design review's model findings.
