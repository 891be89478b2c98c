# Detector held high by a step of the mean

With the signal's coupling at 1 MHz (0.5 pF and 320 kohm), LOS set 0.503 us after the light went from 200 uA to dark while tracking at tt, against 0.5 us. The chain saturates at once, and the preamplifier's output jumps to its full scale. The coupling passes that jump, and the rectified level stays above the assert reference until the coupling has let most of it decay, about 0.25 us. The logic then needs its synchroniser and 8 clock periods more.

The coupling resistors are now 213 kohm, a 1.5 MHz corner, which lets the jump decay a third sooner. PRBS7's lowest line lies at 7.9 MHz, so the levels do not move. LOS now sets 0.428 us after the step at tt.

Found in the step_down bench at tt, extracted TIA with the other blocks from the schematic, outside sign-off.
