# Dark-current transconductor offset set by its own gain

With the resized input pair and a plain lvt mirror, the nominal dark-current loop settled 0.76 mV below balance at a 10 uA mean and 1.0 mV above it at 200 uA, and 3.8 mV below it in tracking. SINK_G moves from 0.85 to 1.17 V between the two means while ota_d stays put, and the transconductor's gain was only about 200 in acquisition and 80 in tracking, with M4's drain conductance the largest term. IMON reads this offset through Rf, 0.19 uA at a 10 uA mean in tracking.

An lvt cascode on each input device, driven from the same gate (M17, M18), holds M3 and M4 at about 0.13 V of drain-source voltage whatever SINK_G does. The acquisition offset fell to 0.39 and 0.16 mV. What remained in tracking was leakage, described in the note "Floor clamp leaking into the tracking loop".

The figures come from the imon bench at tt (extracted TIA, other blocks schematic), which prints the dark-current offset beside the monitor error, run with `signoff sim` outside sign-off.
