# krait-rx

krait-rx is a 1 Gb/s differential optical receiver front end for SKY130, built from 1.8 V MOS only. A 400 fF photodiode drives a fully differential shunt-feedback TIA whose other input carries a matched 400 fF dummy, in the GBT style. Three CML limiting stages with active-inductor loads follow, and a CML driver with 50 ohm poly back-termination drives a 100 ohm differential line. A dark-current loop sinks the photodiode's mean current at the TIA input, and an offset loop nulls the limiters' offset at the first stage. The chain runs from 1.62 to 1.98 V and from -20 to 80 C, with a 100 uA bias current from outside.

The input is balanced. The INB sink runs at a fixed 100 uA and the dark-current loop sets the IN sink to the mean photocurrent plus 100 uA, so both feedback resistors carry 100 uA and both inputs see the same capacitance and the same paths to the supplies. Supply ripple then leaves the TIA as common mode.

```
          VPD (clean)
            |
           PD 400f                 dcc: RC low-pass, transconductor, hold cap
            |                 +-----------------------------------------+
   IN ------+--[sink]-----+   |                                         |
                          |   v                                         |
                     +---------+    +-----+   +-----+   +-----+   +-----+    OUTP
   dummy 400f ---INB-|   tia   |===>| la  |==>| la  |==>| la  |==>| drv |==> 100 ohm
   + matched sink    |  Rf 2k  |    |  1  |   |  2  |   |  3  |   | 50R |    OUTN
   at 100 uA         +---------+    +-----+   +-----+   +-----+   +-----+
                                       ^                   |
                                       +---- osc <---------+
   IBIAS --> bias --> tails, bleeds, cascode, INB sink, loop biases
```

## 1 Results

Every figure below comes from the `signoff run signoff/krait_rx.toml` that `.ci/run` made on a clean clone, on the schematic netlists (no layout is extracted yet). The typical corner is tt, 1.80 V, 27 C. The worst column is the worst value over the typical, slow (ss, 1.62 V, 80 C), cold (ss, 1.62 V, -20 C) and fast (ff, 1.98 V, -20 C) corners and both mean photocurrents (10 and 200 uA), with the corner named, and the typical column is the worse of the two means at the typical corner. The table lists each row of the specification with its result.

| Row | Limit | Typical | Worst | Worst at |
|---|---|---|---|---|
| Bit errors, PRBS7 at 20 uA p-p | 0 | 0 | 0 | every corner |
| Transimpedance (ohm) | >= 1300 | 1712 | 1448 | fast, 200 uA |
| Chain -3 dB bandwidth (MHz) | >= 600 | 1114 | 955 | slow, 200 uA |
| Eye opening at 1 Gb/s (mV) | >= 300 | 492 | 443 | fast, 200 uA |
| Deterministic jitter (UI p-p) | <= 0.2 | 0.023 | 0.042 | slow, 200 uA |
| Input noise to 1 GHz (uA rms) | <= 0.7 | 0.30 | 0.31 | slow, 200 uA |
| Supply ripple, equivalent input (uA peak, worst of 20 mismatch samples) | <= 0.5 | 0.061 | 0.125 | cold, 200 uA |
| Supply power (mW) | <= 95 | 38.8 | | typical only |
| Headroom, least Vds - Vdsat la1 to drv (mV) | >= 0 | | 69.9 | cold only |
| TIA phase margin (deg) | >= 45 | 68.3 | 65.4 | cold, 10 uA |
| Dark-current loop phase margin (deg) | >= 60 | 78.9 | 78.7 | fast, 200 uA |
| Offset loop phase margin (deg) | >= 60 | 96.4 | 96.4 | typical, 200 uA |
| Power-up to both loops settled (us) | <= 10 | 3.3 | 4.7 | slow, 200 uA |
| Model chain bandwidth against the transistors' (%) | <= 10 | | | not built |
| Eye at 1.25 Gb/s, stretch (mV) | >= 300 | 495 | 444 | fast, 200 uA |
| Jitter at 200 uA p-p on 200 uA, stretch (UI p-p) | <= 0.25 | 0.046 | 0.105 | cold |

The project adds three rows of its own for a mismatched chain, which must pass data without trim. They are listed in the following table, from the same run.

| Row | Limit | Worst | Worst at |
|---|---|---|---|
| Settled output offset referred to the input, 20 mismatch samples (uA) | <= 2 | 1.29 | fast, 10 uA |
| Eye opening, 20 mismatch samples at the typical corner (mV) | >= 300 | 467 | typical, 200 uA |
| Bit errors, 20 mismatch samples at the typical corner | 0 | 0 | typical |

The eye at the typical corner, 20 uA p-p on a 10 uA and a 200 uA mean, is shown in eye_tt_10u.png and eye_tt_200u.png (made by `make plots`; two UI across, +/-400 mV high, grid every half UI and 100 mV).

![Eye at the typical corner, 10 uA mean](eye_tt_10u.png)

What is not built yet, and every row not met, is listed in signoff/pending, which CI prints.

## 2 Use

The project needs ngspice, xschem, Tcl 8.6 (tclsh with tcltest), GNU make and the SKY130 kit under PDK_ROOT. It also needs `signoff`, the sign-off tool, which runs the benches at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make` | Netlists every cell and runs the eye bench at the typical corner, printing its figures |
| `make test` | Runs what CI runs: netlists, unit tests, then `signoff run` on each configuration in signoff/ |
| `make plots` | Runs the eye bench at the typical corner and redraws the two eye plots |

## 3 Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One xschem schematic and symbol per block: tia, dcc, la_stage, osc, drv, bias, and the top krait_rx |
| benches/ | Plain ngspice decks, one per bench, and the shared fixture (photodiode, bias source, line load) |
| scripts/ | PRBS7 source, eye measurement, eye plot and the loop-break runner of the stability benches |
| signoff/ | Sign-off configuration, the copied limits and the pending list |
| tests/ | Unit tests (tests/unit), their inputs (tests/cases) and planted faults (tests/faults) |
| doc/ | Design review and one note per design failure met (doc/notes) |

## 4 Bench run times

The table below gives the wall time of each bench at the typical corner (headroom at the cold corner) and a 10 uA mean, from `signoff sim signoff/krait_rx.toml BENCH --corner tt --samples 0 --at imean=10u` on one ngspice thread a run, with its run count in a whole sign-off run. The eye line covers its 1 and 1.25 Gb/s runs side by side. The whole `signoff run` of `.ci/run` on a clean clone took 2 minutes 57 seconds on 8 cores, 21 core-minutes, against a budget of 100 core-minutes.

| Bench | One run | Runs in sign-off |
|---|---|---|
| tia_ac | 1.4 s | 8 |
| chain_ac | 1.4 s | 8 |
| eye | 19 s | 20, plus 40 mismatch runs at the typical corner |
| noise | 1.5 s | 8 |
| psr | 1.6 s | 160 |
| headroom | 2.7 s | 1 |
| tia_loop | 1.9 s | 8 |
| dcc_loop | 1.7 s | 8 |
| osc_loop | 1.7 s | 8 |
| startup | 6.7 s | 8, plus 8 for the planted fault |
