# Detector reference compressed at the deassert level

In the first cut the reference preamplifiers copied the signal preamplifier's W/L at long channels (66/1 and 20/2 against 10/0.15 and 4/0.4) and ran at the same currents. Long devices give more gm at the same W/L, so the reference had 1.5 times the signal's gain (16.9 against 11.4 at 10 MHz, tt), and its second stage, with a full scale of +-0.64 V, saturated. A code-0 ladder step of 30.8 mV gave 0.46 V at its output, and the deassert step, 1.5 times larger, gave only 1.26 times that output, so the two levels no longer kept the ladder's ratio.

The reference's first stage is now 56/1.4, and its second stage runs at a quarter of the signal's current with a quarter of its W/L (10/4.8) and four load units in series. The signal's second stage runs at 200 uA into 4.2 kohm loads, a full scale of +-0.84 V. The reference now has 1.33 times the signal's small-signal gain, and that ratio stays within 1.31 to 1.35 from 1.62 to 1.98 V at tt.

The figures come from scratch decks of the sigdet cell alone on the schematic, with the reference's gates moved onto the signal inputs, outside sign-off.
