# Limiting pair at 0.35 um too slow

The la_stage pair was first drawn at L = 0.35 um, for the lowest lvt Vgs at the cold corner. Each stage then reached only 1.4 to 1.8 GHz, because the longer channel adds gate capacitance and lowers fT.

The pair is now 300/0.15 lvt, which gives 2.3 to 3 GHz a stage. It cost about 15 mV of la1 tail margin at the cold corner, which the tail width won back.

The figures come from block benches of the schematic, run while the cell was designed, outside sign-off.
