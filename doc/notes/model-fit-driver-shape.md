# Driver's limit shape at the slow and cold corners

With the stages' limit shaped from their DC sweeps, `signoff sim signoff/krait_rx.toml model --corner slow,cold,fast,fast_hot --samples 0 -j 1` stopped at slow and cold, where the driver's fit gave a = -0.773, b = -0.751 and a = -0.648, b = -0.642, and the model_agreement row gave no value there. The driver limits a little more softly than tanh at those corners, and the free least-squares fit put both coefficients below zero, where the limit would turn back at large inputs.

The fit now keeps a pair only if the limit rises at every input (both coefficients not negative, and 1 + (3a - b) u^2 + a b u^4 > 0), and otherwise takes the best a with b = 0. The driver then gets a = 0.040 at slow and 0.019 at cold, with b = 0. Covered by shape-fallback in tests/unit/model_fit.test, on the driver's own sweep at slow.
