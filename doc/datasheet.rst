.. ---------------------------------------------------------------------------
.. datasheet.rst   krait-rx 1 Gb/s optical receiver front end
.. ---------------------------------------------------------------------------

========================================================
krait-rx, 1 Gb/s differential optical receiver front end
========================================================

1 Design
========

krait-rx turns the photocurrent of a 400 fF photodiode into a CML signal on
a 100 ohm differential line at 1 Gb/s. It is built in SKY130 from 1.8 V MOS
devices, resistors and MIM capacitors of the kit only, runs from 1.62 to
1.98 V and from -20 to 80 C, and opens an eye of 515 mV at 20 uA p-p at the
typical corner (section 4, extracted TIA).

The photodiode drives IN of a fully differential shunt-feedback TIA. The
other TIA input, INB, carries a matched 400 fF MIM capacitor and a matched
copy of the input sink, so both inputs see the same capacitance and the same
paths to the supplies, and supply ripple leaves the TIA as common mode. The
INB sink runs at a fixed 100 uA, and the dark-current loop (dcc) sets the IN
sink to the mean photocurrent plus 100 uA, so both feedback resistors carry
the same current. Four CML limiting stages (la1 to la4) with NMOS
active-inductor loads and PMOS bleeds follow. The offset loop (osc) senses
la4 and injects a correcting current at la1's outputs, so every limiting
stage lies inside it. A CML driver (drv) with 50 ohm poly back-terminations
drives the line. All bias currents are mirrored from a 100 uA reference at
IBIAS.

The block diagram below shows the chain and its two loops.

::

            VPD (clean)
              |
             PD 400f                 dcc: RC low-pass, transconductor, hold cap
              |                 +----------------------------------------------------+
     IN ------+--[sink]-----+   |                                                    |
                            |   v                                                    |
                       +---------+    +-----+   +-----+   +-----+   +-----+   +-----+    OUTP
     dummy 400f ---INB-|   tia   |===>| la  |==>| la  |==>| la  |==>| la  |==>| drv |==> 100 ohm
     + matched sink    |  Rf 2k  |    |  1  |   |  2  |   |  3  |   |  4  |   | 50R |    OUTN
     at 100 uA         +---------+    +-----+   +-----+   +-----+   +-----+   +-----+
                                         ^                             |
                                         +------------ osc <-----------+
     IBIAS --> bias --> tails, bleeds, cascode, INB sink, loop biases

The blocks and their main devices are listed in the following table. Each
block is one xschem cell in cells/, with the reasons for its sizes beside the
devices.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Block
     - Circuit
     - Main figures (tt, model bench fit, extracted TIA)
   * - tia
     - Two halves of lvt input NMOS, lvt cascode and res_high_po load with a
       PMOS bleed, 2 kohm res_high_po feedback resistors, 400 fF MIM dummy
       on INB, degenerated sinks on IN and INB
     - 1720 ohm differential, pole pair at 856 MHz with Q 0.94
   * - dcc
     - RC low-pass of the TIA outputs, error transconductor, slew boost
       that is off near balance, hold capacitor at the IN sink gate
     - high-pass corner 0.45 MHz
   * - la_stage (la1 to la4)
     - Regular-Vt NMOS pair (300/0.15), 2 mA tail, lvt active-inductor
       loads with poly gate resistors, PMOS bleeds, 1.4 kohm across the
       outputs
     - gain 2.26 to 2.38, section zero 1.28 to 2.14 GHz
   * - osc
     - RC low-pass (5.8 pF MIM) of la4's outputs, transconductor injecting
       into la1's outputs
     - high-pass corner 0.57 MHz
   * - drv
     - lvt CML pair, 10 mA tail, two 50 ohm poly back-terminations
     - gain 1.67 into the line
   * - bias
     - Mirrors from IBIAS to every tail, bleed, cascode, the INB sink and
       both loops
     - no self-biased core

2 Pins
======

The pins of the top cell krait_rx are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Type
     - Function
   * - IN
     - input
     - Photodiode anode. The photocurrent flows into IN.
   * - IBIAS
     - input
     - Bias reference, 100 uA into the pin from a clean source
   * - OUTP, OUTN
     - output
     - CML data output, 50 ohm back-terminated, for a 100 ohm differential
       line
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - 0 V, also the ground of the dummy capacitor and both sinks

3 Operating conditions
======================

