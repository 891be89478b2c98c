# Offset loop high-pass in la1's fitted section

la1's own AC run keeps the offset loop closed, because the loop's injection sits on la1's outputs. Its response therefore falls below the loop's corner, 0.29 to 0.96 MHz over the corners at a 100 uA mean. The section fit starts at 20 MHz, where the loop's magnitude has recovered, but its phase still leads by 1 to 3 degrees. Fitted with that lead left in, a synthetic stage (gain 2.3, zero 1.3 GHz, pole pair 1.45 GHz with q 0.62) came back with its zero 5.2% low and its pole pair 2% low.

The bench now measures the loop's corner first, where la1's magnitude falls 3 dB below its 50 MHz value, and divides its first-order high-pass out of the response before the fit. The model adds the same high-pass back as the offset loop. The TIA's response is treated the same way with the dark-current loop's corner. The same synthetic stage then comes back within 1%.

Covered by fit-stage-under-loop and fit-loop-left-in in tests/unit/model_fit.test.
