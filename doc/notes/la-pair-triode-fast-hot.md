# Limiter pair in triode at fast, hot, low supply with high passives

With four stages of lvt pairs, the headroom bench at ff, 1.62 V, 80 C with resistors and capacitors high read -14.1 mV on la4's pair while switched (la3 6.0 mV). The pair's margin is about its threshold less the limited swing. There the lvt threshold is 0.50 V with body effect, while the swing, set by the off side's bleed current through R3, reaches 0.53 V.

Shortening R3 was tried first. At 4.5 um the margin rose to 3.3 mV and the fast_hot eye fell to 384 mV, and at 4 um to 23.5 mV and 359 mV, so the swing bought too little margin for the gain it cost.

The pairs of la1 to la4 are now regular-Vt nfet_01v8 at the same 300/0.15 size. At that crossing their threshold is about 165 mV higher than the lvt device's, which took the margin from -14.1 to 151 mV with R3 unchanged. The longer R3 then spends part of it on gain. The headroom bench now reads 70.0 mV there, and the least over every corner and crossing is 66.3 mV (la2 tail, slow corner). At the cold corner the least is 70.3 mV, on la2's tail, where the higher threshold lowers the tail node.

The figures come from the headroom and eye benches run with `signoff sim benches/crossings.toml` on the schematic.