The chain is specified and simulated under the conditions in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 50 20 20 10

   * - Parameter
     - Min
     - Max
     - Unit
   * - Supply voltage VDD
     - 1.62
     - 1.98
     - V
   * - Temperature
     - -20
     - 80
     - C
   * - Mean photocurrent
     - 10
     - 200
     - uA
   * - Signal photocurrent, p-p
     - 20
     - 200
     - uA
   * - Photodiode capacitance, cathode on a clean 1.8 V
     - 400
     - 400
     - fF
   * - Bias current into IBIAS
     - 100
     - 100
     - uA
   * - Line load, differential, with 1 pF on each output
     - 100
     - 100
     - ohm

Every bench runs the chain at the corners of the following table. The first
four are the specification's. fast_hot is the project's own, because it gives
the least stage gain of every crossing of the ranges.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 18 38

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - slow
     - ss
     - 1.62
     - 80
     - high
   * - cold
     - ss
     - 1.62
     - -20
     - high
   * - fast
     - ff
     - 1.98
     - -20
     - low
   * - fast_hot
     - ff
     - 1.62
     - 80
     - low

4 Electrical characteristics
============================

The figures in this section come from the sign-off run that `.ci/run` made
on a clean clone of commit 5e89469. That run simulated the extracted TIA
(Magic, capacitance only) and the schematic netlists of the other blocks,
which are not drawn. The typical column is the worse of the two means (10 and 200 uA) at tt. The
worst column is the worst over the five corners and both means, with the
corner named.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Limit
     - Typical
     - Worst
     - Worst at
   * - Bit errors, PRBS7 at 20 uA p-p
     - 0
     - 0
     - 0
     - every corner
   * - TIA transimpedance at 50 MHz (ohm)
     - >= 1300
     - 1720
     - 1456
     - fast_hot, 200 uA
   * - Chain transimpedance at 50 MHz (kohm)
     -
     - 78.5
     -
     - typical only
   * - Chain -3 dB bandwidth (MHz)
     - >= 600
     - 1045
     - 896
     - slow, 200 uA
   * - Eye opening at 1 Gb/s, 20 uA p-p (mV)
     - >= 300
     - 515
     - 450
     - fast_hot, 200 uA
   * - Deterministic jitter (UI p-p)
     - <= 0.2
     - 0.022
     - 0.047
     - cold, 200 uA
   * - Input noise to 1 GHz (uA rms)
     - <= 0.7
     - 0.31
     - 0.34
     - fast_hot, 200 uA
   * - Equivalent input of 10 mV supply ripple, 1 to 200 MHz, worst of 20
       mismatch samples (uA peak)
     - <= 0.5
     - 0.056
     - 0.135
     - cold, 200 uA
   * - Settled offset referred to the input, worst of 20 mismatch samples
       (uA)
     - <= 2
     -
     - 1.23
     - fast_hot, 10 uA
   * - Eye opening, worst of 20 mismatch samples (mV)
     - >= 300
     -
     - 437
     - fast_hot, 10 uA
   * - Supply power (mW)
     - <= 95
     - 42.9
     -
     - typical only
   * - Headroom, least Vds - Vdsat of la1 to drv (mV)
     - >= 0
     -
     - 70.3
     - cold only
   * - TIA phase margin (deg)
     - >= 45
     - 67.1
     - 64.2
     - cold, 10 uA
   * - Dark-current loop phase margin (deg)
     - >= 60
     - 78.8
     - 78.6
     - fast, 200 uA
   * - Offset loop phase margin (deg)
     - >= 60
     - 92.6
     - 92.0
     - fast, 200 uA
   * - Power-up to both loops settled (us)
     - <= 10
     - 3.1
     - 4.1
     - slow, 200 uA
   * - Eye opening at 1.25 Gb/s (mV), stretch
     - >= 300
     - 509
     - 452
     - fast_hot, 200 uA
   * - Jitter at 200 uA p-p on a 200 uA mean (UI p-p), stretch
     - <= 0.25
     - 0.046
     - 0.124
     - cold

The chain was also run at eight crossings of the ranges (both process skews
at the cold end, high and low passives against the supply and temperature
ends), outside CI, by `make crossings`, which writes doc/crossings.md from
the extracted TIA. Every row holds there. The least eye is 422.3 mV, the
least headroom 67.2 mV, and the model's bandwidth stays within 1.65% of the
transistors'.

5 Real-number model
===================

5.1 Equations
-------------

