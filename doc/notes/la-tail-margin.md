# la1 tail margin at the cold corner

With la1's input at 0.8 V and a 1000 um tail, the tail kept only 46 mV of Vds - Vdsat at the cold corner (block bench with an ideal input source).

The tail is now 1600 um at L = 0.5 um (2 uA/um), which gives 56.5 mV in that bench. In the chain the TIA outputs sit near 1.02 V at the cold corner, so la1's tail has far more room there.

The figures come from block benches of the schematic, run while the cell was designed, outside sign-off.
