# Monitor amplifier ringing at small differences

With a 1 pF Miller capacitor and 0.25 uA in the amplifier tail, a 2 mV step on the IN copy's gate overshot by 58% at the typical corner when the difference current was 0.1 uA. P1 then has little transconductance, and the pole at the difference node falls near the amplifier's unity-gain frequency.

The Miller capacitor is now 3 pF (40 by 40 um) and the tail 0.12 uA. The overshoot is under 8% at every corner from 0.1 to 20 uA of difference, and the output settles within 2 us, which a monitor of the mean does not notice.

The figures come from transients of the imon netlist alone, with its gates driven from sources at the operating points of 10 and 200 uA mean, at each corner, outside sign-off.
