# Logic co-simulation runs once in an ngspice process

Icarus's VVP library runs once in a process. A deck with more than one analysis starts the logic in d_cosim again for the next analysis, and Icarus stops with "This VVP simulation has already run".

Decks of several analyses (the AC, noise, PSR, imon, loop and model-block decks) now include benches/logic_held.sp, in which digital pull-up and pull-down sources give the logic's reset outputs (LOS high, squelch off, acquisition). Decks of a single transient include benches/logic_running.sp, which runs los_ctrl in Icarus.

The failure lies in the simulator and shows on every deck of several analyses with the logic running, whatever the view (extracted TIA or schematic).
