* ---------------------------------------------------------------------------
* headroom.sp   Least Vds - Vdsat of every pair and tail, la1 to drv
* ---------------------------------------------------------------------------
.param imean=100u
.param swing=200u period=4n
* KLU solver
.option klu
.include ../build/spice/krait_rx.spice
.include fixture.sp
.include logic_running.sp

* full swing from the mean: 0 to 200 uA, which switches la1 fully
Vdd    VDD  0   {vdd}
Iphoto pd_k IN  PWL(0 {imean} 0.1n {imean} 0.2n {imean+swing/2}
+ {0.1n+1*period/2} {imean+swing/2} {0.2n+1*period/2} {imean-swing/2} {0.1n+2*period/2} {imean-swing/2} {0.2n+2*period/2} {imean+swing/2}
+ {0.1n+3*period/2} {imean+swing/2} {0.2n+3*period/2} {imean-swing/2} {0.1n+4*period/2} {imean-swing/2} {0.2n+4*period/2} {imean+swing/2}
+ {0.1n+5*period/2} {imean+swing/2} {0.2n+5*period/2} {imean-swing/2} {0.1n+6*period/2} {imean-swing/2} {0.2n+6*period/2} {imean+swing/2}
+ {0.1n+7*period/2} {imean+swing/2} {0.2n+7*period/2} {imean-swing/2} {0.1n+8*period/2} {imean-swing/2} {0.2n+8*period/2} {imean+swing/2}
+ {0.1n+9*period/2} {imean+swing/2} {0.2n+9*period/2} {imean-swing/2})


.save @m.xdut.xla1.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xla1.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xla1.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xla1.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xla1.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xla1.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xla1.xm10.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xla1.xm10.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xla2.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xla2.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xla2.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xla2.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xla2.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xla2.xm5.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xla2.xm10.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xla2.xm10.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xla3.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xla3.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xla3.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xla3.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xla3.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xla3.xm5.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xla3.xm10.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xla3.xm10.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xla4.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xla4.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xla4.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xla4.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xla4.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xla4.xm5.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xla4.xm10.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xla4.xm10.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xdrv.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xdrv.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xdrv.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xdrv.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xdrv.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdrv.xm3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xdrv.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xdrv.xm5.msky130_fd_pr__nfet_01v8[vdsat]

.control
tran 5p 20n 0 10p

* pairs (xm1, xm2) and tail halves of each stage, at rest and switching
let least = 1
let margin = @m.xdut.xla1.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xla1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
meas tran la1_m1 min margin
if la1_m1 < least
  let least = la1_m1
end
let margin = @m.xdut.xla1.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xla1.xm2.msky130_fd_pr__nfet_01v8[vdsat]
meas tran la1_m2 min margin
if la1_m2 < least
  let least = la1_m2
end
let margin = @m.xdut.xla1.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xla1.xm5.msky130_fd_pr__nfet_01v8[vdsat]
meas tran la1_m5 min margin
if la1_m5 < least
  let least = la1_m5
end
let margin = @m.xdut.xla1.xm10.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xla1.xm10.msky130_fd_pr__nfet_01v8[vdsat]
meas tran la1_m10 min margin
if la1_m10 < least
  let least = la1_m10
end
let margin = @m.xdut.xla2.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xla2.xm1.msky130_fd_pr__nfet_01v8[vdsat]
meas tran la2_m1 min margin
if la2_m1 < least
  let least = la2_m1
end
let margin = @m.xdut.xla2.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xla2.xm2.msky130_fd_pr__nfet_01v8[vdsat]
meas tran la2_m2 min margin
if la2_m2 < least
  let least = la2_m2
end
let margin = @m.xdut.xla2.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xla2.xm5.msky130_fd_pr__nfet_01v8[vdsat]
meas tran la2_m5 min margin
if la2_m5 < least
  let least = la2_m5
end
let margin = @m.xdut.xla2.xm10.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xla2.xm10.msky130_fd_pr__nfet_01v8[vdsat]
meas tran la2_m10 min margin
if la2_m10 < least
  let least = la2_m10
end
let margin = @m.xdut.xla3.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xla3.xm1.msky130_fd_pr__nfet_01v8[vdsat]
meas tran la3_m1 min margin
if la3_m1 < least
  let least = la3_m1
end
let margin = @m.xdut.xla3.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xla3.xm2.msky130_fd_pr__nfet_01v8[vdsat]
meas tran la3_m2 min margin
if la3_m2 < least
  let least = la3_m2
end
let margin = @m.xdut.xla3.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xla3.xm5.msky130_fd_pr__nfet_01v8[vdsat]
meas tran la3_m5 min margin
if la3_m5 < least
  let least = la3_m5
end
let margin = @m.xdut.xla3.xm10.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xla3.xm10.msky130_fd_pr__nfet_01v8[vdsat]
meas tran la3_m10 min margin
if la3_m10 < least
  let least = la3_m10
end
let margin = @m.xdut.xla4.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xla4.xm1.msky130_fd_pr__nfet_01v8[vdsat]
meas tran la4_m1 min margin
if la4_m1 < least
  let least = la4_m1
end
let margin = @m.xdut.xla4.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xla4.xm2.msky130_fd_pr__nfet_01v8[vdsat]
meas tran la4_m2 min margin
if la4_m2 < least
  let least = la4_m2
end
let margin = @m.xdut.xla4.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xla4.xm5.msky130_fd_pr__nfet_01v8[vdsat]
meas tran la4_m5 min margin
if la4_m5 < least
  let least = la4_m5
end
let margin = @m.xdut.xla4.xm10.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xla4.xm10.msky130_fd_pr__nfet_01v8[vdsat]
meas tran la4_m10 min margin
if la4_m10 < least
  let least = la4_m10
end
let margin = @m.xdut.xdrv.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xdrv.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran drv_m1 min margin
if drv_m1 < least
  let least = drv_m1
end
let margin = @m.xdut.xdrv.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xdrv.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran drv_m2 min margin
if drv_m2 < least
  let least = drv_m2
end
let margin = @m.xdut.xdrv.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xdrv.xm3.msky130_fd_pr__nfet_01v8[vdsat]
meas tran drv_m3 min margin
if drv_m3 < least
  let least = drv_m3
end
let margin = @m.xdut.xdrv.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xdrv.xm5.msky130_fd_pr__nfet_01v8[vdsat]
meas tran drv_m5 min margin
if drv_m5 < least
  let least = drv_m5
end
let least = least * 1e3
echo "margin_mv = $&least"
.endc
.end
