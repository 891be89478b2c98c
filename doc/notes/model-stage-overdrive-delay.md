# Overdrive-dependent delay of the limiting stages

With its loops and stages mended, the model reads 0.246 UI of jitter at a 200 uA mean in acquisition, on the 600 bits after the seed of 2^15-1, where the transistors read 0.290 UI, and 0.236 against 0.263 UI at 10 uA (`make model-jitter`, build/model_jitter). The agreement of 0.03 UI is met at 10 uA and in tracking, and missed by 0.044 UI at 200 uA.

The crossings of the two chains part between la2's input and la4. On that stretch the spread of la2's input crossings is 0.157 UI on transistors and 0.191 UI in the model at 200 uA (0.143 and 0.161 UI at 10 uA), and the spread at la4 is 0.289 against 0.247 UI. la2 to la4 were run alone in a scratch copy of the block deck, with la2 driven by the transistor chain's own la2 input over 120 ns of the stretch at 10 uA and la3 and la4 loaded as in the chain. la4's crossings came out within 2 ps of the chain's. The delay of each stage depends on the edge and on how far the stage was driven. la3, whose input sits at +147 and -66 mV on that stretch, takes 135 to 140 ps on falling edges and 78 to 94 ps on rising ones. The model's stages take 58 to 62 ps each on the same input without their slew, and with it la4 alone turns unequal.

A gain section with a static limit and a slew limit on its output has no state that remembers how deep the stage was driven, which the transistor stage keeps in its tail node and its loads. Limiting the slew of the section's own output, ahead of the limit, gives the model such a memory: it then reads 0.251 and 0.262 UI in acquisition, but 0.051 and 0.052 UI in tracking, where the transistors' 0.028 and 0.030 UI are the chain's own intersymbol interference, so it was not taken (scratch runs at a 25 ps step with the parameters of the model bench at each mean). The model was not given one, because its form would have to be fitted from the stage's own transients, and no figure of it could be checked in this work. The 200 uA case stays open, with its best value of 0.246 UI against 0.290 UI.
