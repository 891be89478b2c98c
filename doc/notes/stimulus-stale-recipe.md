# Mean-step stimulus left from an older recipe

The step_down bench at tt read no LOS at all after the light went: the measure of LOS rising after 1.6 us found nothing. Its stimulus in build/stim was still the 2800-bit stream of an earlier recipe, because the stimulus rules depended on the pattern scripts only, so a change of the bit count or of the step in the Makefile rebuilt nothing. The light went out later than the deck assumed.

Every stimulus rule now depends on the Makefile too. With the stream rebuilt, LOS set 0.428 us after the step at tt. A clean clone was never affected.

Found in the step_down bench at tt in a working tree, extracted TIA with the other blocks from the schematic, outside sign-off.
