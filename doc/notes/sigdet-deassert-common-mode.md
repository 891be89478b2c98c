# Detector deassert level spread by the references' common modes

With 1 um bias mirrors and 1 um-wide reference loads, five mismatch samples at tt gave deassert levels from 8.38 to 10.47 uA p-p (nominal 8.97) and deassert-to-assert ratios from 1.42 to 1.93, while the assert levels stayed within 5.42 to 5.91 uA p-p. DET_HI compares the signal rectifier, which is biased at the assert reference's common mode, with the deassert reference's own rectifier, so any difference between the two references' output common modes moves the deassert level. In the cell alone that difference was 4.3 mV (one sigma, 20 samples), about 0.3 uA p-p at the deassert level.

Every bias mirror now has L = 4 at the same W/L, and the references' second-stage loads are twice as wide at the same value. A first try with 4 um reference tails mirrored from a 2 um diode drew 28% more current than the design (reference common mode 1.045 V against 1.181 V for the signal preamplifier), because the longer device has the lower threshold, so the diode was made 4 um long as well. The common-mode difference is now 2.4 mV (one sigma, 20 samples).

The figures come from the sigdet bench at tt with five samples and from an operating point of the cell alone with 20 samples, schematic, outside sign-off.
