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
copy of the input sink, so both inputs see the same capacitance, so ripple
on VDD leaves the TIA as common mode. The dummy returns to VSS and the
photodiode to its cathode bias, so that bias must be clean against VSS.
Ripple between the two enters IN as signal current through the photodiode's
capacitance, and is not rejected. The INB sink runs at a fixed 100 uA, and
the dark-current loop (dcc) sets the IN sink to the mean photocurrent plus
100 uA, so both feedback resistors carry the same current. Four CML limiting
stages (la1 to la4) with NMOS active-inductor loads and PMOS bleeds follow.
The offset loop (osc) senses la4 and injects a correcting current at la1's
outputs, so every limiting stage lies inside it. A CML driver (drv) with 50
ohm poly back-terminations drives the line. All bias currents are mirrored
from a 100 uA reference at IBIAS.

A signal detector (sigdet) on la2's outputs and the logic (los_ctrl) report
a lost signal on LOS, and while SQ_EN is high a lost signal also squelches
the driver. The same logic runs both loops in one of two modes. In
acquisition their corners lie near 0.5 MHz, so that power-up and the return
of a signal settle within a few microseconds. In tracking their corners fall
to about a tenth, so that scrambled data moves the decision threshold
little (section 7). A mean-current monitor (imon) delivers the mean
photocurrent over 10 at IMON.

The block diagram below shows the chain, its two loops, the detector, the
logic and the monitor.

::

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

The blocks and their main devices are listed in the following table. Each
block is one xschem cell in cells/, with the reasons for its sizes beside the
devices. The figures of the chain's blocks are the model bench's fits at tt
on the extracted TIA (section 5.2), and those of sigdet, imon and the logic
come from the runs of section 1.1.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Block
     - Circuit
     - Main figures (tt)
   * - tia
     - Two halves of lvt input NMOS, lvt cascode and res_high_po load with a
       PMOS bleed, 2 kohm res_high_po feedback resistors, 400 fF MIM dummy
       on INB, degenerated sinks on IN and INB
     - 1720 ohm differential, pole pair at 856 MHz with Q 0.94
   * - dcc
     - RC low-pass of the TIA outputs, weak-inversion error transconductor
       whose tail falls about tenfold and whose mirror gains 3 Mohm of
       degeneration in tracking, slew boost that is off near balance and in
       tracking, 5 pF hold capacitor at the IN sink gate, floor clamp for
       power-up
     - high-pass corner 0.45 MHz in acquisition, 52.4 kHz in tracking
   * - la_stage (la1 to la4)
     - Regular-Vt NMOS pair (300/0.15), 2 mA tail, lvt active-inductor
       loads with poly gate resistors, PMOS bleeds, 1.4 kohm across the
       outputs
     - gain 2.26 to 2.38, section zero 1.28 to 2.14 GHz
   * - osc
     - Preamplifier, RC low-pass (5.8 pF MIM) of la4's outputs with a series
       resistor of eight times the filter resistor that a transmission gate
       bypasses in acquisition, transconductor injecting into la1's outputs
     - high-pass corner 0.57 MHz in acquisition, 64.6 kHz in tracking
   * - drv
     - lvt CML pair, 10 mA tail, two 50 ohm poly back-terminations, squelch
       device M6 (gate SQ) that steers the whole tail to OUTP, and its off
       copy M7 on OUTN
     - gain 1.67 into the line
   * - sigdet
     - Preamplifier on la2's outputs, AC coupling at 1.5 MHz, full-wave
       rectifier and 40 ns low-pass, reference preamplifiers and rectifiers
       on a resistor ladder for the assert and deassert references, level
       select
       from LOS_LEVEL1 and LOS_LEVEL0, two comparators with CMOS outputs
       (det_lo, det_hi)
     - 573 uA of supply current, 10.7 fF on each la2 output
   * - imon
     - Copies of the IN and INB sinks at 1/10, an amplifier
       that holds both copies at one drain voltage, and a mirror that
       delivers their difference
     - mean photocurrent / 10, error 0.12 of its allowance
   * - los_ctrl, logic_io
     - los_ctrl is synthesisable SystemVerilog with input synchronisers,
       the assert and deassert counters, the acquisition timer and the LOS,
       sq and track registers. logic_io holds buffers of kit inverters on
       every logic pin and output, and the bridges to los_ctrl, which runs
       in Icarus by d_cosim in the benches.
     - 40 MHz clock, LOS after 8 clock periods, tracking 1 us after LOS
       clears
   * - bias
     - Mirrors from IBIAS to every tail, bleed, cascode, the INB sink, both
       loops, sigdet and imon
     - no self-biased core

