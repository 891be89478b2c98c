# Long benches at a 50 ps step

The tracking, step_up and step_down benches simulate 5.6, 3.5 and 2.2 us. At the eye bench's 20 ps maximum step they took 21, 13 and 8 minutes a run under a full sign-off load, about 84 core-minutes of a whole CI run that came to 235 core-minutes on 8 cores, where the plan allows about 93 on this machine.

The three benches now run at a 50 ps maximum step, the check that the eye bench's step went through. At tt the tracking bench read an eye of 507.55 against 508.11 mV and a jitter of 0.0433 against 0.0432 UI, the step_up bench 490.49 against 490.85 mV and 0.4173 against 0.4181 UI, both with no bit error, and the step_down bench the same LOS time (0.428 us) and return to acquisition (25 ns). Each run took about half the time. The LOS bench keeps its 20 ps step, which the plan sets for it.

Found in the sign-off run of the whole project on this machine, and compared by single runs at tt on the extracted TIA with the other blocks from the schematic.

The step_up bench was then cut from 3.5 to 2.5 us, which still runs 0.75 us past the change to tracking. It read the same eye (490.49 and 511.09 mV), jitter (0.4173 and 0.5163 UI) and bit errors (none) at tt and slow. A levels bench with its ramp cut from 1.2 to 0.6 us was tried and kept out: its deassert-to-assert ratio read up to 1.6% higher (1.480 against 1.464 at slow), which errs towards passing.
