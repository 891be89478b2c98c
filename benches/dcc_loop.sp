* ---------------------------------------------------------------------------
* dcc_loop.sp   Phase margin of the dark-current loop, Tian's method
* ---------------------------------------------------------------------------
* Run through scripts/loop_bench.tcl, which breaks the IN sink's gate in
* tia from sink_g and adds the probes Vinj_sink_g, Vprobe_sink_g, Iinj_sink_g.
.param imean=100u
.param vinj_sink_g=0 iinj_sink_g=0
.include loop_cells.spice
.include fixture.sp
.include logic_held.sp

Vdd    VDD  0   {vdd}
Iphoto pd_k IN  DC {imean}

.control
alterparam vinj_sink_g=1
reset
ac dec 40 1k 1g
let tv = -v(xdut.sink_g) / v(xdut.xtia.sink_g_load)
alterparam vinj_sink_g=0
alterparam iinj_sink_g=1
reset
ac dec 40 1k 1g
let ti = i(v.xdut.xtia.vinj_sink_g) / i(v.xdut.xtia.vprobe_sink_g)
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