1.1 Loss of signal, squelch and loop modes
------------------------------------------

The detector senses la2's outputs. Across the assert window of 4 to
10 uA p-p they swing too little for a MOS rectifier alone, so a two-stage
preamplifier lifts the signal clear of the rectifier's square-law region. Its output is AC coupled at 1.5 MHz, so a
static offset at la2, and a chain held saturated by a step of the mean
photocurrent, read as no signal. A full-wave rectifier and a 40 ns low-pass
give the signal's level. Reference preamplifiers and rectifiers of the same
form, driven from a resistor ladder, give the assert and deassert
references, so that gain and temperature largely cancel in both levels. The references stay DC coupled, because
the ladder's DC step cannot pass a coupling capacitor, and the signal's
coupling is biased at the assert reference's common mode. Two comparators
with about 3 mV of hysteresis drive det_lo, high while the signal lies
above the assert level, and det_hi, high while it lies above the deassert
level.

The detector's 20 uA bias (IBN_SIGDET) flows through the ladder, so no
mirror error scales the levels, which track the TIA's poly resistors.
LOS_LEVEL1 and LOS_LEVEL0 select the taps of the following table, in units
of about 1 kohm. Each code raises both taps by about 1.41, and every
deassert tap sits about 1.62 times its assert tap.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 26 26

   * - Code
     - LOS_LEVEL1
     - LOS_LEVEL0
     - Assert tap (units)
     - Deassert tap (units)
   * - 0
     - 0
     - 0
     - 8
     - 13
   * - 1
     - 0
     - 1
     - 11
     - 18
   * - 2
     - 1
     - 0
     - 16
     - 26
   * - 3
     - 1
     - 1
     - 23
     - 37

los_ctrl samples det_lo, det_hi and SQ_EN on CLK at 40 MHz, each through
two flip-flops, because none of them is related to the clock. LOS is set
once det_lo has been low for 8 consecutive clock periods and cleared once
det_hi has been high for 8, so a signal between the two levels keeps the
present state. With the synchroniser, LOS follows a change of the detector
by 10 clock periods (250 ns). A detector that reads below the assert level
and above the deassert level at once can only be faulty, and then LOS is
set.

The loops run in acquisition after reset and whenever LOS is high. The
acquisition timer holds acquisition for 40 clock periods (1 us) after LOS
clears, and track then rises and the loops change to tracking. track falls
one clock period after LOS is set, so a lost signal returns the loops to
acquisition within 25 ns. sq follows LOS one clock period later while the
synchronised SQ_EN is high. RST_N low resets the logic at once, with or
without a clock, to LOS high, sq low and the loops in acquisition. The
release of RST_N is synchronised and takes effect on the second CLK edge.

