# krait-rx long eyes of the real-number model

Every figure here comes from the real-number model of the receiver chain (model/krait_rx.sv) in Icarus, not from transistors. The photocurrent has a mean of 100 uA and 20 uA p-p with linear 100 ps edges, as in the transistor eye bench. The eye opening is the vertical opening at the best sampling phase and bit latency, and bit errors are counted there with ones decided as positive.

The parameters were read from `build/model_fit/spec/model/tt/model_params.txt`, and the record was written by `tclsh scripts/model_eye.tcl build/model_fit/spec/model/tt/model_params.txt doc/model_eye.md build/model_eye`.

## 1 Eyes at 1 Gb/s

The long eyes at 1 Gb/s are listed in the following table.

| Pattern | Bits | Eye (mV) | Bit errors | Latency (bits) | Phase (ps) | Offset correction (mV) | Result |
|---|---:|---:|---:|---:|---:|---|---|
| PRBS7 | 32767 | 488.1 | 0 | 1 | 152 | -0.758 to 1.257 | done |
| PRBS 2^15-1 | 32767 | 474.5 | 0 | 1 | 67 | -7.223 to 4.574 | done |

## 2 Bit rate at a 300 mV eye

The rate was raised from 1 Gb/s in steps of 10% and then, from the last step above 300 mV, in steps of 1%, each rounded to a whole-picosecond bit period. Every step ran PRBS7 of 2032 bits. The steps are listed in the following table.

| Bit period (ps) | Rate (Gb/s) | Eye (mV) | Bit errors |
|---:|---:|---:|---:|
| 1000 | 1.000 | 488.1 | 0 |
| 909 | 1.100 | 487.9 | 0 |
| 826 | 1.211 | 487.1 | 0 |
| 751 | 1.332 | 487.6 | 0 |
| 683 | 1.464 | 488.4 | 0 |
| 621 | 1.610 | 488.2 | 0 |
| 564 | 1.773 | 487.2 | 0 |
| 513 | 1.949 | 485.1 | 0 |
| 467 | 2.141 | 480.6 | 0 |
| 424 | 2.358 | 468.1 | 0 |
| 386 | 2.591 | 431.9 | 0 |
| 350 | 2.857 | 347.6 | 0 |
| 347 | 2.882 | 336.0 | 0 |
| 343 | 2.915 | 316.1 | 0 |
| 340 | 2.941 | 298.3 | 0 |
| 319 | 3.135 | 136.9 | 0 |

The eye falls to 300 mV at 2.939 Gb/s, interpolated linearly in rate between 2.915 and 2.941 Gb/s.

## 3 Parameters

The parameters of the run are listed in the following table.

| Name | Value |
|---|---:|
| tia_zt_ohm | 1721.8 |
| tia_fz_hz | 0 |
| tia_f0_hz | 8.55552e+08 |
| tia_q | 0.944438 |
| la1_gain | 2.37998 |
| la1_fz_hz | 1.3074e+09 |
| la1_f0_hz | 1.40812e+09 |
| la1_q | 0.601021 |
| la1_swing_v | 0.523996 |
| la2_gain | 2.25933 |
| la2_fz_hz | 1.28003e+09 |
| la2_f0_hz | 1.49495e+09 |
| la2_q | 0.612835 |
| la2_swing_v | 0.568925 |
| la3_gain | 2.27543 |
| la3_fz_hz | 2.13545e+09 |
| la3_f0_hz | 1.8989e+09 |
| la3_q | 0.645144 |
| la3_swing_v | 0.568719 |
| la4_gain | 2.26137 |
| la4_fz_hz | 1.58334e+09 |
| la4_f0_hz | 1.39479e+09 |
| la4_q | 0.676256 |
| la4_swing_v | 0.568727 |
| drv_gain | 1.67423 |
| drv_fz_hz | 0 |
| drv_f0_hz | 1.91307e+10 |
| drv_q | 0.278819 |
| drv_swing_v | 0.247633 |
| dcc_corner_hz | 451806 |
| osc_corner_hz | 572330 |
