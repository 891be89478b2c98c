# Floor clamp leaking into the tracking loop

In tracking the dark-current loop still settled 2.7 mV off balance at a 10 uA mean and 0.04 mV at 200 uA. The clamp SINK_G sat only 0.16 V above the floor at the 10 uA operating point, and M11 leaked 7 nA into it. In acquisition the transconductor reads 7 nA as 0.3 mV, but the tracking transconductance is about 2.8 uS, so the same leakage became 2.7 mV, or 0.14 uA at IMON.

M11 is now 4 um long and the replica current half as large (1.5 uA), which moves the floor down and the leakage under 1 nA. The tracking offset is 0.36 mV at the typical corner and at most 0.69 mV over the five corners, and power-up still settles within 6.95 us at worst (slow, 200 uA).

The figures come from the imon bench at the five corners with track 1, and the startup bench at the five corners (extracted TIA, other blocks schematic), run with `signoff sim` outside sign-off.
