# krait-rx

krait-rx is a 1 Gb/s differential optical receiver front end for SKY130, built from 1.8 V MOS only. A 400 fF photodiode drives a fully differential shunt-feedback TIA whose other input carries a matched 400 fF dummy, in the GBT style. Four CML limiting stages with active-inductor loads follow, and a CML driver with 50 ohm poly back-termination drives a 100 ohm differential line. A dark-current loop sinks the photodiode's mean current at the TIA input, and an offset loop senses the last limiting stage and nulls the limiters' offset at the first. The chain runs from 1.62 to 1.98 V and from -20 to 80 C, with a 100 uA bias current from outside.

The input is balanced. The INB sink runs at a fixed 100 uA and the dark-current loop sets the IN sink to the mean photocurrent plus 100 uA, so both feedback resistors carry 100 uA and both inputs see the same capacitance, so ripple on VDD leaves the TIA as common mode. The dummy returns to VSS and the photodiode to its cathode bias, so that bias must be clean against VSS. Ripple between the two enters IN as signal current through the photodiode's capacitance, and is not rejected. The TIA is drawn in Magic, and every figure of the chain is taken on its extracted netlist.

A signal detector (sigdet) on la2's outputs and the logic los_ctrl, clocked at 40 MHz on CLK, report a lost signal on LOS. While SQ_EN is high, a lost signal also squelches the driver, which then holds OUTN above OUTP. LOS_LEVEL1 and LOS_LEVEL0 select one of four assert levels, code 0 the lowest. The logic runs both loops in acquisition, at corners near 0.5 MHz, until 1 us after LOS clears, and then in tracking, at about a tenth of that, so that scrambled data moves the decision threshold little. RST_N low resets the logic to LOS high and acquisition. A mean-current monitor (imon) delivers the mean photocurrent over 10 as a current at IMON. los_ctrl is synthesisable SystemVerilog, and in the benches it runs in Icarus by ngspice's d_cosim, behind the kit-inverter buffers and bridges of logic_io.

```
          VPD (clean)
            |
           PD 400f         dcc: RC low-pass, transconductor, slew boost, hold cap
            |                 +----------------------------------------------------+
   IN ------+--[sink]-----+   |                                                    |
                          |   v                                                    |
                     +---------+    +-----+   +-----+   +-----+   +-----+   +-----+    OUTP
   dummy 400f ---INB-|   tia   |===>| la  |==>| la  |==>| la  |==>| la  |==>| drv |==> 100 ohm
   + matched sink    |  Rf 2k  |    |  1  |   |  2  |   |  3  |   |  4  |   | 50R |    OUTN
   at 100 uA         +---------+    +-----+   +-----+   +-----+   +-----+   +-----+
                                       ^         |                   |         ^
                                       +---------|-------- osc <-----+         | sq
                                                 v                             |
   LOS_LEVEL1, LOS_LEVEL0 ------------------> sigdet                           |
                                          det_lo | det_hi                      |
                                                 v                             |
   CLK, RST_N, SQ_EN --------------------> logic_io, los_ctrl -----------------+
                                            |           |
                                        LOS v           v track, to dcc and osc

   sink gates --> imon, 1/10 copies of both sinks --> IMON (mean photocurrent / 10)
   IBIAS --> bias --> tails, bleeds, cascode, INB sink, loop biases, sigdet, imon
```

## 1 Results

Every figure of this section comes from the `signoff run` of each configuration that `.ci/run` made on a clean clone of commit 05c0b81, unless another run is named. The chain's benches simulate the extracted TIA (Magic, capacitance only) and the schematic netlists of the other blocks, which signoff reports as "met on the schematic" because those blocks are not drawn yet. The transient benches of one analysis (eye, headroom, startup, los, los_levels, the step benches and tracking) run the logic in Icarus, and only the LOS, step and tracking benches clock it. Benches of more than one analysis (AC, noise, supply rejection, monitor, loops and the model's block runs) hold the logic's outputs at their reset levels, because Icarus runs once in an ngspice process (design note "Logic co-simulation runs once in an ngspice process"). The typical corner is tt, 1.80 V, 27 C. The worst column is the worst value over the typical, slow (ss, 1.62 V, 80 C, passives high), cold (ss, 1.62 V, -20 C, high), fast (ff, 1.98 V, -20 C, low) and fast_hot (ff, 1.62 V, 80 C, low) corners and both mean photocurrents (10 and 200 uA), with the corner named. The typical column is the worse of the two means at the typical corner. The table lists each row of the specification with its result.

