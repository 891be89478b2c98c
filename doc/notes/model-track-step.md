# Time step of the model's tracking runs

The tracking_model figures need the model on a whole period of 2^15-1 and a window more, about 35,000 bits with the history ahead of the seed, at every corner of the model bench. At the 1 ps step of the model's long eyes that is about 20 minutes, against about 90 s that the bench can add in CI.

The step was checked on the 600 bits after the seed of 2^15-1 at tt (parameters of the model bench at each mean), at 1 ps against 25 ps, with the eye testbench. The figures are listed in the following table.

| Mean, loops | Jitter at 1 ps (UI) | Jitter at 25 ps (UI) | Eye at 1 ps (mV) | Eye at 25 ps (mV) |
|---|---|---|---|---|
| 100 uA, tracking, before the stages' slew | 0.0352 | 0.0348 | 495.1698 | 495.1698 |
| 10 uA, acquisition, before the stages' slew | 0.1846 | 0.1844 | 494.8634 | 494.8639 |
| 10 uA, acquisition | 0.2364 | 0.2341 | 494.8926 | 494.8919 |
| 200 uA, acquisition | 0.2457 | 0.2443 | 494.7759 | 494.7764 |

Every jitter figure agrees within 0.0023 UI and every eye within 0.001 mV, against the 0.005 UI and 1 mV allowed. A step of 50 ps moved the tracking jitter by 0.0025 UI and was not taken. The tracking runs of the model bench use 25 ps, and the whole sequence then takes about 55 s at tt. The long eyes and the jitter record keep 1 ps.