The registers of los_ctrl are listed in the following table, at the
default counts (ASSERT_COUNT and DEASSERT_COUNT of 8, ACQUIRE_COUNT of 40).

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 56

   * - Register
     - Bits
     - Reset
     - Function
   * - reset_stages
     - 2
     - 0
     - Reset synchroniser. RST_N clears it at once, and it fills with ones
       on the next two CLK edges.
   * - first_stage, second_stage
     - 3 each
     - 0
     - Two-flop synchronisers of SQ_EN, det_hi and det_lo
   * - quiet_count
     - 3
     - 0
     - Consecutive samples with det_lo low, cleared by det_lo high, held at 7
   * - active_count
     - 3
     - 0
     - Consecutive samples with det_hi high, cleared by det_hi low, held at
       7
   * - los
     - 1
     - 1
     - Set by the 8th sample with det_lo low, cleared by the 8th with det_hi
       high. Setting wins.
   * - acquire_count
     - 6
     - 0
     - Clock periods since LOS cleared, held at 0 while LOS or track is high
   * - track
     - 1
     - 0
     - Set on the 40th clock period with LOS low, cleared one period after
       LOS is set
   * - sq
     - 1
     - 0
     - LOS and the synchronised SQ_EN, one clock period later

While sq is high, the driver's M6 lifts the tail above the input pair's off
level and takes the whole 10 mA tail through OUTP's termination, so OUTN
stays above OUTP and the line sees no crossing. M7, an off copy of M6 on
OUTN, keeps the two outputs' capacitance equal. With SQ_EN low, LOS is
still reported and the output is never squelched.

track switches both loops without switching either hold capacitor, because
switching a capacitor would step the sink gate or the offset current. In
the dark-current loop it cuts the transconductor's tail about tenfold and
adds 3 Mohm to its mirror's degeneration, sized so that the change of mode
puts almost no charge on the hold capacitor. In the offset loop it opens the
gate across the series filter resistor, which slows the filter about
ninefold at the same loop gain, so the residual offset is the same in both
modes. In acquisition the dark-current loop's slew boost adds up to 10 uA
into the sink gate and 12 uA out of it while the filtered TIA output lies
more than about 50 mV from balance, which shortens power-up. The boost is
off near balance, so it moves neither the loop corner nor the offset, and
it is off in tracking, so the tracking loop keeps its own slew.

imon copies the IN and INB sinks at 1/10, at the same gate and
degeneration, and an amplifier holds both copies at one drain voltage.
The IN sink carries the mean photocurrent plus 100 uA and the INB sink
100 uA, so the difference of the copies, which a mirror delivers at IMON, is
the mean photocurrent over 10. IMON is a current output into a load to VSS
of up to 20 kohm. Its error must stay within 5% plus 0.2 uA of the mean
photocurrent over 10.

