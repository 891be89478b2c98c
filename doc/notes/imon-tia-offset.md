# Monitor error set by the TIA's own offset

The imon row asks for 5% plus 0.2 uA of the mean over 10, which is 0.25 uA at a 10 uA mean. With 20 mismatch samples the monitor misses it in 4 of 20 samples at tt and 7 of 20 at fast_hot at 10 uA (worst 0.77 and 0.84 uA), and in 2 of 20 at 50 uA (worst 0.81 and 0.91 uA against 0.45 uA). At 200 uA it holds, with 1.09 uA at worst against 1.2 uA. Tracking and acquisition read alike.

The difference of the IN and INB sinks is the photocurrent plus the difference of the two feedback currents, and that difference carries more than the dark-current transconductor's offset. The TIA's own input offset (V(INB) - V(IN), 2.1 mV rms over 20 samples) and the mismatch of its two 2 kohm feedback resistors give about 0.15 uA (one sigma) at IMON. Each sink's degeneration resistor (W 1.41, L 3) differs from its copy by about 1.5% with the kit's head mismatch, and the copies' own threshold mismatch adds as much again, about 0.13 uA on each side. The dark-current transconductor, now about 1 mV (one sigma), adds 0.05 uA, and the monitor's mirrors 0.05 uA. Together this is about 0.26 uA rms, against 0.25 uA for every one of 20 samples.

Copies four times larger would cut the total only to about 0.23 uA. Holding the row at 10 uA needs the TIA's sinks and input pair to match about three times better, which is a change to the drawn TIA. This is open.

The figures come from the imon bench with 20 samples at tt and fast_hot in both modes (extracted TIA, other blocks schematic), and the split into terms from 20 samples at tt on the TIA's schematic, where the sink currents can be read, run with `signoff sim` outside sign-off.
