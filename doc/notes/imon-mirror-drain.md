# Monitor mirror errors from unequal drain voltages

In the first monitor the INB copy's current came back to the difference node through a degenerated PMOS mirror (P3, P4) whose output sat at the difference node and whose input at the diode. At the typical corner the difference node sat 0.45 V above the diode, and P4 returned 1.1% less than P3, 0.11 uA at a 10 uA mean. At fast_hot P4 was pushed to the edge of triode and IMON read 1.31 uA high at a 10 uA mean. NMOS cascodes on the copies and a high-swing PMOS cascode fitted neither 1.62 V at the cold corner, where the lvt PMOS needs 0.8 V of source-gate voltage.

A small amplifier (MO1 to MO4, MOT) now drives the gates of P1 and P2 and holds the difference node at the INB diode's voltage, so both copies and both halves of P3, P4 see one drain voltage without a cascode. The output copy P2 runs under a cascode whose gate sits on the amplifier's tail, and P1, P2 are 4 um long. This brought the nominal error to at most 0.063 uA at 10 uA and 0.17 uA at 200 uA over the five corners, from -1.7% at 200 uA at the cold corner with 1 um devices.

The figures come from the imon bench at the five corners (extracted TIA, other blocks schematic), run with `signoff sim` outside sign-off.
