# Detector comparator slow near its trip

With a 10 uA tail and 4/2 loads, DET_LO fell 32 ns after the filtered signal crossed the assert reference when a 16 uA p-p signal stopped at tt. Near its trip the comparator has only the small difference of its output mirrors to swing the output node, so its delay grows as the filter's slope falls.

The tail is now 20 uA, the loads are 4/1 with 3.6/1 cross-coupled devices, and the output mirror's PMOS is 8/1. The comparator now switches 15 ns after an input that crosses at 2 mV/ns, and its hysteresis is about 3 mV (+1.3 and -1.6 mV at tt).

The figures come from the sigdet bench at tt and from a deck of the cell alone with the comparator driven from sources, schematic, outside sign-off.
