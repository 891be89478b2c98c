# Dark-current loop too slow for a step of the mean

When the light stepped from dark to a 200 uA mean with 20 uA p-p, the chain stayed saturated for about 1.1 us at tt. The dark-current transconductor's 5.5 uA tail can slew the sink gate's hold capacitor by only about 0.32 V/us, and the gate must move by some 0.35 V. Meanwhile the offset loop saw la4 held at one rail and wound its own correction up, so after LOS fell the eye read -2.7 mV with 163 bit errors at tt and 271 at slow in the step_up bench.

A slew boost now sits beside the transconductor. Its split pair with 18 kohm between the sources adds current into or out of the sink gate only while the filtered TIA output lies more than about 50 mV from balance, so at balance it is off and moves neither the loop corner nor the offset. It is switched off in tracking, where the loop keeps its own slew. The step_up bench now reads an eye of 491 mV at tt and 512 mV at slow with no bit error, and the startup bench settles in 2.6 us at tt (10 uA) against up to 6.95 us before.

Found in the step_up bench at tt and slow, extracted TIA with the other blocks from the schematic, outside sign-off.
