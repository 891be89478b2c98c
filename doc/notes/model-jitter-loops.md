# Model jitter half the transistors' on 2^15-1

On the 600 bits after the seed of 2^15-1 (stream from 1600 bits ahead of the seed, 20 uA p-p, 100 ps edges, loops in acquisition), the model read 0.137 UI of jitter at a 10 uA mean with the committed tt parameters, where the tracking bench on transistors reads 0.263 UI (0.290 UI at 200 uA). The comparison of the two chains' inner nodes on that stretch (the tracking bench with v(xdut.tia_p) - v(xdut.tia_n), la1, la2, la4, the offset loop's filter and the IN sink saved, in a scratch copy of the deck) showed the TIA's output and the sink within about 0.7 uA of each other, but four differences in how the loops and stages were modelled.

| Part | Model before | Transistors | Model now |
|---|---|---|---|
| Limiting stage, DC transfer | tanh at the small-signal gain; la4 settled at -0.33 V for -33 mV at la2's input | gain rises from 2.26 to about 4 before it limits; la4 at -0.54 V for the same input | tanh(u (1 + a u^2)/(1 + b u^2)), a and b fitted to each stage's DC sweep |
| Offset loop | integrator at the corner | gain 21 behind a pole near 25 kHz (la1's response with the loop closed) | finite gain and pole, corner kept |
| Dark-current loop | integrator at the corner (unity 0.46 MHz) | integrator behind a pole near 1.7 MHz, unity 0.62 MHz, TIA response peaking 1.24 at 1.6 MHz | integrator behind the fitted pole, corner kept |
| Limiting stage, slew | unbounded (la4 at 6.6 V/ns on the stretch) | 3.0 to 3.7 V/ns for la2 to la4 on a step through the chain | output slew limited to the fitted rate |

The offset loop senses la4, and a stage that limits harder gives a larger mean at la4 for the same unbalanced stretch, so the loop wanders further. With the tanh limit the model's la4 mean over 100 ns windows was a third to two thirds of the transistors'. Each loop's filter is now fitted from the loop gain T = 1/h - 1 of the block's own response h with the loop closed (the TIA for the dark-current loop, la1 for the offset loop), each stage's shape from its DC sweep at 10 mV steps, and each stage's slew from a transient of steps of +-0.3 V at la1's input through the chain, all in the model bench at the corner and mean of the run. The tracking corners come from the same two blocks with the track bridge held high.

At tt with the parameters fitted at each mean, the model now reads 0.236 UI at 10 uA and 0.246 UI at 200 uA in acquisition, and 0.029 and 0.031 UI in tracking, against 0.263, 0.290, 0.028 and 0.030 UI on transistors (`make model-jitter`, build/model_jitter). The 200 uA acquisition case still misses by 0.044 UI (design note "Overdrive-dependent delay of the limiting stages").
