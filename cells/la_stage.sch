v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* la_stage.sch      CML limiting stage, active-inductor loads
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
C {ipin.sym} -400 200 0 0 {name=p6 lab=IBP_BLEED}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
T {Tail mirror} -420 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=M9 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l1 lab=IBN_TAIL}
C {lab_pin.sym} -220 -100 0 0 {name=l2 lab=IBN_TAIL}
C {lab_pin.sym} -180 -70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -180 -100 0 1 {name=l4 lab=VSS}
T {10 um fingers, same as the tail} -160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 L=0.5 W=800 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IBN_TAIL}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {M5 and M10 are x20 of M9, low density keeps Vdsat near 80 mV at cold} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M10 L=0.5 W=800 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=IBN_TAIL}
C {lab_pin.sym} 420 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l12 lab=VSS}
T {Rest of the tail, split because one device may not exceed 1000 um} 440 240 0 0 0.2 0.2 {}
T {Input pair} -420 260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M1 L=0.15 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l13 lab=OUTN}
C {lab_pin.sym} -120 100 0 0 {name=l14 lab=INP}
C {lab_pin.sym} -80 130 0 1 {name=l15 lab=tail}
C {lab_pin.sym} -80 100 0 1 {name=l16 lab=VSS}
T {Regular Vt keeps the on device saturated under a full swing at ff, 80 C. Wide for a low Vgs at cold} -60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M2 L=0.15 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} 280 100 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 320 130 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 320 100 0 1 {name=l20 lab=VSS}
T {Matches M1} 340 140 0 0 0.2 0.2 {}
T {Active-inductor loads} -420 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -300 0 0 {name=M3 L=0.25 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -120 -300 0 0 {name=l22 lab=gate_n}
C {lab_pin.sym} -80 -270 0 1 {name=l23 lab=OUTN}
C {lab_pin.sym} -80 -300 0 1 {name=l24 lab=OUTN}
T {Isolated p-well, body on source to avoid body effect} -60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=M4 L=0.25 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l26 lab=gate_p}
C {lab_pin.sym} 320 -270 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 320 -300 0 1 {name=l28 lab=OUTP}
T {Matches M3} 340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 -420 0 0 {name=R1 W=0.5 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -450 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -300 -390 0 1 {name=l30 lab=gate_n}
C {lab_pin.sym} -320 -420 0 0 {name=l31 lab=VSS}
T {Short, to hold peaking near 1 dB in the chain} -260 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -420 0 0 {name=R2 W=0.5 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -450 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 500 -390 0 1 {name=l33 lab=gate_p}
C {lab_pin.sym} 480 -420 0 0 {name=l34 lab=VSS}
T {Matches R1} 540 -380 0 0 0.2 0.2 {}
T {Bleeds} -420 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -650 0 0 {name=M8 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -680 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} -220 -650 0 0 {name=l36 lab=IBP_BLEED}
C {lab_pin.sym} -180 -620 0 1 {name=l37 lab=IBP_BLEED}
C {lab_pin.sym} -180 -650 0 1 {name=l38 lab=VDD}
T {Bleed reference, gate follows VDD} -160 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -650 0 0 {name=M6 L=0.5 W=35 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -680 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} -20 -650 0 0 {name=l40 lab=IBP_BLEED}
C {lab_pin.sym} 20 -620 0 1 {name=l41 lab=OUTN}
C {lab_pin.sym} 20 -650 0 1 {name=l42 lab=VDD}
T {x7 of M8, carries most of the half current} 40 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -650 0 0 {name=M7 L=0.5 W=35 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -680 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 380 -650 0 0 {name=l44 lab=IBP_BLEED}
C {lab_pin.sym} 420 -620 0 1 {name=l45 lab=OUTP}
C {lab_pin.sym} 420 -650 0 1 {name=l46 lab=VDD}
T {Matches M6} 440 -610 0 0 0.2 0.2 {}
T {Swing limit} -420 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 700 100 0 0 {name=R3 W=2.85 L=12.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 70 0 1 {name=l47 lab=OUTP}
C {lab_pin.sym} 700 130 0 1 {name=l48 lab=OUTN}
C {lab_pin.sym} 680 100 0 0 {name=l49 lab=VSS}
T {About 1.4 kohm. Carries the off-side bleed current when switched, so it sets the limited swing, near 0.5 V at ff, 80 C with high R} 740 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 400 0 0 {name=C1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 370 0 1 {name=l50 lab=OUTP}
C {lab_pin.sym} 700 430 0 1 {name=l51 lab=VSS}
T {wire estimate} 730 395 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 400 0 0 {name=C2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 370 0 1 {name=l52 lab=OUTN}
C {lab_pin.sym} 900 430 0 1 {name=l53 lab=VSS}
T {wire estimate} 930 395 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 400 0 0 {name=C3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 370 0 1 {name=l54 lab=tail}
C {lab_pin.sym} 1100 430 0 1 {name=l55 lab=VSS}
T {wire estimate} 1130 395 0 0 0.2 0.2 {}
