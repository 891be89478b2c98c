# Offset transconductor loading la1

The offset transconductor's drains sit on la1's outputs, so its standing current adds to la1's load current. A first PMOS return source of 12/1 (3x) returned 0.16 mA against the pair's 0.29 mA a side, and la1's loads carried the rest, which cut la1's gain from 2.48 to 2.02.

The return sources are now 35/1 (3.5x), which return 0.29 mA a side and restore la1's gain.

The figures come from block benches of the schematic, run while the cell was designed, outside sign-off.
