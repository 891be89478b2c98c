* ---------------------------------------------------------------------------
* tia_loop.sp   Phase margin of both TIA halves, Tian's method
* ---------------------------------------------------------------------------
* Run through scripts/loop_bench.tcl, which breaks the input gates of tia
* and adds the probes Vinj_in, Vprobe_in, Iinj_in and those of inb.
.param imean=100u
.param vinj_in=0 iinj_in=0 vinj_inb=0 iinj_inb=0
.include loop_cells.spice
.include fixture.sp
.include logic_held.sp

Vdd    VDD  0   {vdd}
Iphoto pd_k IN  DC {imean}

.control
op

* IN half, voltage then current injection
alterparam vinj_in=1
reset
ac dec 40 10meg 100g
let tv = -v(in) / v(xdut.xtia.in_load)
alterparam vinj_in=0
alterparam iinj_in=1
reset
ac dec 40 10meg 100g
let ti = i(v.xdut.xtia.vinj_in) / i(v.xdut.xtia.vprobe_in)
let loop_in = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)

* INB half
alterparam iinj_in=0
alterparam vinj_inb=1
reset
ac dec 40 10meg 100g
let tv = -v(xdut.xtia.inb) / v(xdut.xtia.inb_load)
alterparam vinj_inb=0
alterparam iinj_inb=1
reset
ac dec 40 10meg 100g
let ti = i(v.xdut.xtia.vinj_inb) / i(v.xdut.xtia.vprobe_inb)
let loop_inb = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loop_in = ac2.loop_in

* phase at unity loop gain, wrapped into (-360, 0] so that positive
* feedback reads as a negative margin
let pm = 360
let magnitude = abs(loop_in)
let phase = cph(loop_in) * 180 / pi
meas ac unity_in when magnitude=1 fall=1
meas ac phase_in find phase at=unity_in
let magnitude = abs(loop_inb)
let phase = cph(loop_inb) * 180 / pi
meas ac unity_inb when magnitude=1 fall=1
meas ac phase_inb find phase at=unity_inb
foreach half phase_in phase_inb
  let wrapped = $half
  while wrapped > 0
    let wrapped = wrapped - 360
  end
  while wrapped <= -360
    let wrapped = wrapped + 360
  end
  if 180 + wrapped < pm
    let pm = 180 + wrapped
  end
end
echo "pm_deg = $&pm"
.endc
.end