los_ctrl is written to be synthesised. In the benches it runs in Icarus by
ngspice's d_cosim inside logic_io, whose buffers of kit inverters meet every
bridge, so no ideal source drives an analog node. Icarus runs only once in
an ngspice process, so decks of more than one analysis (the AC, noise,
supply rejection, imon, loop and model block decks) hold the logic's
outputs at their reset levels instead (design note "Logic co-simulation runs
once in an ngspice process"), and the loop and supply rejection benches
reach tracking by holding the track bridge high (track_forced=1). Benches
that do not test loss of signal or tracking hold CLK still and RST_N low,
which leaves the loops in acquisition, LOS high and the output unsquelched.

The measured figures are listed in the following table. They come from
the sign-off run that `.ci/run` made on a clean clone of commit 05c0b81,
on the extracted TIA with the other blocks from their schematics, unless a
row names another run. The tt column is the worse of the two means at tt,
and the worst column the worst over the five corners. The los, step_up,
step_down and tracking benches clock the logic in Icarus with CLK at
40 MHz and SQ_EN high, and the others hold it in reset. The LOS bench
applies 16 uA p-p of PRBS7 for 0.5 us, then 4 uA p-p on a 10 uA mean or no
modulation on a 200 uA mean. The levels bench ramps the amplitude of PRBS7
exponentially from 3.5 to 20 uA p-p over 1.2 us and back at a 10 uA mean,
and takes each level as the geometric mean of its crossings up and down.
That mean cancels the filter's lag, but it also drops the comparators' own
hysteresis of about 3 mV, so it reads the assert level a little high and
the deassert level a little low against the levels that LOS acts on, and
the ratio errs low. The step_up bench brings the light from dark to a
200 uA mean with 20 uA p-p, and the step_down bench removes it from a
200 uA mean while the loops track. Both run at tt and slow only.

.. list-table::
   :header-rows: 1
   :widths: 38 12 10 22 18

   * - Figure
     - Limit
     - tt
     - Worst (corner)
     - Bench
   * - LOS cleared after the signal starts (us)
     - <= 0.5
     - 0.303
     - 0.353 (cold)
     - los
   * - LOS set after the signal falls (us)
     - <= 0.5
     - 0.328
     - 0.353 (slow)
     - los
   * - Squelched output, least of OUTN - OUTP (mV)
     - >= 200
     - 242
     - 234 (fast)
     - los
   * - Eye from 100 ns after LOS falls, 16 uA p-p (mV)
     - >= 300
     - 517
     - 408 (fast_hot)
     - los
   * - Jitter in that eye (UI p-p)
     -
     - 0.015
     - 0.023 (slow)
     - los
   * - Bit errors in that eye
     - 0
     - 0
     - 0
     - los
   * - Supply power (mW)
     - <= 95
     - 44.1
     -
     - eye, tt only
   * - Assert level, code 0 (uA p-p)
     - 4 to 10
     - 6.10
     - 4.76 (fast), 8.62 (fast_hot)
     - los_levels
   * - Deassert level, code 0 (uA p-p)
     -
     - 9.61
     - 7.71 (fast), 13.89 (fast_hot)
     - los_levels
   * - Deassert over assert level, code 0
     - >= 1.4
     - 1.58
     - 1.46 (slow)
     - los_levels
   * - LOS cleared after the light returns (us)
     -
     - 0.553
     - 0.653 (slow)
     - step_up
   * - Eye from 100 ns after LOS falls, 20 uA p-p (mV)
     - >= 300
     - 490
     - 511 (slow)
     - step_up
   * - Jitter in that eye (UI p-p)
     -
     - 0.42
     - 0.52 (slow)
     - step_up
   * - Bit errors in that eye
     - 0
     - 0
     - 0
     - step_up
   * - LOS set after the light is lost while tracking (us)
     - <= 0.5
     - 0.428
     - 0.478 (slow)
     - step_down
   * - Loops back in acquisition after LOS is set (ns)
     - <= 50
     - 25
     - 25
     - step_down
   * - Start-up to a settled chain (us)
     - <= 10
     - 2.6
     - 3.5 (slow)
     - startup
   * - IMON error at 10, 50 and 200 uA, share of the allowance
     - <= 1
     - 0.12
     - 0.25 (fast_hot)
     - imon
   * - Detector supply current (uA)
     -
     - 592
     -
     - sigdet_supply, sigdet alone, schematic
   * - Detector load on each la2 output (fF)
     -
     - 10.7
     -
     - AC deck, sigdet alone, schematic

The detector's supply current comes from `signoff sim benches/sigdet.toml
sigdet_supply` at tt, and its load from the design note "Detector
preamplifier bandwidth". The step_up eye has no bit error, but its jitter
comes from the offset loop, which is still settling from the step over that
window.

The loops in both modes are listed in the following table, from the
dcc_loop and osc_loop benches of the same sign-off run, at tt, with
track_forced=1 for tracking. The unity-gain frequencies come from the
runs' own logs.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Acquisition
     - Tracking
   * - Dark-current loop unity gain, 10 and 200 uA
     - 0.52, 0.62 MHz
     - 52, 62 kHz
   * - Offset loop unity gain
     - 0.53 MHz
     - 62.6 kHz
   * - Dark-current loop phase margin, worse mean at tt (deg)
     - 70.7
     - 81.9
   * - Offset loop phase margin, worse mean at tt (deg)
     - 92.5
     - 91.9
   * - Worst phase margin over the five corners (deg)
     - 69.4 (dcc, fast), 91.8 (osc, fast)
     - 80.4 (dcc, fast), 91.1 (osc, fast)

The mismatch rows of these blocks run outside CI by `make mismatch`, which
writes the record "krait-rx mismatch runs outside CI". There LOS clears
within 0.378 us and sets within 0.353 us in each of 20 samples at tt and
fast_hot, and the settled offset in tracking stays within 0.55 uA over
20 samples at five corners, against 2 uA. The monitor misses its mismatch
row, whose worst sample uses 2.05 times its allowance at tt and 2.28 times
at fast_hot (15 of 40 samples over). That row is on the pending list
(design note "Monitor error set by the TIA's own offset"). Only code 0 is
specified with the 20 uA p-p signal. With code 3 a 20 uA p-p signal does
not clear LOS at tt, cold and fast_hot, and codes 1 and 2 are not measured.
There code 3 asserts at 15.3, 16.9 and 23.6 uA p-p and deasserts at 22.8,
30.6 and 34.5 uA p-p (los_levels bench with LOS_LEVEL1 and LOS_LEVEL0 high
and the ramp's top at 40 uA p-p, `signoff sim` on commit b9f0f1c, extracted
TIA, other blocks schematic, outside the sign-off run).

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
       line. OUTN stays above OUTP while the output is squelched.
   * - CLK
     - input
     - Reference clock of the logic, 40 MHz, 1.8 V CMOS
   * - RST_N
     - input
     - Reset of the logic, active low. Low resets it at once to LOS high
       and the loops in acquisition, and the release takes effect on the
       second CLK edge.
   * - SQ_EN
     - input
     - Squelch enable. High lets LOS squelch the output.
   * - LOS_LEVEL1, LOS_LEVEL0
     - input
     - Assert level code LOS_LEVEL[1:0], static. Code 0 is the lowest
       level, and each code raises the level's tap by about 1.41. The
       20 uA p-p sensitivity is specified with code 0 only. With code 3 a
       20 uA p-p signal does not clear LOS.
   * - LOS
     - output
     - Loss of signal, high while the signal is lost, 1.8 V CMOS
   * - IMON
     - output
     - Current output, the mean photocurrent over 10, into a load to VSS
       of up to 20 kohm (20 kohm in the benches)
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
   * - Photodiode capacitance, cathode on 1.8 V clean against VSS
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
   * - Clock at CLK
     - 40
     - 40
     - MHz
   * - Load of IMON to VSS
     - 0
     - 20
     - kohm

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
corner named. That commit precedes the detector, the monitor, the loop modes
and the logic, whose figures are given in section 1.1.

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
corners below 1 MHz in acquisition and about a tenth of that in tracking.
Their corners are listed in the following table, from the model bench's fits
of section 5.2 (where the TIA's and la1's own responses fall 3 dB below their
50 MHz values, 100 uA mean, extracted TIA), in the sign-off run of commit
20a64e8, with the track bridge held high for the tracking corners.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Corner
     - tt
     - slow
     - cold
     - fast
     - fast_hot
   * - Dark-current loop, acquisition (MHz)
     - 0.46
     - 0.35
     - 0.43
     - 0.60
     - 0.46
   * - Offset loop, acquisition (MHz)
     - 0.56
     - 0.33
     - 0.34
     - 0.94
     - 0.29
   * - Dark-current loop, tracking (kHz)
     - 52.3
     - 36.8
     - 48.7
     - 73.4
     - 50.9
   * - Offset loop, tracking (kHz)
     - 64.6
     - 38.7
     - 39.4
     - 109.1
     - 33.3

The offset loop's tracking corner at fast, 109 kHz, lies above the plan's
budget of 30 to 100 kHz, although the loop keeps 91 degrees of phase margin
there (section 1.1).

Over the five corners and both means, the dark-current loop crosses unity
gain between 0.39 and 0.82 MHz in acquisition and between 36 and 90 kHz in
tracking (dcc_loop bench, design note "Dark-current tracking corner only
seven times lower"). Both loops' unity-gain frequencies and phase margins
in both modes at tt are given in section 1.1, and the phase margins in
acquisition and the start-up at every corner in section 4.

In acquisition both loops follow the mean of the data over a few hundred
bits, with time constants of 169 to 550 ns (169 to 550 bits at 1 Gb/s). A
run of N equal bits lets the TIA's output droop by about N/265 of the signal
at the fast corner, where the dark-current loop is fastest (0.60 MHz), and
data whose density of ones strays from one half over hundreds of bits moves
the decision threshold and shifts the rising edges against the falling ones.
In tracking the corners, and with them both effects, are about ten times
smaller.

The jitter in both modes was measured on the model and on the transistors,
always at 20 uA p-p with 100 ps edges at 1 Gb/s. The model runs with the
parameters that the model bench fits on the extracted TIA. The transistor
runs are the tracking bench at tt on the extracted TIA with the other blocks
from their schematics, except the PRBS7 row, which is the eye bench of
section 4. In the runs that hold one mode from the start, the stream begins
1600 bits before the all-ones seed of 2^15-1 and the 600 bits from the seed
on are measured, with the logic held in reset for acquisition or the track
bridge held high for tracking. The figures are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 12 18 34 14 22

   * - View
     - Loops
     - Pattern and mean
     - Jitter (UI p-p)
     - Run
   * - model
     - acquisition
     - PRBS7, 32767 bits, 100 uA
     - 0.030
     - `make model-eye`, tt fit (section 5.4)
   * - model
     - acquisition
     - 2^15-1, 32767 bits, 100 uA
     - 0.274
     - `make model-eye`, tt fit (section 5.4)
   * - model
     - tracking
     - whole 2^15-1 sequence and a 72-bit run of ones in PRBS7, 100 uA
     - 0.055 at tt, 0.079 at worst (fast)
     - model bench, sign-off run of section 1.1
   * - model
     - acquisition
     - 600 bits after the seed of 2^15-1, 10 and 200 uA
     - 0.236, 0.246
     - `make model-jitter`, tt fit (section 5.5)
   * - model
     - tracking from the start
     - 600 bits after the seed of 2^15-1, 10 and 200 uA
     - 0.029, 0.031
     - `make model-jitter`, tt fit (section 5.5)
   * - transistors
     - acquisition
     - PRBS7, 127 bits, 10 and 200 uA
     - 0.022 (worse mean)
     - eye bench at tt, CI run of section 4
   * - transistors
     - acquisition
     - 600 bits after the seed of 2^15-1, 10 and 200 uA
     - 0.263, 0.290
     - tracking bench at tt, `make model-jitter`
   * - transistors
     - tracking from the start
     - 600 bits after the seed of 2^15-1, 10 and 200 uA
     - 0.028, 0.030
     - tracking bench at tt, `make model-jitter`
   * - transistors
     - tracking, logic acting
     - 600 bits from bit 968 of 2^15-1, the model's worst window at tt,
       from 3.7 us after the change to tracking, 100 uA
     - 0.043 at tt, 0.065 at fast
     - tracking bench, sign-off run of section 1.1

No run in the table has a bit error. In tracking the model's eye is at
least 449 mV over the five corners (fast_hot). The last row is the
tracking row of the sign-off run, at tt and at fast, the model's worst
corner, with eyes of 508 mV at tt and 478 mV at fast.

On the same 600 bits of 2^15-1, tracking cuts the transistors' jitter about
ninefold, from 0.263 to 0.028 UI at 10 uA and from 0.290 to 0.030 UI at
200 uA. The model agrees with the transistors within 0.002 UI in tracking
and reads 0.027 to 0.044 UI low in acquisition (section 5.5). With the
logic acting, the same window read 0.27 UI when it began 270 ns after the
change to tracking, because the loops keep the wander of acquisition until
the tracking time constant of about 3 us removes it (design note "Tracking
window taken too soon after the change to tracking"). The tracking figures
therefore hold from a few microseconds after the change, which comes 1 us
after LOS clears. Before that the jitter lies near the acquisition figures,
and after a step of the mean it is larger still (0.42 UI at tt on the
step_up bench, section 1.1), though no bit error was seen.

In tracking the chain suits scrambled data with the statistics of a PRBS of
2^15-1, runs of up to 72 equal bits (model) and DC-balanced line codes such
as 8b/10b. Longer runs were not simulated. In acquisition only data that is
balanced over about a hundred bits, such as PRBS7 or 8b/10b, keeps the
jitter near 0.03 UI, and 2^15-1 reads 0.26 to 0.29 UI on the transistors
with open eyes. The chain does not suit bursts with long idle gaps. A gap
without light sets LOS within 0.43 us at tt (step_down bench) and returns
the loops to acquisition, and the next burst meets the tracking figures
only after LOS has cleared, 1 us of acquisition has passed and the tracking
time constant has removed the wander.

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
last line of SIGNOFF PASS is signed off. In the run on commit 05c0b81
signoff/tia.toml ended SIGNOFF PASS and signoff/krait_rx.toml SIGNOFF OPEN,
with only the five rows of the logic's flow failing, which are on the
pending list. What was run and what was not is listed in the following
table.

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
     - PRBS7 and 2^15-1 on the model (`make model-eye`, outside CI), the
       whole 2^15-1 sequence in tracking on the model at five corners (CI),
       600-bit windows of 2^15-1 on the transistors (tracking bench)
     - the whole 2^15-1 sequence on the transistors, runs of equal bits
       longer than 72
   * - Loss of signal and squelch
     - the LOS rows at the five corners and both means, and the level rows
       at the five corners (CI), their 20 mismatch samples at tt and
       fast_hot (`make mismatch`, outside CI)
     - the mismatch samples in CI, level codes 1 to 3
   * - Mean steps
     - step_up and step_down at tt and slow (CI)
     - cold, fast and fast_hot, mismatch
   * - Tracking
     - the tracking rows at tt and fast, 100 uA mean, the loops' stability
       in tracking at five corners and both means (CI), the offset in
       tracking with 20 samples at five corners (`make mismatch`, outside
       CI)
     - the tracking bench with mismatch
   * - Monitor
     - the imon row at five corners (CI), and with 20 samples at tt and
       fast_hot (`make mismatch`, outside CI)
     - a met mismatch row: imon_mismatch misses and is on the pending list
   * - Logic
     - the self-checking testbench around the model and the reset test in
       Icarus (logic bench, CI), and the source itself in every transient
       bench that runs the logic by d_cosim
     - the OpenROAD flow and its five rows, which are on the pending list
       because the flow is not built yet, and a gate-level netlist
   * - Noise
     - .noise at the five corners, integrated to 1 GHz
     - transient noise, since the devices are silent in transient
   * - Planted faults
     - four, each caught in the run on commit 05c0b81: swapped
       dark-current transconductor inputs (startup row), la_stage pair at
       L = 1.5 um (bandwidth row), los_ctrl's deassert counter fed from
       det_lo (logic_function row), and the TIA feedback resistor landed on
       the wrong output (lvs, signoff/tia.toml)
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
       a fixed 100 uA, so ripple on VDD leaves as common mode, with the
       photodiode's cathode bias clean against VSS. Supply rejection is
       this design's first concern, since it sits beside switching logic.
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
     - 42.9 mW at tt, and 43.8 mW with the detector, the monitor and the
       logic (LOS bench at tt, section 1.1).
   * - Radiation
     - tolerant past 200 Mrad
     - not a goal, neither designed for nor simulated.
   * - Added features
     - regulator, leakage indicator, squelch
     - squelch with an enable (SQ_EN), a loss-of-signal output (LOS) with
       four assert levels, and a monitor of the mean photocurrent (IMON)
       in place of the leakage indicator. No regulator.
