* ---------------------------------------------------------------------------
* osc_loop.sp   Phase margin of the offset loop, Tian's method
* ---------------------------------------------------------------------------
* Run through scripts/loop_bench.tcl, which breaks the transconductor gates
* in osc from filt_p and filt_n and adds a probe on each. The injections
* are differential, half on each side with opposite signs.
.param imean=100u
.param vinj_filt_p=0 iinj_filt_p=0 vinj_filt_n=0 iinj_filt_n=0
.include loop_cells.spice
.include fixture.sp
.include logic_held.sp

Vdd    VDD  0   {vdd}
Iphoto pd_k IN  DC {imean}

.control
alterparam vinj_filt_p=0.5
alterparam vinj_filt_n=-0.5
reset
ac dec 40 1k 1g
let driver = v(xdut.xosc.filt_p) - v(xdut.xosc.filt_n)
let load = v(xdut.xosc.filt_p_load) - v(xdut.xosc.filt_n_load)
let tv = -driver / load
alterparam vinj_filt_p=0
alterparam vinj_filt_n=0
alterparam iinj_filt_p=0.5
alterparam iinj_filt_n=-0.5
reset
ac dec 40 1k 1g
let injected = i(v.xdut.xosc.vinj_filt_p) - i(v.xdut.xosc.vinj_filt_n)
let probed = i(v.xdut.xosc.vprobe_filt_p) - i(v.xdut.xosc.vprobe_filt_n)
let ti = injected / probed
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)

* phase at unity loop gain, wrapped into (-360, 0] so that positive
* feedback reads as a negative margin
let magnitude = abs(loop)
let phase = cph(loop) * 180 / pi
meas ac unity when magnitude=1 fall=1
meas ac phase_unity_raw find phase at=unity
let phase_unity = phase_unity_raw
while phase_unity > 0
  let phase_unity = phase_unity - 360
end
while phase_unity <= -360
  let phase_unity = phase_unity + 360
end
let pm = 180 + phase_unity
let unity_mhz = unity / 1e6
echo "unity_mhz = $&unity_mhz"
echo "pm_deg = $&pm"
.endc
.end