| Row | Limit | Typical | Worst | Worst at |
|---|---|---|---|---|
| Bit errors, PRBS7 at 20 uA p-p | 0 | 0 | 0 | every corner |
| Transimpedance (ohm), extracted TIA | >= 1300 | 1719 | 1455 | fast_hot, 200 uA |
| Chain -3 dB bandwidth (MHz) | >= 600 | 1035 | 887 | slow, 200 uA |
| Eye opening at 1 Gb/s (mV) | >= 300 | 516 | 451 | fast_hot, 200 uA |
| Deterministic jitter (UI p-p) | <= 0.2 | 0.017 | 0.030 | cold, 200 uA |
| Input noise to 1 GHz (uA rms) | <= 0.7 | 0.30 | 0.33 | fast_hot, 200 uA |
| Supply ripple, equivalent input (uA peak, worst of 20 mismatch samples) | <= 0.5 | 0.045 | 0.142 | cold, 10 uA |
| Supply power (mW) | <= 95 | 44.1 | | typical only |
| Headroom, least Vds - Vdsat la1 to drv (mV) | >= 0 | | 70.3 | cold only |
| TIA phase margin (deg) | >= 45 | 67.0 | 64.2 | cold, 10 uA |
| Dark-current loop phase margin (deg) | >= 60 | 70.7 | 69.4 | fast, 200 uA |
| Offset loop phase margin (deg) | >= 60 | 92.5 | 91.8 | fast, 200 uA |
| Power-up to both loops settled (us) | <= 10 | 2.6 | 3.5 | slow, 10 uA |
| Model chain bandwidth against the transistors' (%), model and extracted TIA | <= 10 | 1.02 | 1.47 | fast |
| Eye at 1.25 Gb/s, stretch (mV) | >= 300 | 512 | 453 | fast_hot, 200 uA |
| Jitter at 200 uA p-p on 200 uA, stretch (UI p-p) | <= 0.25 | 0.044 | 0.109 | cold |
| Logic testbench failures and unknown outputs after reset (logic_function, logic_reset) | 0 | 0 | | no corner |
| Logic routed and timed through OpenROAD (five rows) | | not built | | on the pending list |

The project adds rows of its own for a mismatched chain, which must pass data without trim, and for the fast_hot corner, which the locked supply rejection row does not list. They are listed in the following table, from the same run.

| Row | Limit | Worst | Worst at |
|---|---|---|---|
| Settled output offset referred to the input, 20 mismatch samples at every corner and fast_hot (uA) | <= 2 | 0.54 | fast_hot, 10 uA |
| Supply ripple, equivalent input, 20 mismatch samples at fast_hot (uA peak) | <= 0.5 | 0.102 | fast_hot, 200 uA |
| Eye opening, 20 mismatch samples at the typical corner and fast_hot (mV) | >= 300 | 431 | fast_hot, 200 uA |
| Bit errors, 20 mismatch samples at the typical corner and fast_hot | 0 | 0 | both corners |

The rows of the detector, the squelch, the monitor and the loops' two modes are the project's own, and run at every corner and fast_hot unless the table says otherwise. The LOS bench applies 16 uA p-p of PRBS7 for 0.5 us and then 4 uA p-p (10 uA mean) or no modulation (200 uA mean), with CLK at 40 MHz and SQ_EN high. The level bench ramps the amplitude of PRBS7 from 3.5 to 20 uA p-p and back and takes each level as the geometric mean of its two crossings. The step benches bring the light from dark to a 200 uA mean with 20 uA p-p (step_up) and remove it while the loops track (step_down). The tracking bench runs the 600 bits of 2^15-1 from bit 968, the model's worst at tt, 3.7 us after the logic has changed to tracking. Their results are listed in the following table, from the same run.

