# Transconductor mirror starving the pair at the cold corner

A regular pfet_01v8 mirror of 2/2 needed 1.28 V of Vsg at the cold corner. The mirror node fell to 0.34 V, the pair device on that side entered triode, and the loop settled with 16.6 mV of offset at the TIA output (about 9 uA of sink error).

The mirror is now pfet_01v8_lvt of 8/4, which keeps the node at 0.82 V at the cold corner.

The figures come from block benches of the schematic, run while the cell was designed, outside sign-off.
