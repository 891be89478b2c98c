# Detector preamplifier bandwidth

The signal preamplifier of the first cut reached only 349 MHz at tt and 331 MHz at the slow corner. Its second stage drove 6.4 kohm loads, and each output also carried a 320 kohm common-mode tap, whose poly puts about 6 fF at each end, and, through the coupling capacitor, the rectifier's 4/1 follower gates of about 22 fF. A PRBS at 1 Gb/s then lost part of every short bit before the rectifier, and that loss moves with the corner while the DC reference does not see it.

The common-mode tap left the signal path (note "Detector coupling bias off by 32 mV"), the rectifier followers are now 4/0.5, and the second stage runs at 200 uA into 4.2 kohm. The first stage runs at 60 uA. The preamplifier's bandwidth is now 697 MHz at tt, 548 MHz at the slow corner and 849 MHz at fast_hot, with a gain of 12.9 at tt and an input load of 10.7 fF.

The figures come from an AC deck of the sigdet cell alone on the schematic, at the five corners, outside sign-off.