| Row | Limit | Typical | Worst | Worst at |
|---|---|---|---|---|
| los_clear, LOS low after the signal starts (us) | <= 0.5 | 0.303 | 0.353 | cold, 10 uA |
| los_set, LOS high after the signal falls (us) | <= 0.5 | 0.328 | 0.353 | slow, 10 uA |
| los_assert_level, code 0 (uA p-p) | 4 to 10 | 6.10 | 4.76 and 8.62 | fast and fast_hot |
| los_hysteresis, deassert over assert level, code 0 | >= 1.4 | 1.58 | 1.46 | slow |
| squelch, least OUTN - OUTP while squelched (mV) | >= 200 | 242 | 234 | fast, 10 uA |
| squelch_release, eye from 100 ns after LOS falls (mV) | >= 300 | 517 | 408 | fast_hot, 200 uA |
| squelch_release_errors | 0 | 0 | 0 | every corner |
| squelch_release_step, the same after a step from dark to 200 uA (mV), tt and slow | >= 300 | 490, with 0.42 UI of jitter | 490 | tt |
| squelch_release_step_errors, tt and slow | 0 | 0 | 0 | both corners |
| los_mean_step, LOS high after the light goes while tracking (us), tt and slow | <= 0.5 | 0.428 | 0.478 | slow |
| los_mean_step_acquisition, loops back in acquisition after LOS (ns), tt and slow | <= 50 | 25 | 25 | both corners |
| imon, worst IMON error at 10, 50 and 200 uA as a share of 5% plus 0.2 uA of the mean over 10 | <= 1 | 0.12 | 0.25 | fast_hot |
| track_stability_dcc, phase margin in tracking (deg) | >= 60 | 81.9 | 80.4 | fast, 200 uA |
| track_stability_osc, phase margin in tracking (deg) | >= 60 | 91.9 | 91.1 | fast, 200 uA |
| tracking_model_jitter, model in tracking, whole 2^15-1 and a 72-bit run (UI p-p) | <= 0.1 | 0.055 | 0.079 | fast |
| tracking_model_eye, the same (mV) | >= 300 | 495 | 449 | fast_hot |
| tracking, transistors on the model's worst 600 bits (UI p-p), tt and fast | <= 0.15 | 0.043 | 0.065 | fast, 100 uA |
| tracking_errors, tt and fast | 0 | 0 | 0 | both corners |

The mismatch rows of the new blocks (los_clear and los_set over 20 samples at tt and fast_hot at a 10 uA mean, imon over 20 samples at tt and fast_hot, and the offset in tracking over 20 samples at five corners and both means) do not fit the CI budget and run by `make mismatch`, which writes doc/mismatch.md. There LOS clears within 0.378 us and sets within 0.353 us in every sample, and the offset in tracking is at most 0.55 uA (fast_hot, 10 uA). imon_mismatch is missed. Its worst sample uses 2.05 times its allowance at tt and 2.28 times at fast_hot, and 15 of the 40 samples are over. The error comes from the TIA's own input offset, the mismatch of its feedback resistors and that of each sink against its copy (design note "Monitor error set by the TIA's own offset").

`signoff run signoff/krait_rx.toml` ends SIGNOFF OPEN in that run, with only the five rows of the logic's flow failing, and all three planted faults caught. The drawn TIA is signed off alone by `signoff run signoff/tia.toml`, which ends SIGNOFF PASS, and whose results from the same CI run are listed in the following table.

| Check | Limit | Result |
|---|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | no error | no error |
| LVS against the schematic | match | match, 23 devices |
| Transimpedance of the extracted TIA, worst corner (ohm) | >= 1300 | 1456 (fast, 200 uA), 1719 at tt |
| Planted layout fault (R4 landed on OUTN) | caught | caught by lvs |
| Cell area (um2) | | 7429 (63.9 x 116.2 um) |

signoff/tia.toml lists the TIA alone. Listed with no layout, the other blocks would hold its row as met on the schematic until every block is drawn, so the bench takes them from its own include of the top netlist as the TIA's load and bias (design note "TIA configuration with undrawn blocks"). The extracted inputs carry 32.0 fF (IN) and 35.6 fF (INB) of wiring, and the outputs 37.1 fF (OUTP) and 38.2 fF (OUTN), 7 to 8 fF over the plan's 30 fF (design note "TIA layout", section 3, from `signoff extract signoff/tia.toml tia`). The top cell keeps its 10 fF estimates on tia_p and tia_n for the route from the TIA's edge to la1, which no layout carries yet.

Each block's benches were also run at the crossings of the specification's ranges, outside CI, by `make crossings`, which writes doc/crossings.md (extracted TIA). That record predates the detector, the monitor and the loop modes, and `make crossings`, which now holds their benches, has not been run again. In that record every row is met at all 13 corners and crossings, the model's agreement too (at most 1.65%, at ff, 1.98 V, -20 C with high passives), the least eye is 422.3 mV (ss, 1.62 V, -20 C with low passives) and the least headroom is 67.2 mV, at the slow corner.

The chain's real-number model (model/, SystemVerilog in Icarus) takes every parameter at the corner of its run from each block's own AC, DC and step runs, and its sine sweep gives the chain's -3 dB point. Its figures are listed in the following table, from the model bench of the same sign-off run (the transistors' column is the bench's own run of the chain_ac deck at a 100 uA mean).