The model in model/ is SystemVerilog with real-valued signals, one module a
block, and runs in Icarus (iverilog -g2012). Time advances in a fixed step of
1 ps, and each section is updated by its exact discrete-time form for an
input held over the step. The equations of the blocks are listed in the
following table. Each block's parameter names carry the block's name as a
prefix (tia_zt_ohm, la1_gain and so on).

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Block
     - Equation
     - Parameters
   * - tia
     - v = zt (i_in - i_sink) / (1 + s/(q w0) + s^2/w0^2)
     - zt_ohm, f0_hz, q
   * - la1 to la4, drv
     - v = swing tanh(u (1 + a u^2) / (1 + b u^2)), u = x / swing,
       x = gain (1 + s/wz) / (1 + s/(q w0) + s^2/w0^2) v_in, and v moves by
       at most the slew (la1 to la4)
     - gain, fz_hz, f0_hz, q, swing_v, shape_num (a), shape_den (b),
       slew_v_per_s
   * - dcc
     - d(i_sink)/dt = (wi / zt) v_f, v_f = v_tia / (1 + s/wp), with wi set
       so that the loop's high-pass falls 3 dB at f_dcc
     - dcc_corner_hz, dcc_filter_hz, and their tracking pair
   * - osc
     - x = k v_la4 / (1 + s/wp), k = T0 / (gain_la2 gain_la3 gain_la4),
       wp = 2 pi f_osc / sqrt((1 + T0)^2 - 2), and x is subtracted at la2's
       input
     - osc_corner_hz, osc_loop_gain (T0), osc_track_corner_hz

The TIA needs its complex pole pair, because it peaks by about 1 dB and real
poles cannot show that. Each stage needs its real zero, because the load's
gate resistor makes a stage fall at 20 dB a decade above its peak. A zero
frequency of 0 means that the fit found no zero, as for the driver, whose
response is two real poles (q below 0.5) with the first near 6 GHz.

A stage's gain rises with the signal before it limits, from 2.26 near zero
to about 4 at la2 to la4, because the load of the side that turns off
carries less current, and its output moves no faster than its tail current
charges the load (3.0 to 3.7 V/ns for la2 to la4 at tt). The offset loop
senses la4 as la4 limits it, so both set how far the loop follows
unbalanced data. The dark-current loop is an integrator behind the RC
low-pass of its input, and the offset loop a finite gain behind its filter,
as in the circuits. While the track input is high each loop runs at its
tracking corner, the dark-current loop with its own tracking pole and the
offset loop at the same gain.

5.2 Fit
-------

