# MIM spacing to the TIA's output spines

The first floorplan failed capm.11 in Magic's rules (MIM top plate within 1.34 um of unrelated metal3). The output spines in the channel between the halves of C2 were 0.6 um from the top plates, and INB's via stack was 0.7 um from C1's.

The halves of C2 now stand 14.6 um off the axis, which leaves 1.37 um from each top plate to its spine, and C1 stands 1.51 um clear of INB's stack.

The figures come from Magic's full DRC style on build/layout/tia.mag.