| Corner | Model (MHz) | Transistors (MHz) | Error (%) |
|---|---|---|---|
| tt | 1047.2 | 1036.7 | +1.02 |
| slow | 893.6 | 890.1 | +0.39 |
| cold | 1098.8 | 1090.9 | +0.73 |
| fast | 1227.9 | 1210.2 | +1.47 |
| fast_hot | 1013.8 | 1021.8 | -0.78 |

Three slips are planted by signoff in copies of the project, and each must fail its row: the dark-current transconductor's inputs swapped (startup row), the la_stage input pair drawn at L = 1.5 um in place of 0.15 um (bandwidth row), and los_ctrl's deassert counter fed from det_lo (logic_function row). All three are caught in the same sign-off run. Under the second, the model bench at tt read 280.5 MHz against 1056.6 MHz on the design of commit 5e89469 (`signoff sim` on a patched copy, design review, section 6).

The long eyes run on the model by `make model-eye` (doc/model_eye.md, parameters of the model bench at tt, loops in acquisition) read 495.2 mV and 0.030 UI of jitter for 32767 bits of PRBS7, and 494.1 mV and 0.274 UI for 32767 bits of a PRBS of 2^15-1 at 1 Gb/s, with no bit error. The model's eye falls to 300 mV at 3.01 Gb/s.

The model's jitter agrees with the transistors' within 0.03 UI on the 600 bits after the seed of 2^15-1 in tracking at 10 and 200 uA (0.029 against 0.028 UI, 0.031 against 0.030 UI) and in acquisition at 10 uA (0.236 against 0.263 UI), and reads 0.044 UI low in acquisition at 200 uA (0.246 against 0.290 UI), from `make model-jitter` (doc/model_jitter.md, tracking bench at tt on the extracted TIA, model bench at tt and each mean). That miss is on the pending list. The transistor runs of that record came before the detector's last changes and the dark-current loop's slew boost, and have not been run again.

The datasheet is doc/datasheet.rst. Its curves (chain response, eyes at the typical corner, input noise density, supply rejection against frequency and the TIA's layout) are drawn into doc/plots/ by `make plots`, with gnuplot from the chain_ac, eye, noise and psr benches at tt (extracted TIA) and with the klayout module from the GDS that `signoff extract` writes.

![Chain response at the typical corner](doc/plots/chain_response.png)

![Eye at the typical corner, 10 uA mean](doc/plots/eye_tt_10u.png)

![Layout of the TIA](doc/plots/tia_layout.png)

signoff/pending, which CI prints, lists what is not built yet and every row not met. It holds the five rows of the logic's OpenROAD flow, which is not built yet, imon_mismatch, the mismatch rows that run outside CI, the model's jitter in acquisition at 200 uA, the CI budget and the crossings record, each with its figure.

## 2 Use

The project needs ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog (iverilog -g2012 and vvp) for the model and the logic, ngspice's d_cosim with its Icarus interface (ivlng) for the logic in the benches, gnuplot, Tcl 8.6 (tclsh with tcltest and tcllib's math::linearalgebra), GNU make and the SKY130 kit under PDK_ROOT, and the klayout Python module of $PYTHON_EXE for the layout plot. It also needs `signoff`, the sign-off tool, which runs the benches at every corner, checks the drawn TIA's DRC and LVS, and holds each figure to the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make` | Netlists every cell and runs the eye bench at the typical corner, printing its figures |
| `make layout` | Draws the TIA in batch Magic from layout/tia.tcl into build/layout/ |
| `make test` | Runs what CI runs: netlists, layout, unit tests, then `signoff run` on each configuration in signoff/ |
| `make plots` | Runs the eye, chain_ac, noise and psr benches at the typical corner and redraws every curve of the datasheet into doc/plots/ |
| `make model-fit` | Runs the model bench at the typical corner, which leaves the fitted parameters in build/model_fit/spec/model/tt/model_params.txt |
| `make model-eye` | Runs the long model eyes (PRBS7 and 2^15-1, 32767 bits each at 1 Gb/s) and the search for the rate where the model's eye falls to 300 mV, and writes doc/model_eye.md with the eye and the jitter of each. MODEL_PARAMS=FILE takes another parameter file |
| `make model-jitter` | Runs the tracking bench at tt in acquisition and in tracking at 10 and 200 uA on the 600 bits after the seed of 2^15-1, the model bench at both means and the model on the same stretch, and writes doc/model_jitter.md. It exits 1 where the model's jitter misses the transistors' by more than 0.03 UI. MODEL_JITTER_J sets the runs at once (2) |
| `make crossings` | Runs every bench at the corners and crossings of benches/crossings.toml and writes doc/crossings.md |
| `make mismatch` | Runs the mismatch rows of the new blocks outside CI (benches/mismatch.toml): the LOS and imon benches with 20 samples at tt and fast_hot, and the psr bench in tracking with 20 samples at five corners, and writes doc/mismatch.md. MISMATCH_J sets the runs at once (4) |