The model bench (`model` in signoff/krait_rx.toml, scripts/model_bench.tcl)
fits every parameter at the corner of its run from each block's own runs in
benches/model_blocks.sp. A break before the inputs of la1 to la4 and drv
holds each input at the chain's operating point, so one block at a time is
driven by an ideal differential source and keeps its own load (the next
stage, or the line for the driver). The TIA is driven by the photocurrent
and loaded by la1. Each AC response from 10 kHz to 20 GHz gives the section,
fitted from 20 MHz to the block's own -3 dB point by least squares on the
complex response (Levy's form, reweighted), after the loop's first-order
high-pass is divided out. The TIA's response gives the dark-current loop's
corner and la1's the offset loop's, where the magnitude falls 3 dB below its
50 MHz value. A DC sweep of each stage's input into limiting gives its swing, half the
span of its differential output (456 to 530 mV for la1, 507 to 594 mV for
la2 to la4 and 234 to 261 mV for the driver into the line). For la1's sweep
la2's input is held at the operating point, so that the offset loop does not
pull la1's transfer back. The fit never reads the chain's response.

Each loop's filter comes from the loop gain T = 1/h - 1 of the block's
response h with its loop closed, up to a decade above the loop's corner:
wi / (s (1 + s/wp)) for the TIA (1.73 MHz at tt and 100 uA) and
T0 / (1 + s/wp) for la1 (T0 = 21.1). Each stage's shape comes from its DC
sweep in 10 mV steps, by least squares on atanh(v/swing), and its slew from
a transient of steps of +-0.3 V at la1's input through the chain. The same
deck runs the TIA and la1 again with the track bridge held high
(track_forced=1) for the tracking corners, 52.4 kHz (dark-current loop) and
64.6 kHz (offset loop) at tt.

The model then runs a small-signal sine sweep in Icarus (model/sweep_tb.sv),
in 5% steps and then 0.25% steps across the -3 dB point, and the bench runs
the chain_ac deck on the transistors for the reference. Both bandwidths are
taken at 1/sqrt(2) of the gain at 50 MHz, with a 100 uA mean.

The fitted parameters at each corner are listed in the following table, from
`signoff sim signoff/krait_rx.toml model --corner tt,slow,cold,fast,fast_hot
--samples 0` on commit 5e89469 (extracted TIA, other blocks schematic). The
model bench of that commit's sign-off run gave the same bandwidth errors.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Parameter
     - tt
     - slow
     - cold
     - fast
     - fast_hot
   * - TIA transimpedance (ohm)
     - 1722
     - 1958
     - 1911
     - 1460
     - 1458
   * - TIA pole pair f0 (MHz)
     - 856
     - 697
     - 772
     - 1026
     - 892
   * - TIA q
     - 0.94
     - 0.93
     - 1.00
     - 0.92
     - 0.84
   * - la1 gain
     - 2.38
     - 2.20
     - 2.02
     - 2.72
     - 1.92
   * - la1 zero (GHz)
     - 1.31
     - 1.26
     - 1.26
     - 1.19
     - 1.92
   * - la1 pole pair f0 (GHz)
     - 1.41
     - 1.39
     - 1.52
     - 1.38
     - 1.77
   * - la1 q
     - 0.60
     - 0.64
     - 0.67
     - 0.57
     - 0.63
   * - la1 swing, differential peak (mV)
     - 524
     - 530
     - 528
     - 502
     - 456
   * - la2 gain
     - 2.26
     - 2.40
     - 2.28
     - 2.26
     - 1.98
   * - la2 zero (GHz)
     - 1.28
     - 1.13
     - 1.10
     - 1.39
     - 1.74
   * - la2 pole pair f0 (GHz)
     - 1.49
     - 1.30
     - 1.36
     - 1.74
     - 1.74
   * - la2 q
     - 0.61
     - 0.61
     - 0.63
     - 0.60
     - 0.62
   * - la2 swing, differential peak (mV)
     - 569
     - 590
     - 594
     - 539
     - 507
   * - la3 gain
     - 2.28
     - 2.40
     - 2.28
     - 2.29
     - 1.99
   * - la3 zero (GHz)
     - 2.14
     - 1.74
     - 1.59
     - 2.07
     - 3.11
   * - la3 pole pair f0 (GHz)
     - 1.90
     - 1.60
     - 1.63
     - 2.11
     - 2.24
   * - la3 q
     - 0.65
     - 0.64
     - 0.67
     - 0.63
     - 0.64
   * - la3 swing, differential peak (mV)
     - 569
     - 591
     - 594
     - 539
     - 507
   * - la4 gain
     - 2.26
     - 2.39
     - 2.26
     - 2.28
     - 1.98
   * - la4 zero (GHz)
     - 1.58
     - 1.39
     - 1.38
     - 1.78
     - 1.99
   * - la4 pole pair f0 (GHz)
     - 1.39
     - 1.22
     - 1.29
     - 1.65
     - 1.57
   * - la4 q
     - 0.68
     - 0.68
     - 0.70
     - 0.68
     - 0.67
   * - la4 swing, differential peak (mV)
     - 569
     - 591
     - 594
     - 539
     - 507
   * - drv gain
     - 1.67
     - 1.56
     - 1.80
     - 1.70
     - 1.37
   * - drv pole pair f0 (GHz)
     - 19.1
     - 16.5
     - 18.9
     - 22.2
     - 18.3
   * - drv q
     - 0.28
     - 0.28
     - 0.26
     - 0.29
     - 0.31
   * - drv swing, differential peak (mV)
     - 248
     - 261
     - 241
     - 234
     - 234
   * - Dark-current loop corner (MHz)
     - 0.45
     - 0.36
     - 0.40
     - 0.57
     - 0.49
   * - Offset loop corner (MHz)
     - 0.57
     - 0.34
     - 0.35
     - 0.96
     - 0.29

The limits' shapes and slews, the loops' filters and gain and the tracking
corners were added to the model after that commit. The model bench prints
every parameter with its figures at the corner of its run.

5.3 Agreement
-------------

The model's chain bandwidth is held within 10% of the transistors' at every
corner by the specification's model agreement row. The following table lists
both bandwidths from the same runs as the parameters.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Model (MHz)
     - Transistors (MHz)
     - Error (%)
   * - tt
     - 1056.6
     - 1046.0
     - +1.01
   * - slow
     - 901.9
     - 898.3
     - +0.40
   * - cold
     - 1109.8
     - 1101.2
     - +0.78
   * - fast
     - 1238.9
     - 1221.9
     - +1.39
   * - fast_hot
     - 1022.5
     - 1030.7
     - -0.80

5.4 Long eyes and the eye against rate
--------------------------------------

Records too long for CI run on the model, by `make model-eye`, which writes
doc/model_eye.md with every run, failures too. Its parameters are those of
`make model-fit`, the model bench at tt (extracted TIA), and the
photocurrent is 20 uA p-p on a 100 uA mean with 100 ps edges, as in the
transistor eye bench, with the loops in acquisition. The long eyes run at a
step of 25 ps (design note "Time step of the model's tracking runs"). The
results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Model run
     - Eye (mV)
     - Jitter (UI p-p)
     - Bit errors
     - Offset loop correction (mV)
   * - PRBS7, 32767 bits at 1 Gb/s
     - 495.2
     - 0.030
     - 0
     - -1.07 to 2.30
   * - PRBS of 2^15-1, 32767 bits at 1 Gb/s
     - 494.1
     - 0.274
     - 0
     - -12.33 to 8.39

The model's eye at 1 Gb/s is 495.2 mV against 515 mV on the transistors,
because its driver limits at the swing of its DC sweep (248 mV differential
peak). The rate was then raised in steps of 10% and 1% with PRBS7 of 2032
bits at a step of 1 ps, and the model's eye falls to 300 mV at 3.01 Gb/s,
while its jitter grows from 0.029 UI at 1 Gb/s to 0.38 UI there
(doc/model_eye.md, section 2).

5.5 Jitter against the transistors
----------------------------------

The model's jitter is set against the transistors' on the same stretch of
2^15-1 by `make model-jitter`, which writes doc/model_jitter.md. The stream
starts 1600 bits before the all-ones seed and the 600 bits from the seed on
are measured, at 20 uA p-p with 100 ps edges, with the loops in acquisition
(logic held in reset) or in tracking (track bridge held high) from the start.
The transistor runs are the tracking bench at tt (extracted TIA), and the
model runs with the parameters that the model bench fits at tt and at the
same mean. The figures are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 18 22 22 22

   * - Mean (uA)
     - Loops
     - Model (UI p-p)
     - Transistors (UI p-p)
     - Difference (UI)
   * - 10
     - acquisition
     - 0.236
     - 0.263
     - -0.027
   * - 10
     - tracking
     - 0.029
     - 0.028
     - +0.002
   * - 200
     - acquisition
     - 0.246
     - 0.290
     - -0.044
   * - 200
     - tracking
     - 0.031
     - 0.030
     - +0.000

The model agrees within 0.03 UI in tracking at both means and in
acquisition at 10 uA. In acquisition at 200 uA it reads 0.044 UI low,
because its limiting stages do not slow on edges that leave a deeply driven
state as the transistor stages do, which adds 0.12 UI of spread between
la2's input and la4 on transistors against 0.06 UI in the model. The eyes
agree within 11 mV and neither view has a bit error.

In tracking from the start, at equilibrium for a 100 uA mean, the model
bench at each corner runs the whole 2^15-1 sequence and a run of 72 ones
inserted in PRBS7 at a step of 25 ps, and prints the worse jitter, the
lesser eye and the first bit, counted from the seed, of the sequence's worst
600-bit window (tracking_jitter_ui, tracking_eye_mv, tracking_worst_bit).

6 Curves
========

Every curve below is drawn by gnuplot from the bench run named beneath it,
by `make plots` (scripts/curves.tcl, scripts/eye_plot.tcl and
scripts/layout_png.py). The runs simulate the extracted TIA and the
schematic netlists of the other blocks at tt.

The chain's differential transimpedance peaks by about 2.2 dB near 590 MHz
and falls 3 dB at 1047 MHz (10 uA) and 1045 MHz (200 uA).

.. figure:: plots/chain_response.png

   Chain transimpedance into the line, chain_ac bench at tt.

The eye at 20 uA p-p on a 10 uA mean opens 515 mV with 0.022 UI of
jitter, and no bit is wrong.

.. figure:: plots/eye_tt_10u.png

   Eye at 1 Gb/s, PRBS7, 20 uA p-p on a 10 uA mean, eye bench at tt.

.. figure:: plots/eye_tt_200u.png

   The same eye on a 200 uA mean.

The input-referred noise density is 7.2 pA/sqrt(Hz) at 100 MHz and
11.0 pA/sqrt(Hz) at 1 GHz. Below 10 MHz it rises, because the dark-current
loop lowers the transimpedance there while its sink adds noise.

.. figure:: plots/noise_density.png

   Input-referred noise current density, noise bench at tt.

The equivalent input of 10 mV of supply ripple is largest at 1 MHz, the low
end of the specification's range, at 0.042 uA (10 uA mean), and falls to a
few nA near 60 MHz.

.. figure:: plots/supply_rejection.png

   Equivalent input current of 10 mV supply ripple, psr bench at tt without
   mismatch.

7 Loop corners and the data they suit
=====================================

The dark-current loop and the offset loop are first-order high-passes with
corners below 1 MHz. Their corners at each corner of the chain are listed in
the following table, from the model bench's fits of section 5 (where the
TIA's and la1's own responses fall 3 dB below their 50 MHz values, 100 uA
mean, extracted TIA). The corners at other means were not measured by this
bench. The loops' phase margins and start-up are rows of section 4.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Corner (MHz)
     - tt
     - slow
     - cold
     - fast
     - fast_hot
   * - Dark-current loop
     - 0.45
     - 0.36
     - 0.40
     - 0.57
     - 0.49
   * - Offset loop
     - 0.57
     - 0.34
     - 0.35
     - 0.96
     - 0.29

