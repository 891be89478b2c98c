# TIA cascode node too low

With 6.9 kohm under the cascode replica, the cascode source sat at 0.31 V. The input device kept only 0.14 V of Vds - Vdsat, while the cascode had 0.50 V to spare.

The replica resistor is now 9.4 kohm, which puts the cascode source near 0.41 V and gives margins of 0.24 V (input) and 0.39 V (cascode) at the typical corner.

The figures come from block benches of the schematic, run while the cell was designed, outside sign-off.
