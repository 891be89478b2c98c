# Offset loop gain too low

The transconductor alone gave a DC loop gain of only 3.2, which left 5 mV of a 20 mV input offset uncorrected, too near the +/-14 mV of the smallest signal. A larger pair would have loaded la1's outputs.

A resistor-loaded preamplifier (gain about 3.3) now sits ahead of the low-pass, with the filter resistor raised to about 500 kohm and the capacitor to about 2.6 pF to keep the loop's unity gain near 0.56 MHz. The loop gain is 10 at the typical corner, and a 20 mV offset at la1's input leaves 1.9 mV (block bench).

The figures come from block benches of the schematic, run while the cell was designed, outside sign-off.

With la4 inside the loop the capacitor is now 5.8 pF, as the note "Limiters stop limiting at fast_hot" describes.
