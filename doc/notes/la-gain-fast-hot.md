# Limiters stop limiting at fast_hot

At ff, 1.62 V and 80 C with resistors and capacitors low, la1 to la3 gave 1.84, 1.93 and 1.93 and the driver 1.36 at 50 MHz. The chain's transimpedance fell to 13.5 kohm, 20 uA p-p no longer switched the driver fully, and the eye was 252 mV at both means (1.25 Gb/s 249 mV). At ss in the same conditions it was 311 mV.

The stage gain is the pair's gm over the active-inductor load's gm in parallel with the resistor across the outputs. Hot, fast transistors raise the load's gm against the pair's, and low resistors lower R3, so more tail current only raises both gm together.

A fourth stage, la4, now follows la3 and the offset loop senses la4, so every stage sits inside the loop and its offset is corrected. R3 was raised from 5 to 12.1 um long at 2.85 um (about 1.4 kohm), which the regular-Vt pairs allow (note "Limiter pair in triode at fast, hot, low supply with high passives"). At fast_hot the chain then reads 29.1 kohm with stage gains of 1.91, 1.98, 1.97, 1.97 and 1.36, and the eye is 449 mV (1.25 Gb/s 451 mV). The least eye over every corner and crossing is 421 mV, at ss, 1.62 V, -20 C with low passives.

Raising the offset loop's gain by la4's 2 to 2.5 moved its unity gain to 0.42 to 2.09 MHz. C1 of osc is now two 38 um MIM squares (5.8 pF) in place of one 36 um square, which puts the unity gain at 0.26 to 0.92 MHz over the same corners, with 91 deg or more of phase margin.

The figures come from `signoff sim benches/crossings.toml BENCH --corner C --samples 0 -D corner=C` on the schematic, before and after the change.
