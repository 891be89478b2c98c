# Dark-current tracking corner only seven times lower

The first tracking mode switched a reference nine times the size of M7 in beside it, which cuts the tail of the error transconductor tenfold. The loop's unity-gain frequency fell from 0.534 to 0.0747 MHz at the typical corner with a 10 uA mean, a ratio of 7.1 in place of 10, and the fast corner would have ended above the 100 kHz tracking budget.

The pair runs near weak inversion at 1.6 uA and goes deeper at a tenth of that, so its gm/Id rises by about a quarter when the tail falls. M6 is now 11.5 times M7, a tail ratio of 12.5, which puts the tracking corner between 36 and 90 kHz over the five corners and both means, against 0.39 to 0.82 MHz in acquisition.

The figures come from the dcc_loop bench at tt with track 0 and 1 (extracted TIA, other blocks schematic), run with `signoff sim` outside sign-off.
