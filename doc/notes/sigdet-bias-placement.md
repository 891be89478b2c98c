# Comparator bias drawn onto a mirror

The comparators' PMOS reference diode was placed on the same spot as one of the bias mirrors in the schematic, so its pins landed on that mirror's labels. xschem merged the nets, the PMOS reference's gate sat at 0 V, both comparator tails were off, DET_LO and DET_HI stayed low, and the cell drew 936 uA at tt.

The device now has a spot of its own, and no two devices of the cell share one. The cell draws 573 uA at tt (sigdet_supply bench).

Found in an operating point of the sigdet cell alone at tt on the schematic, outside sign-off.
