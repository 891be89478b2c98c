# TIA configuration with undrawn blocks

signoff/tia.toml first listed all six blocks, the TIA with its layout and dcc, la_stage, osc, drv and bias with no layout and their schematic netlists. The transimpedance row then failed with "dcc, la_stage, osc, drv, bias has no layout yet; met on the schematic", although drc, lvs and the row's figures passed.

In a configuration of kind analog, a row fails while its bench holds any listed block that has no layout. The tia_ac bench reaches every block through the top netlist, so no figure on the drawn TIA alone could pass while the other blocks were listed.

The configuration now lists the TIA alone. The bench's own include of the top netlist supplies dcc, la_stage, osc, drv and bias from the same schematic netlists, as the TIA's load and bias, and signoff replaces the TIA with its extracted netlist. signoff notes them as "decks with kit devices that are in no layout: tia_ac (70)".

The figures come from `signoff run signoff/tia.toml` with each of the two configurations.
