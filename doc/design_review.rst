.. ---------------------------------------------------------------------------
.. design_review.rst   Review findings of the krait-rx plan
.. ---------------------------------------------------------------------------

===========================
krait-rx design review
===========================

1 Findings
==========

The plan was reviewed twice before design work, by readers who had no part
in it and worked concrete cases by hand. The first review gave DR1 to DR7,
the second gave SR1 to SR3. Each finding is kept below with the test or run
that covers it. A finding whose test is not built yet is on the pending list
(signoff/pending) under the part that will carry it.

The first table lists the findings of the first review.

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

The second table lists the findings of the second review.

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

3 Resolution of the second review
=================================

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
mismatch samples at every corner. The eye_mismatch and function_mismatch
rows run the eye bench on 20 mismatch samples at the typical corner. In the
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
but thin, and is kept for the corner work.

4 Faults found while building
=============================

The table below lists the faults that the benches found in the first cut.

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
