# Slow offset left by a sine started from zero

The model's sine sweep first drove the photocurrent as a sine started from zero. Both loops are integrators, so a drive that starts at zero with a rising slope leaves them a net charge, which decays at their corners (0.3 to 1 MHz) and lasts far longer than the few periods that the sweep settles. At the 50 MHz reference period that slow offset leaked into the sin and cos correlation and put an error of 3e-4 into the reference gain, and with it into every point of the sweep.

The drive now starts at its peak, as a cosine, whose integral over each whole period is zero from the first step. The error of the 50 MHz gain fell to 6e-6 against the closed form of the same chain, and the model's -3 dB point lies within 0.002% of the closed form.

Measured with the sweep testbench on the typical parameter set of tests/cases/model (model only, no transistor run), and covered by the closed-form sweeps of tests/unit/model.test.