Both loops therefore follow the mean of the data over a few hundred bits,
with time constants of 166 to 550 ns (166 to 550 bits at 1 Gb/s). A run of N
equal bits lets the TIA's output droop by about N/280 of the signal at the
fast corner, where the dark-current loop is fastest (0.57 MHz), and data
whose density of ones strays from one half over hundreds of bits moves the
decision threshold and shifts the rising edges against the falling ones. The chain suits DC-balanced line codes with short
runs, such as 8b/10b (runs of at most 5 bits) and scrambled data of the
statistics of a PRBS of 2^15-1 (runs of at most 15 bits). It does not suit
unscrambled NRZ with long runs, or bursts with long idle gaps, after which
both loops must settle again (3.1 to 4.1 us from power-up, section 4).

The long model eyes of section 5.4 show the effect. Over 32767 bits of the
PRBS of 2^15-1, whose density of ones strays further from one half over a
few hundred bits than PRBS7's, the offset loop's correction swings over
20.7 mV against 3.4 mV for PRBS7, and the jitter grows from 0.030 to
0.274 UI, with no bit error. The model reads that jitter low by up to
0.044 UI in acquisition (section 5.5).

In tracking, at the model bench's tracking corners (52.4 kHz for the
dark-current loop and 64.6 kHz for the offset loop at tt), the model's
jitter over the whole sequence and a 72-bit run of ones is at most
0.054 UI at tt and 0.080 UI over the five corners (fast), with an eye of at
least 449 mV (fast_hot).

