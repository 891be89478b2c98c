# Planted fault that left the stability bench without a figure

The planted fault (dark-current transconductor inputs swapped) was first aimed at dcc_stability. With positive feedback the operating point rails, the loop gain never reaches unity, and the dcc_loop bench found no crossing, so the run was void instead of failing with a figure. A void run is no catch.

The fault is now aimed at the startup row, whose bench prints the run length (20 us) when a loop ends out of balance, which fails the 10 us limit with a real figure at every corner.

The figures come from the dcc_loop and startup benches of signoff/krait_rx.toml, run with `signoff sim` on the schematic of a patched copy.
