.. ---------------------------------------------------------------------------
.. design_review.rst   Review findings of the krait-rx plan
.. ---------------------------------------------------------------------------

===========================
krait-rx design review
===========================

1 Findings
==========

The plan and the landed chain were checked against the specification four
times. Each check read the plan or the built netlists, worked concrete cases
through them (headroom, range, stability and start-up at the worst corner,
with real loads), and kept only the faults that a failing case shows. The
first two checks worked by hand from the kit's parameter files and gave DR1
to DR7 and SR1 to SR3. The third ran the landed chain's benches at the
crossings of the specification's ranges and gave RV1 to RV5. The fourth read
the layout and model plan, with scratch runs of the built netlists, and gave
DR8 to DR11. Each finding is kept below with the test or run that covers it.
A finding whose test is not built yet is on the pending list
(signoff/pending) under the part that will carry it.

The first table lists the findings of the first check.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - An active-inductor load that carries the whole branch current gives a
       stage gain near 1 at the cold corner, and a load sized for more gain
       puts the following tails in triode.
     - high
     - PMOS bleeds with VDD-referenced gates carry most of each half's
       current, so the load runs at low current and small overdrive. The
       driver pair's overdrive is 0.15 V or less.
     - headroom row (cold), eye and function rows, la stage gains printed by
       chain_ac
   * - DR2
     - The TIA output sits at one Vgs, which leaves la1's tail no room.
     - high
     - The INB sink runs at a fixed 100 uA and the dark-current loop sets
       the IN sink to the mean plus 100 uA, so both feedback resistors carry
       100 uA and lift the TIA outputs about 0.2 V.
     - headroom row (la1 included), transimpedance and eye rows
   * - DR3
     - The dark-current loop cannot hold its corner over a 3:1 current
       window and starts too slowly from a discharged hold capacitor.
     - high
     - The sinks never run below 100 uA, a replica clamp lifts the sink gate
       to threshold at power-up, the loop window is 0.25 to 1 MHz and the RC
       pole sits at 2 MHz or above.
     - startup row, dcc_stability row
   * - DR4
     - The headroom bench read only the operating point, which misses the
       loss of saturation while a stage switches fully.
     - medium
     - margin_mv is the least Vds - Vdsat over the operating point and a
       full-swing transient at the cold corner.
     - headroom row
   * - DR5
     - Noise, supply rejection and the eye start were referred to the wrong
       quantity, and the bandwidth to the DC gain of a band-pass chain.
     - medium
     - Noise is divided by the chain's 50 MHz transimpedance to the same
       output, psr runs two sweeps and divides point by point, the PRBS
       waveform starts at exactly the mean, and chain_ac takes the upper
       -3 dB point against the 50 MHz gain.
     - unit tests of scripts/prbs7.tcl and scripts/eye.tcl, and the decks as
       recorded in section 2
   * - DR6
     - The run count broke the CPU budget.
     - medium
     - The eye deck runs 16 preamble bits and one PRBS7 period, and the
       whole run is budgeted at 100 core-minutes.
     - CI log time of the sign-off run, bench times in README.md
   * - DR7
     - The MIM dummy moves by 11.5% at the capacitor corners while the bench
       photodiode stays at 400 fF, which turns common-mode ripple into input
       current.
     - medium
     - The term has its own line in the ripple budget, and the TIA gain is
       kept at 7 or more to hold the input ripple down.
     - supply_rejection row at the slow, cold and fast corners

The second table lists the findings of the second check.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The PMOS bleeds drive a fully switched stage's off side to VDD,
       because the NMOS load cannot sink the bleed current, and the next
       pair enters triode at 1.62 V and -20 C.
     - high
     - See section 3.
     - headroom row
   * - SR2
     - The offset loop had no stated range, and no bench shows a mismatched
       chain losing data.
     - high
     - See section 3.
     - See section 3.
   * - SR3
     - The IN sink can leave saturation with fast, hot transistors, high
       resistors, 1.62 V and a 200 uA mean, a crossing no corner covers.
     - medium
     - See section 3.
     - See section 3.

2 Bench decks
=============

