# Loop bench reading past an ngspice error

The first tia_loop deck probed the IN half at v(xdut.xtia.in), a name that does not exist because IN is a port of tia. ngspice reported the error, carried on, and the deck printed a phase margin taken from the INB half alone.

The deck now probes the IN half at the top-level node, and scripts/loop_bench.tcl fails the run on any ngspice error line in its log, as sign-off does for plain decks.
