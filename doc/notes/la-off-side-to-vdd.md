# Switched stage's off side rising to VDD

When a stage switches fully, its off side still receives the bleed current, and the NMOS active-inductor load cannot sink it. The node then rises to VDD instead of VDD less a threshold, and the following pair enters triode at 1.62 V and -20 C.

A 1.01 kohm res_high_po now joins each stage's two outputs and carries the off side's bleed current, which bounds the swing. With it the stage gain is still 2.48, because the bleeds carry two thirds of each half's current, and at the cold corner the off side rises to about 1.41 V. A res_generic_po in the same place drifts less with temperature but gave a gain of 2.2, so it was not used.

The figures come from block benches of the schematic, run while the cell was designed, outside sign-off.
