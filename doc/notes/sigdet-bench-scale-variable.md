# Detector bench variable named scale

The level search of the sigdet bench kept its code factor in a control variable named scale. After the first alterparam and reset, ngspice could no longer find a model bin for the TIA's lvt devices ("could not find a valid modelname"), every later transient ran on the circuit left from before, and every trial read DET_LO low, so the search reported both levels above its range. ngspice reads the variable as its scale option and applies it to every device's W and L when the netlist is parsed again.

The variable is now code_factor, and the bench's other control variables avoid option names. The level code is set through the fixture's parameters los_level1 and los_level0 with alterparam, since an alter on a source is lost at the next reset.

Found in the sigdet bench at tt, schematic, outside sign-off.
