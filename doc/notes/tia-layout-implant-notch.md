# Implant notch at the TIA's bias columns

With the loads' columns on a 1.8 um pitch, KLayout's deck found two psdm.1 violations (p+ implant spacing under 0.38 um) beside M10 and M11. Their 4 and 2 um fingers are shorter than the bleeds' 5 um ones, so the merged implant left a notch narrower than the rule where the shorter implant ended. Magic's rules passed the same layout.

The two bias columns now stand 1.9 um from their neighbours, which widens the notch by 0.1 um and clears the rule.

The figures come from `signoff run signoff/tia.toml --only drc`.