8 Layout
========

The TIA is drawn in Magic by layout/tia.tcl (`make layout`), 63.9 by
116.2 um. Its halves are mirrored about the cell's centre line, the input
pair and the cascodes are common-centroid, the loads and the feedback
resistors are matched as separate pairs with VSS dummies, and guard rings
surround the devices. The IN port sits at the left edge for the pad route,
and OUTP and OUTN leave at the top toward la1.

.. figure:: plots/tia_layout.png

   The TIA as drawn, from the GDS that `signoff extract signoff/tia.toml tia`
   writes.

The TIA's layout is signed off alone by `signoff run signoff/tia.toml`, whose
results from the clean-clone CI run of commit 5e89469 are listed in the
following table. The extracted wiring adds 32.0 fF on IN, 35.6 fF on INB,
37.1 fF on OUTP and 38.2 fF on OUTN.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Check
     - Limit
     - Result
   * - DRC, Magic's full rules and the kit's KLayout deck
     - no error
     - no error
   * - LVS against the schematic
     - match
     - match, 23 devices
   * - Transimpedance of the extracted TIA, worst corner (ohm)
     - >= 1300
     - 1457 (fast, 200 uA)

dcc, la_stage, osc, drv and bias are not drawn. Their figures come from
their schematics with estimated wire loads in the top cell.

9 Verification
==============

