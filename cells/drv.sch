v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* drv.sch           CML line driver, 50 ohm back-terminated
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=IBN_TAIL}
C {ipin.sym} -400 280 0 0 {name=p8 lab=SQ}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
T {Tail mirror} -420 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=M4 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l1 lab=IBN_TAIL}
C {lab_pin.sym} -220 -100 0 0 {name=l2 lab=IBN_TAIL}
C {lab_pin.sym} -180 -70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -180 -100 0 1 {name=l4 lab=VSS}
T {Same finger as M3} -160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.5 W=1000 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IBN_TAIL}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {M3 and M5 are x100 of M4 for 10 mA, wide for low Vdsat at cold} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M5 L=0.5 W=1000 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=IBN_TAIL}
C {lab_pin.sym} 420 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l12 lab=VSS}
T {Second half of the tail, split because one device may not exceed 1000 um} 440 240 0 0 0.2 0.2 {}
T {Input pair} -420 260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 100 0 0 {name=M1 L=0.15 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l13 lab=OUTN}
C {lab_pin.sym} -120 100 0 0 {name=l14 lab=INP}
C {lab_pin.sym} -80 130 0 1 {name=l15 lab=tail}
C {lab_pin.sym} -80 100 0 1 {name=l16 lab=VSS}
T {Low density keeps overdrive under 0.15 V and the tail out of triode} -60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M2 L=0.15 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} 280 100 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 320 130 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 320 100 0 1 {name=l20 lab=VSS}
T {Matches M1} 340 140 0 0 0.2 0.2 {}
T {Back-terminations} -420 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_generic_po.sym} -100 -300 0 0 {name=R1 W=5 L=5.2 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 -330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -100 -270 0 1 {name=l22 lab=OUTN}
T {50 ohm, 5 um wide for 10 mA} -60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 300 -300 0 0 {name=R2 W=5 L=5.2 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -330 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 300 -270 0 1 {name=l24 lab=OUTP}
T {Matches R1} 340 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 400 0 0 {name=C1 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 370 0 1 {name=l25 lab=OUTP}
C {lab_pin.sym} 700 430 0 1 {name=l26 lab=VSS}
T {wire estimate, pad route} 730 395 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 400 0 0 {name=C2 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 370 0 1 {name=l27 lab=OUTN}
C {lab_pin.sym} 900 430 0 1 {name=l28 lab=VSS}
T {wire estimate, pad route} 930 395 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 400 0 0 {name=C3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 370 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 1100 430 0 1 {name=l30 lab=VSS}
T {wire estimate} 1130 395 0 0 0.2 0.2 {}
T {Squelch} 700 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -100 0 0 {name=M6 L=0.15 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l31 lab=OUTP}
C {lab_pin.sym} 780 -100 0 0 {name=l32 lab=SQ}
C {lab_pin.sym} 820 -70 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 820 -100 0 1 {name=l34 lab=VSS}
T {Gate at VDD lifts the tail above the pair's off level and takes all 10 mA, so OUTP sits low} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -100 0 0 {name=M7 L=0.15 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l35 lab=OUTN}
C {lab_pin.sym} 1180 -100 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 1220 -70 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 1220 -100 0 1 {name=l38 lab=VSS}
T {Off dummy of M6, keeps OUTN's capacitance equal} 1240 -60 0 0 0.2 0.2 {}