## 3 Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One xschem schematic and symbol per block: tia, dcc, la_stage, osc, drv, bias, sigdet, imon, logic_io, the symbol of los_ctrl, and the top krait_rx |
| layout/ | The Magic Tcl script that draws the TIA |
| model/ | The real-number SystemVerilog model, one module a block, its sweep, eye and logic testbenches, and the parameter file of the logic testbench |
| rtl/ | The loss-of-signal logic (los_ctrl), its wrapper for d_cosim and its reset test |
| benches/ | Plain ngspice decks, one per bench, the shared fixture (photodiode, bias source, logic pins, line load), the two views of the logic (running in Icarus, held at its reset levels), and the configurations of the crossings, of the mismatch runs outside CI and of the detector's design benches (sigdet.toml) |
| scripts/ | PRBS7 source, eye measurement, curves and eye plot, layout plot, crossings' table, the loop-break runner of the stability benches, and the model's fit, bench, runner, long eyes and jitter record, the logic bench and the record of the mismatch runs |
| signoff/ | Sign-off configurations, the copied limits and the pending list |
| tests/ | Unit tests (tests/unit), their inputs (tests/cases) and planted faults (tests/faults) |
| doc/ | Datasheet and its curves (doc/plots), design review, crossings' table, the model's long eyes and its jitter against the transistors, the mismatch runs outside CI, and one note per design failure met (doc/notes) |

## 4 Run times

The whole CI run of `.ci/run` on a clean clone of commit 9c67322 in a fresh folder, with HOME a fresh empty folder, took 56 minutes 27 seconds of wall time on this machine's 8 cores and 337 core-minutes of processor time (333.2 minutes user and 3.9 minutes system, from `time`). Every transient deck of the sign-off run takes KLU there. The same run of commit b9f0f1c, with the sparse solver, took 79 minutes and 482 core-minutes on the same machine and gave the same 795 values, so KLU takes about 30% off the run (about 38% off an eye run and 31% off a LOS run). The run of commit bc74076 took 33 minutes and 188 core-minutes on the machine of that day, so a run of the same bench can take two and a half to three times as long on one machine of this kind as on another. The plan allows 30 minutes on 8 cores and 150 core-minutes on the machine that runs CI, so that a machine of 2 cores ends within the 120 minutes that CI is given. The run is over both, and the overrun is on the pending list (ci_budget). On that machine, before the tracking and mean-step benches moved from a 20 ps to a 50 ps step (design note "Long benches at a 50 ps step"), the run took 235 core-minutes. The new blocks' mismatch rows run outside CI by `make mismatch`, whose 280 runs took about 150 core-minutes of run time (40 LOS runs, 40 imon runs and 200 offset runs, with their nominal runs).

The table below gives each bench's runs in the sign-off run of commit 05c0b81 and the mean wall time of one run, with all 8 cores busy, from the run folders' file times. A run on an idle core takes about three quarters of that.

| Bench | Runs in sign-off | One run | Total (core-minutes) |
|---|---|---|---|
| eye | 25, plus 80 mismatch runs at the typical corner and fast_hot | 30 s | 51.8 |
| los | 10 | 172 s | 28.7 |
| tracking | 2 | 619 s | 20.6 |
| los_levels | 5 | 206 s | 17.1 |
| step_up | 2 | 360 s (297 s at 2.5 us, commit bc74076) | 12.0 (9.9) |
| model | 5 | 142 s | 11.8 |
| psr | 200 | 3.2 s | 10.8 |
| step_down | 2 | 234 s | 7.8 |
| startup | 10, plus 10 for the planted dark-current fault | 37 s | 6.1 |
| logic | 1, plus 1 for the planted logic fault | 89 s | 1.5 |
| dcc_loop, osc_loop | 20 each, 10 in each mode | 3.6 s | 2.4 |
| tia_loop | 10 | 6.0 s | 1.0 |
| imon | 5 | 5.1 s | 0.4 |
| tia_ac, chain_ac, noise | 10 each, plus 10 chain_ac runs for the planted pair-length fault | 1.7 to 2.4 s | 1.0 |
| headroom | 1 | 9.5 s | 0.2 |

`make crossings` took 15 minutes on 4 cores (54 core-minutes) on commit 5022daa, before the new blocks, without the model bench. `make model-eye` took 12 minutes on one core after `make model-fit` (2 minutes), and `make model-jitter` about 35 minutes with one run at a time, most of it in the four tracking runs on transistors.
