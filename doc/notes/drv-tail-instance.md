# Tail wider than the model bins

A single 2000 um drv tail failed in ngspice with "could not find a valid modelname". The kit's nfet_01v8 bins stop at 1000 um for one instance.

The drv tail is now two 1000 um instances in parallel, and the la_stage tail is split the same way (two of 800 um).

The figures come from block benches of the schematic, run while the cell was designed, outside sign-off.
