# Dark-current loop corner near its floor

With 110 kohm of degeneration in the error transconductor, the loop crossed unity at 0.30 MHz at the typical corner, too close to the 0.25 MHz floor for the slow corner.

The degeneration is now 55 kohm, which puts the unity-gain frequency between 0.37 and 0.69 MHz over the corners and both means (block bench, schematic).

The figures come from block benches of the schematic, run while the cell was designed, outside sign-off.
