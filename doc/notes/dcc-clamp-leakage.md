# Floor clamp loading the hold capacitor

The floor clamp device was a quarter of its diode. At rest it still leaked about 6 nA into SINK_G, and its subthreshold conductance loaded the hold node, which held the dark-current loop gain at 1 kHz to 26 dB with a 10 uA mean.

The clamp is now a tenth of its diode (0.42/4 against 4/1), which raises the 1 kHz loop gain to 32 dB at the typical corner (29 dB at the fast corner with a 10 uA mean). The floor it sets at power-up is unchanged.

The figures come from block benches of the schematic, run while the cell was designed, outside sign-off.
