# TIA layout

The TIA is drawn by layout/tia.tcl, which places the kit's own generated devices in Magic and draws the wires between them (`make layout`, about 2 s). The IN half lies left of the cell's vertical axis and the INB half right of it. From the bottom, the rows hold the sinks, the input pair, the cascodes, the resistors, the PMOS loads and C2. Each NMOS row has its own p-tap ring, and the loads share one n-well inside an n-tap ring. Vertical metal3 carries the supply rails and the IN, INB and output spines, and horizontal metal2 carries the tracks and supply straps.

## 1 Floorplan

The rows and their matching are listed in the following table.

| Row | Devices | Arrangement |
|---|---|---|
| Sinks | M7, M8, M9, R5 to R7 | Columns of two 10/1 fingers, D M7 M8 M9 M9 M8 M7 D, with R5, R7 and R6 below |
| Input pair | M1, M2 | 24 single 5/0.15 fingers, ABBA six times, a dummy finger at each end |
| Cascodes | M3, M4, M12 | Columns of two 5/0.15 fingers, ABBAAB M12 BAABBA, a dummy column at each end |
| Resistors | R1, R2, R3, R4, R9 | R1 and R2 (5.73 um) beside the array D R3 R4 D (1.41 um), all vertical, R9 to the right |
| Loads | M5, M6, M10, M11 | Columns D M5 M6 M11 M10 M6 M5 D on one gate bar |
| Capacitors | C2 | Four 20 x 20 um units, two on each side of the output channel |

C1 sits at the INB end of the input-pair row, and R8 (0.35 x 50 um, one straight strip) runs up the left side. M1 takes its gate contact at the top of its fingers and M2 at the bottom, so each input has one metal1 gate bar of the same length. The IN and INB spines run on metal3 from the sink row to the feedback resistors and mirror each other about the axis. A metal2 stub at the height of the input pair takes IN to the left edge (9.6 um) and INB to C1 (4.9 um). Every dummy transistor has all its terminals on its row's supply, and both ends of each dummy resistor strip are on VSS. The 2 mA branches run on metal at least 0.5 um wide.

## 2 Size and ports

The cell is 63.9 um wide and 116.2 um high (7429 um²). Its ports, in the order of the schematic's .subckt line, are listed in the following table.

| Port | Layer | Place |
|---|---|---|
| IN | metal2 | Left edge, at the input pair |
| OUTP | metal3 | Top edge, right of the axis |
| OUTN | metal3 | Top edge, left of the axis |
| SINK_G | metal2 | Left edge, below the sinks |
| IBN_SINK | metal2 | Lower left, at the end of R8 |
| IBP_TIA | metal2 | Left edge, at the loads' gate bar |
| VDD | metal3 | Inner rails on both sides, labelled on the left |
| VSS | metal3 | Outer rails on both sides, labelled on the left and joined to C1's and C2's bottom plates |

## 3 Extracted capacitance

The wiring capacitance of the inputs and outputs is listed in the following table. Each figure is the sum of every capacitor on the net in build/extracted/tia.spice, which `signoff extract signoff/tia.toml tia` writes (Magic, capacitance only).

| Net | Wiring (fF) | Budget (fF) |
|---|---|---|
| IN | 32.0 | 40 |
| INB | 35.6 | 40 |
| OUTP | 37.1 | 30 |
| OUTN | 38.2 | 30 |

IN and INB differ by 3.6 fF, against the 5 fF that the balanced input allows. C1 is drawn with 5% contact coverage, because the full metal4 cover of the generator's default was counted as 18 fF of wiring over the bottom plate, as the note "INB capacitance of the dummy MIM in extraction" describes. About 2.2 fF of the difference is the route, whose metal2 stub is 9.6 um long on IN and 4.9 um on INB. Each output's largest part is 12.5 to 13.0 fF to its own cascode's source (cas_in, cas_inb), through the cascode columns' strips and the adjacent track. The outputs exceed their budget by 7 to 8 fF.

## 4 Transimpedance

The transimpedance row on the extracted TIA, with the other blocks on their schematics, is listed in the following table against the schematic TIA. The limit is 1300 ohm.

| Corner | Extracted, 10 uA (ohm) | Extracted, 200 uA (ohm) | Schematic, 200 uA (ohm) |
|---|---|---|---|
| tt | 1722 | 1720 | 1712 |
| slow | 1961 | 1957 | 1950 |
| cold | 1915 | 1913 | 1906 |
| fast | 1458 | 1457 | 1448 |

## 5 Sign-off

signoff/tia.toml holds the locked transimpedance row on the drawn TIA. It lists the TIA alone, and the bench takes dcc, la_stage, osc, drv and bias from its own include of the top netlist, for the reason that the note "TIA configuration with undrawn blocks" gives. Its planted fault lands R4's top end on the OUTN jog, and LVS catches it.

The figures come from `signoff run signoff/tia.toml -j 2`, which ended SIGNOFF PASS in 15 s, from `signoff extract signoff/tia.toml tia`, and from `signoff sim signoff/tia.toml tia_ac --schematic`.
