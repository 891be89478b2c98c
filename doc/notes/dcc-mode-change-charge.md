# Change of mode charging the hold capacitor

The first tracking mode cut the tail current and switched the mirror's source resistors from 150 kohm to 1.5 Mohm. Going to tracking, ota_d rose from 0.95 to 1.2 V because the mirror's source-gate voltage falls with its current, and M2 copied the current that charged ota_d's gate capacitance into SINK_G. With a flat 10 uA input SINK_G rose 5.7 mV within 1 us, which is about 3.5 uA at the IN sink, and la4 moved by 133 mV before the slow loop pulled it back over several microseconds.

The tracking resistors are now 3 Mohm, sized so that the larger drop across them makes up for the smaller source-gate voltage and ota_d ends within 30 mV of its acquisition value at every corner (29 mV at fast). The mirror devices are lvt W 12 L 2, whose source-gate voltage moves by 0.13 to 0.15 V over the tenfold current change at every corner, against 0.16 to 0.21 V for W 6 L 5. SINK_G now dips 1.75 mV and recovers, the TIA output moves by at most 1.15 mV and la4 by 42 mV.

The figures come from transients of the eye bench's deck at tt with no modulation (ipp 0) and the mode change at 60 ns (extracted TIA, other blocks schematic), run outside sign-off. The mode change bench holds the same change under PRBS7.