The project is signed off by `signoff run` on each configuration in
signoff/, which `.ci/run` calls on every landing from a clean clone. Only a
last line of SIGNOFF PASS is signed off, and both signoff/krait_rx.toml and
signoff/tia.toml ended SIGNOFF PASS in the run on commit 5e89469. What was run and what was not is
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Item
     - Run
     - Not run
   * - Every row of the specification and the project's own rows
     - at the five corners and both means, on the extracted TIA and the
       other blocks' schematics, with 20 fixed-seed mismatch samples for the
       supply rejection, offset and mismatch eye rows (CI)
     - on a drawn la_stage, osc, drv or bias, which are not drawn
   * - Model agreement
     - at the five corners, extracted TIA (CI)
     - with mismatch
   * - TIA layout
     - Magic and KLayout DRC, LVS and the transimpedance row on the
       extracted netlist (CI, signoff/tia.toml)
     - resistance extraction (the extraction is capacitance only), the
       route from the photodiode pad
   * - Crossings of the ranges
     - every bench at eight crossings (`make crossings`, outside CI)
     - mismatch at the crossings, except one eye run of 20 samples at
       cold_rclow (406.5 mV worst, no error)
   * - Long data patterns
     - PRBS7 and 2^15-1 on the model (`make model-eye`, outside CI)
     - on the transistors, whose eye bench runs 127 bits of PRBS7
   * - Noise
     - .noise at the five corners, integrated to 1 GHz
     - transient noise, since the devices are silent in transient
   * - Planted faults
     - three, each caught: swapped dark-current transconductor inputs
       (startup row), la_stage pair at L = 1.5 um (bandwidth row), TIA
       feedback resistor landed on the wrong output (lvs)
     -

10 Changes from the GBT-style receiver
======================================

The design follows the GBT optical receiver of the reference
(High-Speed Data Links in CMOS Technology, sections "A 5 Gbit/s
Radiation-hard Optical Receiver for GBT" to "Performance Summary of the GBT
Optical Receiver"): a fully differential shunt-feedback TIA for a 400 fF
photodiode, a four-stage limiting amplifier with active inductive peaking
and offset compensation, and a back-terminated line driver, with the same
20 uA p-p sensitivity. The changes and their reasons are listed in the
following table. The GBT figures are the reference's, and krait-rx's come
from the runs of sections 4 and 5 at tt (the CI run of commit 5e89469 on the
extracted TIA, and the model bench's fit for the TIA's 856 MHz pole pair).

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Topic
     - GBT receiver
     - krait-rx, and why
   * - Rate and supply
     - 5 Gb/s, 2 to 2.5 V
     - 1 Gb/s from 1.62 to 1.98 V. The TIA's cascode and the CML stages
       must fit under 1.62 V, so the la stages carry most of each half's
       current in PMOS bleeds and keep their loads near one threshold.
   * - Input coupling
     - on-chip AC coupling between the photodiode and the TIA
     - DC coupled. A dark-current loop sinks the mean photocurrent at IN,
       and INB carries a matched 400 fF MIM capacitor and a matched sink at
       a fixed 100 uA, so both inputs are alike and supply ripple leaves as
       common mode. Supply rejection is this design's first concern, since
       it sits beside switching logic.
   * - TIA bandwidth
     - inductive peaking, about 700 ohm and 5.1 GHz
     - no inductor. At 1 Gb/s the shunt-feedback TIA reaches 856 MHz with
       2 kohm feedback and about 1 dB of its own peaking, and its
       differential transimpedance is 1720 ohm.
   * - Limiting stages
     - modified Cherry-Hooper with resistive loads and active inductive
       peaking, gain 100 at TT
     - plain CML pairs with NMOS active-inductor loads, gain about 2.3 each
       and 45 for the four stages and the driver at tt. One pair a stage
       reaches the bandwidth that 1 Gb/s needs, where a Cherry-Hooper stage
       would add a second pair and its current to each stage.
   * - Offset loop
     - offset compensation
     - senses the last stage, la4, and injects at la1's outputs, so all
       four stages lie inside it.
   * - Driver
     - 50 ohm line driver, +/-0.2 V
     - CML driver with 50 ohm poly back-terminations into a 100 ohm
       differential line, about 500 mV eye.
   * - Power
     - 95 mW
     - 42.9 mW at tt.
   * - Radiation
     - tolerant past 200 Mrad
     - not a goal, neither designed for nor simulated.
   * - Added features
     - regulator, leakage indicator, squelch
     - none of them.
