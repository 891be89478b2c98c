# Startup bench taking a settled loop for a railed one

The startup bench first called a loop unsettled when it ended more than 5 mV off balance at the TIA output. At the fast corner with a 10 uA mean the dark-current loop settles with 5.2 mV of its own offset, so the bench printed the full run length (20 us) for a chain that had settled in under 3 us.

A railed loop leaves hundreds of mV, so the bounds are now 20 mV at the TIA output and 100 mV at la3. The bench then reads 2.6 us at the fast corner, and the chain with the dark-current transconductor's inputs swapped still prints 20 us.

The figures come from the startup bench of signoff/krait_rx.toml, run with `signoff sim` on the schematic.

Since la4 joined the chain, the bench reads the offset loop at la4. Its band there is 50 mV, about 1.6 mV at la1's input as before, and the out-of-balance bound stays 100 mV. In the sign-off run of .ci/run on commit 5022daa (extracted TIA) the bench reads 4.1 us at worst (slow, 200 uA), and the planted fault is still caught.