Each deck that DR5 names was read line by line against its row when it was
written. The table below records what each one does.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Deck
     - Referral as written
   * - noise.sp
     - .noise of v(outp,outn) from 100 kHz to 1 GHz, then .ac at 50 MHz in
       the same deck. The integrated output noise is divided by the chain's
       transimpedance to the same output.
   * - psr.sp
     - Two .ac sweeps, 1 to 200 MHz. The first has 10 mV on VDD and no
       photocurrent, the second 1 A of photocurrent and no ripple. The first
       is divided by the second point by point and the peak is taken.
   * - eye.sp
     - The PRBS7 source of scripts/prbs7.tcl starts at exactly {imean}, so
       the operating point that starts both loops is at the mean. The unit
       tests of prbs7.tcl check the first point of the generated source.
   * - chain_ac.sp
     - The -3 dB point is the first fall below the 50 MHz gain divided by
       the square root of 2, searched from 50 MHz upwards.

3 Resolution of the second check
================================

The figures of this section come from the first cut (three limiting stages
with lvt pairs and a 1.01 kohm output resistor), in the sign-off run of
.ci/run that landed it, on the schematic of every block. Section 4 gives the
chain as it now stands.

SR1 held for the plan and is fixed. A 1.01 kohm res_high_po joins each
limiting stage's two outputs and carries the off side's bleed current, so the
off side stops about 0.2 V below VDD at the cold corner. The stage gain stays
at 2.4 to 2.5 in chain_ac at the typical corner. The headroom row, which
switches every stage fully with a 0 to 200 uA photocurrent square, reads
69.9 mV at the cold corner in the sign-off run of .ci/run (schematic), the
least being on the driver tail.

SR2 held for the plan and is fixed. The offset loop has a preamplifier
(gain about 3.3) ahead of its low-pass, for a DC loop gain of 10 at the
typical corner and a correction range of about +/-30 mV at la1's input
(block bench, schematic). Three rows of the project's own configuration cover
the case. The offset row holds the settled output offset, referred to the
input through the chain's 50 MHz transimpedance, to 2 uA in every one of 20
mismatch samples at every corner, fast_hot included since DR8. The
eye_mismatch and function_mismatch rows run the eye bench on 20 mismatch
samples at the typical corner, and at fast_hot since RV1. In the first cut's
sign-off run of .ci/run (schematic) the worst offset is 1.29 uA, the worst
eye 467 mV, and no sample has a bit error.

SR3 was already handled by the first cut, whose sinks are degenerated by
970 ohm. The crossing (ff, 1.62 V, 80 C, resistors and capacitors high) was
run outside CI with `signoff sim` on a copy of the limits that holds it as a
corner, on the schematic. At a
200 uA mean the psr bench read 0.086 uA in the worst of 20 mismatch samples
(0.076 uA without mismatch), and the IN sink kept 82 mV of Vds - Vdsat in
the block bench. Every other bench of the chain also met its row there. The
headroom bench read 5.5 mV on la3's pair while switched, which is positive
but thin. It became RV2 and is resolved in section 4.

4 Resolution of the third and fourth checks
===========================================

