# Detector coupling bias off by 32 mV

The coupling resistors of the signal rectifier were first tied to a replica of the preamplifier's output common mode: five stage-2 load units carrying 20 uA from a mirror. At tt the replica sat at 1.347 V while the reference's outputs sat at 1.379 V. The rectifier follows its input common mode one for one, and its level moves by about five times la2's amplitude, so the 32 mV error stood for about 6 mV at la2, a quarter of the assert level. The replica's mirror worked at 1.35 V of drain voltage against 0.5 V for the tails it copied.

The coupling resistors now go to the mid-point of two 320 kohm resistors across the assert reference's outputs, so the signal rectifier sits at exactly the common mode of the reference rectifier that DET_LO compares it with. The same pair loads the deassert reference. The pair costs each reference about 2% of gain, which the ladder absorbs.

The figures come from an operating point of the sigdet cell alone at tt on the schematic, outside sign-off.
