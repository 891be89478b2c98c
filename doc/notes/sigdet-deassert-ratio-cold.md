# Detector deassert ratio at the cold corner

With deassert taps at 1.5 times the assert taps (12 and 8 units), the deassert-to-assert ratio read 1.42 at the cold corner and 1.42 at tt, against a floor of 1.4. The preamplifier's gain is highest at the cold corner (17.9 at 10 MHz against 8.9 at fast_hot), so at the deassert level its second stage runs near full scale. There the DC reference compresses more than the PRBS signal, whose short bits stay below their full amplitude, and the deassert level comes out low.

The deassert taps now sit at 13, 18, 26 and 37 units against assert taps of 8, 11, 16 and 23, a ladder ratio of 1.625. The ratio now reads 1.54 to 1.65 over the five corners.

The figures come from the sigdet bench at each corner, schematic, outside sign-off.
