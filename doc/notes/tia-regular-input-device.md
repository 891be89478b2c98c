# TIA input device of regular threshold

A regular nfet_01v8 of 60/0.15 needed 0.89 V of Vgs for 2 mA. The feedback lifts the outputs 0.2 V above the inputs, so they sat near 1.1 V, and the 500 ohm load had too little drop left for an amplifier gain near 8.

The input and cascode devices are now nfet_01v8_lvt of the same size. At 2 mA the input runs at a Vgs of 0.78 V with a gm of 20 mS, and the outputs sit near 0.98 V at the typical corner.

The figures come from block benches of the schematic, run while the cell was designed, outside sign-off.
