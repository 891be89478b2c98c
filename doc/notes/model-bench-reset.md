# Model block deck slowed by reset

Under `signoff sim` the model bench took 1 min 39 s at tt, of which the block deck took 78 s, although the same deck ran in 9 s from a shell in the same run folder. The sign-off tool's .spiceinit sets ngbehavior=hsa, and in that mode every reset that follows an alterparam parses the whole netlist again, with the extracted TIA's devices one a finger. The deck reset seven times.

The breaks are now switched with alter on the break resistors, the drive sources' DC and AC values and the sweep gains, which needs no reset, and the DC sweeps step 40 mV in place of 10 mV. One call of `signoff sim` of the model bench at tt now takes 51 s, with the same fitted sections (bandwidth 1056.6 MHz against 1056.5 MHz before).

Measured by running the deck with SPICE_USERINIT_DIR pointed at the run's spice folder and without it.