The table below lists the findings of the third and fourth checks.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - At ff, 1.62 V, 80 C with low resistors and capacitors the stage
       gains fall to 1.84 to 1.93 and the driver's to 1.36, and the eye is
       252 mV against 300 mV.
     - high
     - A fourth limiting stage, la4, inside the offset loop, whose sense
       moves to la4. R3 across each stage's outputs rises to about
       1.4 kohm, which the regular-Vt pairs of RV2 allow.
     - every row at the fast_hot corner of signoff/krait_rx.toml in CI, and
       the crossings' table (`make crossings`, doc/crossings.md)
   * - RV2
     - la3's pair keeps 5.4 mV of Vds - Vdsat while switched at ff, 1.62 V,
       80 C with high passives, and a mend for RV1 pushes it into triode.
     - medium
     - The pairs of la1 to la4 are regular-Vt devices, whose threshold sits
       about 165 mV above the lvt device's at that crossing.
     - headroom row at the cold corner in CI, and the headroom bench at
       every corner and crossing in the crossings' table
   * - RV3
     - The loops, with corners of 0.2 to 0.65 MHz, follow the data's density
       of ones over a few hundred bits, which no row sees.
     - medium
     - The datasheet states both loops' corners and the data that they
       suit. A slower tracking corner after a fast acquisition is later work.
     - section 7 of the datasheet, and the long model eyes of PRBS7 and
       2^15-1 (`make model-eye`, doc/model_eye.md)
   * - RV4
     - This document's opening implied that people did the review.
     - low
     - The opening says what was read and worked.
     - section 1 of this document
   * - RV5
     - The eye plot had no axes and was written by a PNG encoder of the
       project's own.
     - low
     - scripts/eye_plot.tcl hands the folded traces to gnuplot, which draws
       time in ps and voltage in mV.
     - `make plots`, tests/unit/eye_plot.test
   * - DR8
     - The offset row and the locked supply rejection row name their four
       corners, so neither ran at fast_hot, where the first cut's offset
       reached 2.18 uA.
     - high
     - fast_hot joins the offset row's corners, and the own row
       supply_rejection_fast_hot holds supply rejection there with the same
       20 samples.
     - offset and supply_rejection_fast_hot rows in CI
   * - DR9
     - A pole-only model section cannot follow the active-inductor stage.
     - medium
     - A real zero in each stage's section and a complex pole pair for the
       TIA, each stage fitted with its own load.
     - model_agreement row at every corner in CI, and
       tests/unit/model_fit.test
   * - DR10
     - Raising the tails alone gives no gain, and a fourth stage after la3
       sits outside the offset loop and worsens the offset.
     - medium
     - The fourth stage sits inside the loop (RV1), and the choice was
       judged by the offset row at fast_hot, the eye, the headroom row at
       cold and the twin crossing with high passives.
     - eye, bandwidth and offset rows at fast_hot and the headroom row at
       cold in CI, and the crossings' table
   * - DR11
     - Four equal-width strips for the TIA's resistors merge 1.6% off the
       loads' width, and a dummy strip with its ends on two nets counts as a
       device.
     - low
     - The loads and the feedback resistors are matched as separate pairs at
       the schematic's widths, and both ends of each dummy strip are on VSS.
     - lvs item of signoff/tia.toml in CI
   * - RV7
     - The model read about half the transistors' jitter on 2^15-1 in
       acquisition (0.137 against 0.263 UI at tt and 10 uA).
     - medium
     - The limiting stages' limit follows their DC transfer and their output
       slews at the fitted rate, the dark-current loop is an integrator
       behind its fitted pole and the offset loop a finite gain behind its
       filter. The model agrees within 0.03 UI in tracking at 10 and 200 uA
       and in acquisition at 10 uA, and reads 0.044 UI low in acquisition
       at 200 uA (design note "Overdrive-dependent delay of the limiting
       stages").
     - `make model-jitter` (doc/model_jitter.md), the tracking figures of
       the model bench, and tests/unit/model.test

RV1 and DR10 held and are fixed inside the offset loop. la4 follows la3, the
offset loop senses la4, and the resistor across each stage's outputs rose to
about 1.4 kohm. The fast_hot corner of signoff/krait_rx.toml holds every
row without its own corner list there. In `make crossings` (doc/crossings.md,
extracted TIA) the eye at fast_hot reads 450.0 mV against 252 mV before, the
chain's 50 MHz transimpedance 29.1 kohm against 13.5 kohm, and the least eye
over all 13 corners and crossings is 422.3 mV, at ss, 1.62 V, -20 C with low
passives (cold_rclow). The eye bench with 20 fixed-seed mismatch samples was
then run once outside CI at that corner (`signoff sim benches/crossings.toml
eye --corner cold_rclow --samples 20 -D corner=cold_rclow`, extracted TIA).
Its worst sample reads 406.5 mV (sample 17, 200 uA mean), and none of the
40 runs has a bit error. CI runs the same 20 samples at the typical corner
and at fast_hot.

RV2 held and is fixed. In `make crossings` the headroom bench reads at least
67.2 mV at every corner and crossing (slow), 70.3 mV at the cold corner and
70.6 mV at ff, 1.62 V, 80 C with high passives, where it read 5.4 mV before.
No corner or crossing stays below the plan's 50 mV.

DR8 held and is fixed by the rows named in the table. In the sign-off run of
.ci/run on a clean clone of commit 5022daa (extracted TIA), the offset row
reads at most 1.23 uA at fast_hot (sample 16, 10 uA mean), against 2.18 uA
on the first cut, and supply_rejection_fast_hot reads 0.106 uA. The fourth
stage raised the chain's transimpedance at fast_hot from 13.5 to
29.1 kohm, which divides the offsets left outside the loop (the driver's
and the loop's own) by more.

DR11 is met by the drawn TIA, whose LVS matches with R1 and R2 at 5.73 um
and R3, R4 and their two dummy strips at 1.41 um.

5 Faults found while building
=============================

The table below lists the faults that the benches and checks found in the first cut, in the mend of RV1 and in the drawn TIA.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The bias cell's PMOS reference diode (40/2) needed 1.44 V of Vsg at
       the cold corner, which put the NMOS that feeds it in triode. The bias
       currents then followed VDD, and the psr bench read 0.81 uA at the
       cold corner (signoff sim, schematic).
     - high
     - PMOS units of 25/1 and NMOS units of 10/2 for every 25 uA.
     - supply_rejection row at the slow and cold corners
   * - B2
     - The dark-current transconductor's mirror leaves a systematic offset,
       5.2 mV at the TIA output at the fast corner with a 10 uA mean
       (startup bench, signoff sim, schematic).
     - low
     - None yet. The offset loop removes what reaches the limiters, and the
       offset row bounds what is left at the output.
     - offset row, startup row
   * - B3
     - With four stages of lvt pairs and R3 unchanged, la4's pair read
       -14.1 mV of Vds - Vdsat while switched at ff, 1.62 V, 80 C with high
       passives, where the lvt threshold is 0.50 V and the limited swing
       0.53 V (signoff sim, schematic).
     - high
     - Regular-Vt pairs, after a shorter R3 bought too little margin for
       the gain it cost.
     - headroom row at cold, headroom bench in the crossings' table
   * - B4
     - With la4 inside the offset loop, the loop's unity gain rose to 0.42
       to 2.09 MHz over the corners and crossings (osc_loop, signoff sim,
       schematic).
     - medium
     - osc's C1 is two 38 um MIM squares (5.8 pF) in place of one 36 um
       square.
     - osc_stability and startup rows, osc_loop in the crossings' table
   * - B5
     - The generator's full metal4 cover of the dummy MIM C1 extracted as
       18 fF of wiring on INB, so the extracted INB carried 52.2 fF against
       32.0 fF on IN (signoff extract).
     - medium
     - C1's top contact covers 5% of the plate, one strip on the edge that
       faces the INB route.
     - IN and INB capacitance in the TIA layout note, supply rejection
       rows on the extracted TIA
   * - B6
     - With dcc, la_stage, osc, drv and bias listed in signoff/tia.toml with
       no layout, signoff held the transimpedance row as met on the
       schematic, so it failed although the extracted TIA met it.
     - low
     - signoff/tia.toml lists the TIA alone, and the bench takes the other
       blocks from its include of the top netlist as the TIA's load and
       bias.
     - transimpedance row of signoff/tia.toml in CI

6 Model findings
================

The real-number model (model/), its fit (scripts/model_fit.tcl) and its
bench (scripts/model_bench.tcl) were built against DR9. Each block's own AC
response from benches/model_blocks.sp is fitted, and the product of the
block responses was first checked against the chain_ac deck at tt (1045.6
against 1044.5 MHz, scratch run of the block deck on the extracted TIA). The faults that building the model met are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - la1's response carries the offset loop's high-pass at 0.3 to
       1 MHz. Left in, it moved a synthetic stage's fitted zero by about
       5% from a 20 MHz band edge.
     - medium
     - The loop's corner is measured first from the same response, and its
       first-order high-pass is divided out before the fit, as the model
       adds it back as the loop.
     - fit-stage-under-loop and fit-loop-left-in in
       tests/unit/model_fit.test
   * - M2
     - The driver's response is two real poles near 6 and 60 GHz with a
       right-half-plane zero from its pairs' gate-drain capacitance. A
       section with a left-half-plane zero fits it only with an unstable
       pole pair.
     - low
     - A fitted zero in the right half plane, or poles that are not a
       stable pair, are dropped and the section is fitted again without a
       zero. The driver's zero is 0 (none) at every corner.
     - fit-real-poles in tests/unit/model_fit.test, model_agreement row
   * - M3
     - Under the planted pair-length fault the limiting stages never fall
       3 dB below 20 GHz, because their gate-drain capacitance feeds the
       input through, and the fit stopped with no band edge.
     - low
     - The band ends at the block's own -3 dB point or at 10 GHz, whichever
       comes first.
     - fit-band-rising in tests/unit/model_fit.test, the fault run below
   * - M4
     - A sine sweep started from zero leaves the loops' integrators a slowly
       decaying offset, which put 3e-4 of error into the 50 MHz reference.
     - low
     - The drive starts at its peak, as a cosine.
     - the closed-form sweeps of tests/unit/model.test (within 0.002%)
   * - M5
     - A sweep that starts at 333 MHz would interpolate a chain slower than
       that across the whole gap from 50 MHz, as under the pair-length
       fault.
     - low
     - A coarse sweep in 5% steps from 100 MHz to 3.3 GHz finds the
       bracket, and a fine one in 0.25% steps measures the point.
     - the fault run below
   * - M6
     - la1's DC sweep opened la2's break but swept la2's input with it. The
       offset loop then injected at la1's outputs against the sweep, and
       la1's swing read 249 to 367 mV against its own limit of 456 to
       530 mV.
     - medium
     - For la1's sweep la2's drive is set to the operating point alone (its
       sweep gain altered to 0).
     - la1_swing_v of the model bench at every corner
   * - M7
     - The block deck switched its breaks with alterparam and reset. Under
       the sign-off tool's ngspice settings (HSPICE compatibility) each reset
       parses the netlist again, and the deck took 78 s against 9 s without
       them.
     - low
     - The breaks are switched with alter on the resistors and sources, and
       the DC sweeps step 40 mV. One call of the model bench at tt now takes
       51 s.
     - the model bench's run time in CI

The figures of M2 and M6 come from the model bench at the five corners on
the extracted TIA (`signoff sim signoff/krait_rx.toml model`), M3's from the
same bench on the patched copy, M7's from that bench's block deck at tt with
and without the tool's .spiceinit, and M1's and M4's from the model alone
(a synthetic stage in tests/unit/model_fit.test, and the sweep testbench on
the typical parameter set of tests/cases/model).

DR9 held and is fixed as planned. Every stage's fitted section has its own
real zero (1.10 to 3.11 GHz over the corners), the TIA's pole pair has q 0.84
to 1.00, and each stage is fitted with its own load. The driver needs no zero
(M2).

RV3 held. The model bench reads the dark-current loop's corner at 0.36 to
0.57 MHz and the offset loop's at 0.29 to 0.96 MHz over the five corners at a
100 uA mean. In `make model-eye` (doc/model_eye.md, parameters of the model
bench at tt) 32767 bits of a PRBS of 2^15-1 swing the offset loop's
correction over 11.8 mV against 2.0 mV for PRBS7, and close the eye from
488.1 to 474.5 mV, with no bit error. Section 7 of the datasheet states both
corners and the data that they suit.

With these, the model bench reads a bandwidth error of +1.01% at tt, +0.40%
at slow, +0.78% at cold, +1.39% at fast and -0.80% at fast_hot (`signoff sim
signoff/krait_rx.toml model --corner tt,slow,cold,fast,fast_hot --samples
0`, extracted TIA), against the 10% of the model agreement row, and at most
1.65% at the crossings (`make crossings`, doc/crossings.md).

The second planted circuit fault, tests/faults/la_pair_length_slip.patch,
draws both devices of the la_stage input pair at L = 1.5 um in place of
0.15 um. The bandwidth row catches it at every corner, where chain_ac reads
280 to 350 MHz against 896 to 1223 MHz on the clean design (signoff sim of
chain_ac at the five corners on a patched copy, extracted TIA). The model
bench on the same patched copy at tt (`signoff sim signoff/krait_rx.toml
model --corner tt --samples 0`) moves as listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Model figure at tt
     - Clean
     - Fault
     - Change
   * - bw_model_mhz
     - 1056.6
     - 280.5
     - -73.5%
   * - bw_transistor_mhz
     - 1046.0
     - 298.6
     - -71.5%
   * - bw_error_pct
     - 1.01
     - 6.04
     -
   * - la2_gain
     - 2.26
     - 1.60
     - -29.3%
   * - la2_f0_hz (GHz)
     - 1.50
     - 0.74
     - -50.3%

7 Tracking loops, loss of signal, squelch and the mean-current monitor
======================================================================

The loops gained an acquisition and a tracking mode, the chain gained a
loss-of-signal detector with squelch and a mean-current monitor, and the
logic that switches them runs in the benches (the plan, section 9). The plan
for this work and the landed chain's runs on long data were checked as in
section 1, which gave RV6, RV7 and DR12 to DR16 (the design review of the
plan). Every chain bench named below runs on the extracted TIA with the
other blocks from their schematics.

The findings are listed in the following table, with the test or run that
covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV6
     - On 600 bits of 2^15-1 whose 100-bit windows hold 17% to 39% ones,
       the loops follow the density of ones and give 0.30 to 0.37 UI of
       jitter at tt and cold (extracted TIA), and a 72-bit run of equal
       bits gives 0.18 to 0.29 UI, with open eyes. The datasheet called the chain fit for
       scrambled data from the model's eye alone, which measures no jitter.
     - high
     - Both loops have an acquisition and a tracking mode (DR12). The model
       has each loop's tracking corner and a jitter figure on its long
       eyes, and the datasheet states the chain's fitness from the jitter
       measured in tracking.
     - tracking and tracking_errors rows (tracking bench at tt and fast,
       100 uA mean), tracking_model_jitter and tracking_model_eye rows
       (model bench, every corner's fit)
   * - DR12
     - The offset loop has finite gain, so a tenfold cut of its gain to
       slow it leaves 1 + T0 near 1.5, and its worst settled offset at
       fast_hot rises from 1.23 uA to about 7 uA at the input.
     - high
     - The dark-current loop slows tenfold by its transconductor's bias,
       with a weak-inversion pair and switched mirror degeneration. The
       offset loop keeps its gain and slows by a longer filter time
       constant, from the filter resistors R5 and R6 of eight times R1,
       which transmission gates bypass in acquisition. No hold capacitor
       is switched.
     - track_stability_dcc and track_stability_osc rows (loop benches with
       track_forced=1), offset_tracking row (20 samples, five corners,
       `make mismatch` outside CI)
   * - DR13
     - Across the 4 to 10 uA p-p assert window la2 carries 11 to 46 mV
       peak, and a square-law rectifier there gives about 3.1 mV, no more
       than its own mismatch. A sample two sigma high at fast_hot asserts
       at 16.5 uA p-p, so a 16 uA signal never clears LOS.
     - high
     - sigdet has a preamplifier, AC coupling, a rectifier and a low-pass
       on la2, the same preamplifier and rectifier on a level ladder for
       the reference, and two comparators.
     - los_hysteresis and los_assert_level rows (levels bench), los_clear
       and los_set rows (LOS bench), and their mismatch rows with
       20 samples at tt and fast_hot (`make mismatch` outside CI)
   * - DR14
     - IMON reads the IN sink minus the INB sink, which also carries the
       dark-current transconductor's offset over Zt. About 7 mV of offset
       (one sigma) makes IMON read 1.00 +- 0.40 uA at a 10 uA mean against
       +-0.25 uA, and no row bounds it.
     - medium
     - The transconductor is sized for about 1 mV (one sigma). imon reads
       scaled copies of the IN and INB sinks and outputs their difference.
     - imon row (imon bench), imon_mismatch row with 20 samples at tt and
       fast_hot (`make mismatch` outside CI, missed and on the pending
       list)
   * - DR15
     - A DC-coupled detector reads a saturated chain as signal. With light
       returning from dark to 200 uA it clears LOS while the dark-current
       loop still carries about 57 uA of error, and with light lost while
       tracking at 200 uA it reads signal for about 15 us, so the loops
       stay in tracking.
     - high
     - The AC-coupled detector of DR13 reads a saturated chain as no
       signal, so LOS sets and the logic returns the loops to acquisition.
       Both steps of the mean have their own bench. A slew boost lets the
       dark-current loop leave saturation, and the coupling sits at
       1.5 MHz.
     - squelch_release_step and squelch_release_step_errors rows (step_up
       bench), los_mean_step and los_mean_step_acquisition rows (step_down
       bench), at tt and slow
   * - DR16
     - los_clear and los_set as planned need 180 core-minutes, which with
       the existing 77 to 132 core-minutes passes the 240 core-minutes of
       8 cores for 30 minutes, and a 2-core machine allows about 160.
     - medium
     - One LOS run a sample serves los_clear, squelch, squelch_release and
       los_set, with the mismatch samples at one mean. The eye bench runs
       at a 20 ps maximum step, and the tracking and step benches at 50 ps.
       The new blocks' mismatch rows run by `make mismatch`.
     - run times in section 4 of the README, CI time of the whole run,
       ci_budget on the pending list
   * - RV7
     - The model read 0.137 UI of jitter on 2^15-1 in acquisition at tt
       and 10 uA where the transistors read 0.263 UI (tracking bench,
       extracted TIA), so a tracking_model figure would stand for about
       half the transistors' jitter.
     - medium
     - The model's stages and loops are mended as section 4 gives, each
       loop has its tracking corner, and the model's jitter is set against
       the transistors' in both modes.
     - `make model-jitter`, tracking_model_jitter and tracking_model_eye
       rows, the krait-rx datasheet, section 5.5

RV6 held and is fixed by the two modes of DR12. The logic changes the loops
to tracking 1 us after LOS clears, and the tracking bench measures the
600 bits of 2^15-1 that the model finds worst at tt from 3.7 us after that
change (design note "Tracking window taken too soon after the change to
tracking"). At a 100 uA mean the window reads 0.0433 UI of jitter at tt
and 0.0650 UI at fast, the model's worst corner, with no bit error,
against the tracking row's 0.15 UI (sign-off run of commit 05c0b81). On the
window after the seed with one mode held from the start, the
transistors' jitter falls from 0.263 UI in acquisition to 0.028 UI in
tracking at 10 uA, and from 0.290 to 0.030 UI at 200 uA (tracking bench at
tt, `make model-jitter`). In tracking the model bench reads at most
0.055 UI at tt and 0.079 UI over the five corners (fast), with an eye of at
least 449 mV (fast_hot), against the 0.1 UI and 300 mV of
tracking_model_jitter and tracking_model_eye (model, every corner's fit).
Section 7 of the datasheet states the chain's fitness for scrambled data
from these figures.

DR12 held and is fixed without switching either hold capacitor, which would
step the sink gate or the offset current. In the loop benches at tt
(dcc_loop and osc_loop, with track_forced=1 for tracking) the
dark-current loop crosses unity gain at 0.52 MHz with 74 degrees of phase
margin in acquisition and at 52 kHz with 83 degrees in tracking. The offset
loop crosses at 0.53 MHz with 92 degrees in acquisition and at 62.6 kHz in
tracking, with 91.9 degrees (sign-off run of commit 05c0b81). Because the
offset loop keeps its gain, its residual offset is unchanged in tracking.
The offset_tracking row (psr bench with track_forced=1, 20 samples at the
five corners, `make mismatch`) reads at most 0.24 uA at tt and 0.55 uA at
fast_hot, against 2 uA.

DR13 held and is fixed by the detector of the plan, section 9.2. The
preamplifier lifts la2's signal clear of the rectifier's square-law region,
and the coupling at 1.5 MHz removes any static level at la2. The reference
chain on the ladder matches the signal chain, so gain and temperature
cancel in the two levels. The ladder's deassert taps sit 1.625 times the
assert taps, and the ratio of the two levels reads 1.54 to 1.65 over the
five corners (sigdet bench, schematic, outside sign-off). The detector's
design failures are kept in its design notes, among them "Detector
rectifier in its square-law region at fast_hot" and "Detector deassert
ratio at the cold corner". The los_hysteresis row comes from the levels
bench (benches/los_levels.sp). At tt the assert level, the deassert level
and their ratio read 6.10 and 9.61 uA p-p and 1.58 in the sign-off run of
commit 05c0b81. Over the five corners the ratio lies between 1.46 (slow)
and 1.62 (fast), and the assert level between 4.76 (fast) and 8.62 uA p-p
(fast_hot). The LOS bench serves los_clear and
los_set at every corner and both means in CI. Their mismatch rows with
20 samples at tt and fast_hot at a 10 uA mean run outside CI by
`make mismatch`, for the budget of DR16, and are met there (at most
0.378 us).

DR14 held and is fixed for the transconductor, whose offset of about 1 mV
(one sigma) now adds about 0.05 uA at IMON. imon copies a tenth of each sink
at the same gate and degeneration, and a small amplifier holds both copies
at one drain voltage (design note "Monitor mirror errors from unequal drain
voltages"). The imon row is met at every corner, where the worst error uses 0.12 of
its allowance at tt and 0.25 at fast_hot (imon bench, sign-off run of
commit 05c0b81). The imon_mismatch row is not yet met and is on the pending
list (signoff/pending). Its worst sample uses 2.05 times its allowance at
tt and 2.28 times at fast_hot, and 15 of the 40 samples are over (imon
bench, 20 samples at tt and fast_hot, `make mismatch`). The error comes from the TIA's own input offset, the
mismatch of its feedback resistors and that of each sink against its copy,
which DR14 did not name (design note "Monitor error set by the TIA's own
offset"). Holding the row needs the drawn TIA's sinks and input pair to
match about three times better.

DR15 held and is fixed by the AC coupling of DR13. A chain that stays
saturated for longer than the coupling's time constant gives the rectifier
no signal. Two more faults came out of the mean-step benches. The
dark-current loop slewed too slowly to leave saturation after a step from
dark to 200 uA, and the offset loop wound up meanwhile, so the eye after LOS
fell was closed. A slew boost that is off near balance and in tracking now
drives the sink gate (design note "Dark-current loop too slow for a step of
the mean"). After a step from 200 uA to dark the coupled jump held det_lo
high for about 0.25 us, and LOS set 0.503 us after the step at tt. The
coupling moved from 1 to 1.5 MHz (design note "Detector held high by a step
of the mean").
The step_up bench takes the mean from dark to 200 uA with 20 uA p-p and
measures the eye and the bit errors from 100 ns after LOS falls, across the
change to tracking. The step_down bench removes the light from a 200 uA
mean while the loops track, and measures LOS against the chain's saturation
and the delay of the return to acquisition. Both run at tt and at slow,
where the dark-current loop is slowest (0.39 MHz at 10 uA). They read
these figures in the sign-off run of commit 05c0b81. From dark to
200 uA, LOS clears 0.553 us after the step at tt and 0.653 us at slow, and
the eye from 100 ns later reads 490 mV at tt and 511 mV at slow with no bit
error, although the offset loop still settles over that window (0.42 and
0.52 UI of jitter). From 200 uA to dark while tracking, LOS sets 0.428 us
after the step at tt and 0.478 us at slow, against 0.5 us, and the loops are
back in acquisition 25 ns after LOS.

DR16 held and is fixed. The LOS bench runs one transient a sample, with
0.5 us of signal and 0.5 us after the loss at a 20 ps maximum step, the
clock at 40 MHz and SQ_EN high, and a run takes about 130 to 150 s. The
mismatch samples run at the 10 uA mean only, and squelch_release takes its
eye from the nominal runs. The eye bench, most of the run's cost, moved to a
20 ps maximum step after runs at 5, 10, 20 and 50 ps (design note "Eye
bench step lengthened to 20 ps"). The tracking and mean-step benches run
at 50 ps, which read within 0.6 mV and 0.001 UI of 20 ps at tt (design note
"Long benches at a 50 ps step"). No existing row left CI. The new blocks'
mismatch rows run by `make mismatch`, which records them in doc/mismatch.md.
The whole CI run of commit bc74076 still took 188 core-minutes on 8 cores
of this machine (182 for commit 05c0b81), against the plan's 160 on the slowest machine, about 93
here. The new rows' nominal runs take about 93 of them, the LOS bench with
its 20 ps step 29. The overrun is on the pending list (ci_budget).

RV7 held. Section 4 gives the model's mends. In `make model-jitter` the
model (parameters fitted at tt) and the tracking bench at tt run the same
600 bits after the seed of 2^15-1. They agree within 0.03 UI in three of
the four cases, which are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 18 20 24 24

   * - Mean (uA)
     - Loops
     - Model (UI p-p)
     - Transistors (UI p-p)
     - Within 0.03 UI
   * - 10
     - acquisition
     - 0.2364
     - 0.2631
     - yes
   * - 10
     - tracking
     - 0.0292
     - 0.0277
     - yes
   * - 200
     - acquisition
     - 0.2457
     - 0.2898
     - no
   * - 200
     - tracking
     - 0.0307
     - 0.0303
     - yes

In acquisition at 200 uA the model reads 0.044 UI low, so the agreement
there is not yet met and is on the pending list (signoff/pending). Both
tracking cases agree, and the tracking_model_jitter and tracking_model_eye
rows rest on the model in tracking. The krait-rx datasheet, section 5.5
(Jitter against the transistors), states the agreement.
