* ---------------------------------------------------------------------------
* sigdet_supply.sp   Signal detector supply current, on its own
* ---------------------------------------------------------------------------
.param code=0
.csparam code={code}
.csparam vsup={vdd}
.include ../build/spice/krait_rx.spice

Vdd    VDD    0      {vdd}

* inputs at the common mode of an la2 output: an lvt load at its own current
XMload VDD    VDD    cm     cm     sky130_fd_pr__nfet_01v8_lvt L=0.25 W=40 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Iload  cm     0      330u

* bias as the bias cell sources it, level code, output loads
Ibias  VDD    ibn    20u
Vlev1  lev1   0      0
Vlev0  lev0   0      0
Clo    det_lo 0      5f
Chi    det_hi 0      5f
xsd    cm cm lev1 lev0 det_lo det_hi ibn VDD 0 sigdet

.control
let code = $&code
let bit1 = floor(code / 2)
let bit0 = code - 2 * bit1
let level1 = bit1 * $&vsup
let level0 = bit0 * $&vsup
alter vlev1 dc = $&level1
alter vlev0 dc = $&level0

* from a transient, since a failed operating point would pass silently
tran 100p 50n 0 1n
meas tran iall avg i(vdd) from=30n to=50n
let iload = 330u
let supply_ua = (-iall - iload) * 1e6
echo "supply_ua = $&supply_ua"
meas tran lo_end avg v(det_lo) from=30n to=50n
meas tran hi_end avg v(det_hi) from=30n to=50n
let det_lo_idle = lo_end / $&vsup
let det_hi_idle = hi_end / $&vsup
echo "det_lo_idle = $&det_lo_idle"
echo "det_hi_idle = $&det_hi_idle"
.endc
.end
