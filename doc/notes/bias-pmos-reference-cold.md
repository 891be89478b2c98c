# PMOS bias reference starved at the cold corner

The first bias cell used a 40/2 pfet_01v8 as the diode of its PMOS reference. At the cold corner (ss, 1.62 V, -20 C) it needed 1.44 V of Vsg for 100 uA, so its gate sat 0.18 V above VSS and the NMOS that feeds it was in triode. The PMOS outputs gave 85 uA instead of 100, and, worse, the reference current followed VDD. Supply ripple then reached the INB sink's gate, and the psr bench read 0.81 uA of equivalent input current at 1 MHz (limit 0.5 uA) at the cold corner, 0.45 uA at the slow corner, and under 0.1 uA at the typical and fast corners.

The PMOS unit is now 25/1 for every 25 uA (the reference diode 100/1) and the NMOS unit 10/2, which keeps every bias device in saturation at the cold corner. The psr bench then reads 0.089 uA at the cold corner (schematic, no mismatch).

The figures come from the psr bench of signoff/krait_rx.toml, run with `signoff sim` on the schematic.
