# Detector rectifier in its square-law region at fast_hot

With 2/0.5 followers at 10 uA and a preamplifier gain of 9.3 at tt, 10 uA p-p gave 114 mV of rectified level at tt but only 26 mV at fast_hot, and 5 uA p-p only 7 mV there. At fast_hot the preamplifier's gain is 6.4 and la2 carries 2.6 mV per uA p-p, so the followers saw about +-80 mV and stayed near their square-law region, where a few mV of follower or comparator mismatch shift the level by 10% or more.

The followers are now 4/0.5 at 5 uA, closer to weak inversion, so that the larger input takes the current at a smaller difference, and the preamplifier's gain rose to 12.9 at tt (8.9 at fast_hot) with longer first-stage loads. At fast_hot 16 uA p-p now gives 119 mV of level and the assert reference sits 39 mV above the level with no modulation.

The figures come from a staircase of PRBS7 amplitudes through the chain at each corner and from the sigdet bench at fast_hot, schematic, outside sign-off.
