# INB capacitance of the dummy MIM in extraction

The first extraction of the drawn TIA put 52.2 fF of wiring on INB against 32.0 fF on IN, although the two routes mirror each other. Almost all of the difference was between INB and VSS (32.7 fF against 12.8 fF).

The cause is the dummy MIM C1 itself. The generator covers the whole top plate with via3 and metal4 by default, and the kit's Magic extraction deck counts that metal4 as wiring above the metal3 bottom plate (84 aF/um² and the edges), although the capm top plate lies between the two and is on the same net as the metal4. A lone 14 x 14 um cap_mim_m3_1 from the generator extracted with 18.0 fF between its plates beside the device itself.

C1 is now drawn with the generator's contact coverage at 5% (ccov +5), so the via3 and metal4 form one narrow strip on the plate's edge that faces the INB route. The plate and the device are unchanged, and LVS still matches. INB now carries 35.6 fF and IN 32.0 fF, a difference of 3.6 fF against the 5 fF that the balanced input allows. About 2.2 fF of it is the route, because IN's metal2 stub runs 9.6 um to the cell's left edge and INB's 4.9 um to C1.

The figures come from `signoff extract signoff/tia.toml tia` (Magic, capacitance only), summed per net over build/extracted/tia.spice, and from Magic's extraction of a lone generated C1 with the kit's magicrc.
