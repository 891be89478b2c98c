# Input pair's return current through the tap ring

In the first layout, the input pair's source track reached VSS only through the row's p-tap ring, whose metal1 is 0.23 um wide. Both halves' 4 mA then ran through metal narrower than the 0.5 um that a 2 mA branch needs. No check flags it.

The source track now runs on, 1 um wide, to the VSS rails on both sides.

The path was found by reading the layout, not by a run.
