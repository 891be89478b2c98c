# Level ramp too short at fast_hot

The first level bench ramped PRBS7 from 3.5 to 14 uA p-p. At fast_hot DET_HI rose only while the ramp held at its top, at 14.0 uA p-p, so the deassert level's crossing on the way up sat at the end of the ramp and the geometric mean of the two crossings read low.

The ramp now rises to 20 uA p-p over the same 1.2 us. At fast_hot DET_HI rises at 15.2 uA p-p on the way up and the deassert level reads 13.9 uA p-p, inside the ramp at every corner.

Found in the los_levels bench at fast_hot, extracted TIA with the other blocks from the schematic, outside sign-off.
