# Systematic offset of the transconductor mirror

The two drains of the PMOS mirror sit at different voltages, so the mirror's channel-length modulation shows as offset. At 2 um the TIA output settled 5.8 mV off balance at the typical corner with a 10 uA mean.

Lengthening the mirror to 4 um cut this to 3.2 mV (about 2 uA of sink error). In the chain, the startup bench at the fast corner with a 10 uA mean ends with 5.2 mV at the TIA output. The offset loop removes what reaches the limiters. A cascoded mirror would remove it and is left for the corner work.

The first two figures come from a block bench of the schematic, run while the cell was designed. The fast-corner figure comes from the startup bench of signoff/krait_rx.toml on the schematic.
