v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* dcc.sch   Dark-current loop for the IN sink
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -700 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -660 0 0 {name=p2 lab=INN}
C {opin.sym} -600 -620 0 0 {name=p3 lab=SINK_G}
C {iopin.sym} -600 -580 0 0 {name=p4 lab=IBP_DCC}
C {iopin.sym} -600 -540 0 0 {name=p5 lab=IBN_DCC}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -460 0 0 {name=p7 lab=VSS}
T {Low-pass} 0 -920 0 0 0.4 0.4 {}
L 4 0 -890 700 -890 {}
C {sky130_fd_pr/res_high_po.sym} 60 -780 0 0 {name=R1 W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 -810 0 1 {name=l8 lab=INP}
C {lab_pin.sym} 60 -750 0 1 {name=l9 lab=inp_lp}
C {lab_pin.sym} 40 -780 0 0 {name=l10 lab=VSS}
T {25 kohm} 90 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -620 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 -650 0 1 {name=l11 lab=inp_lp}
C {lab_pin.sym} 60 -590 0 1 {name=l12 lab=VSS}
T {2 pF, pole 3.2 MHz, above 2 MHz at every corner} 90 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 -780 0 0 {name=R2 W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -810 0 1 {name=l13 lab=INN}
C {lab_pin.sym} 560 -750 0 1 {name=l14 lab=inn_lp}
C {lab_pin.sym} 540 -780 0 0 {name=l15 lab=VSS}
T {copy of R1} 590 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -620 0 0 {name=C2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 -650 0 1 {name=l16 lab=inn_lp}
C {lab_pin.sym} 560 -590 0 1 {name=l17 lab=VSS}
T {copy of C1} 590 -600 0 0 0.2 0.2 {}
T {Transconductor} 1100 -920 0 0 0.4 0.4 {}
L 4 1100 -890 1800 -890 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -780 0 0 {name=M1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 -810 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1120 -780 0 0 {name=l19 lab=ota_d}
C {lab_pin.sym} 1160 -750 0 1 {name=l20 lab=ota_d}
C {lab_pin.sym} 1160 -780 0 1 {name=l21 lab=VDD}
T {lvt keeps ota_d above 0.5 V at cold, 4 um long for output resistance} 1200 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -780 0 0 {name=M2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -810 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1580 -780 0 0 {name=l23 lab=ota_d}
C {lab_pin.sym} 1620 -750 0 1 {name=l24 lab=SINK_G}
C {lab_pin.sym} 1620 -780 0 1 {name=l25 lab=VDD}
T {copy of M1} 1660 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -580 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -610 0 1 {name=l26 lab=ota_d}
C {lab_pin.sym} 1120 -580 0 0 {name=l27 lab=inp_lp}
C {lab_pin.sym} 1160 -550 0 1 {name=l28 lab=deg_p}
C {lab_pin.sym} 1160 -580 0 1 {name=l29 lab=VSS}
T {weak inversion at 1.9 uA} 1200 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -580 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -610 0 1 {name=l30 lab=SINK_G}
C {lab_pin.sym} 1580 -580 0 0 {name=l31 lab=inn_lp}
C {lab_pin.sym} 1620 -550 0 1 {name=l32 lab=deg_n}
C {lab_pin.sym} 1620 -580 0 1 {name=l33 lab=VSS}
T {copy of M3} 1660 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -480 0 0 {name=R3 W=0.35 L=54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -510 0 1 {name=l34 lab=deg_p}
C {lab_pin.sym} 1400 -450 0 1 {name=l35 lab=deg_n}
C {lab_pin.sym} 1380 -480 0 0 {name=l36 lab=VSS}
T {55 kohm sets Gm near 22 uS} 1430 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -380 0 0 {name=M5 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -410 0 1 {name=l37 lab=deg_p}
C {lab_pin.sym} 1120 -380 0 0 {name=l38 lab=IBN_DCC}
C {lab_pin.sym} 1160 -350 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1160 -380 0 1 {name=l40 lab=VSS}
T {tail 1.9 uA from the 25 uA reference} 1200 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -380 0 0 {name=M6 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -410 0 1 {name=l41 lab=deg_n}
C {lab_pin.sym} 1580 -380 0 0 {name=l42 lab=IBN_DCC}
C {lab_pin.sym} 1620 -350 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 -380 0 1 {name=l44 lab=VSS}
T {copy of M5} 1660 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -200 0 0 {name=M7 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -230 0 1 {name=l45 lab=IBN_DCC}
C {lab_pin.sym} 1120 -200 0 0 {name=l46 lab=IBN_DCC}
C {lab_pin.sym} 1160 -170 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1160 -200 0 1 {name=l48 lab=VSS}
T {reference, 25 uA from IBN_DCC} 1200 -180 0 0 0.2 0.2 {}
T {Hold capacitor} 0 -400 0 0 0.4 0.4 {}
L 4 0 -370 700 -370 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -260 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 -290 0 1 {name=l49 lab=SINK_G}
C {lab_pin.sym} 60 -230 0 1 {name=l50 lab=VSS}
T {5 pF to VSS, with Gm sets the loop corner near 0.5 MHz} 90 -240 0 0 0.2 0.2 {}
T {Floor clamp} 0 -100 0 0 0.4 0.4 {}
L 4 0 -70 700 -70 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 40 0 0 {name=M8 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 10 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 40 0 0 {name=l52 lab=IBP_DCC}
C {lab_pin.sym} 60 70 0 1 {name=l53 lab=IBP_DCC}
C {lab_pin.sym} 60 40 0 1 {name=l54 lab=VDD}
T {reference, 25 uA from IBP_DCC} 100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 40 0 0 {name=M9 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 10 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 540 40 0 0 {name=l56 lab=IBP_DCC}
C {lab_pin.sym} 580 70 0 1 {name=l57 lab=clamp_g}
C {lab_pin.sym} 580 40 0 1 {name=l58 lab=VDD}
T {3 uA into the replica, lvt for headroom at 1.62 V} 620 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 240 0 0 {name=M10 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 210 0 1 {name=l59 lab=clamp_g}
C {lab_pin.sym} 540 240 0 0 {name=l60 lab=clamp_g}
C {lab_pin.sym} 580 270 0 1 {name=l61 lab=floor}
C {lab_pin.sym} 580 240 0 1 {name=l62 lab=VSS}
T {10 times M11, which keeps the clamp off above the floor} 620 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 240 0 0 {name=M11 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 210 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1060 240 0 0 {name=l64 lab=clamp_g}
C {lab_pin.sym} 1100 270 0 1 {name=l65 lab=SINK_G}
C {lab_pin.sym} 1100 240 0 1 {name=l66 lab=VSS}
T {clamp, lifts SINK_G to the floor at power-up} 1140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 440 0 0 {name=M12 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 410 0 1 {name=l67 lab=floor}
C {lab_pin.sym} 540 440 0 0 {name=l68 lab=floor}
C {lab_pin.sym} 580 470 0 1 {name=l69 lab=floor_src}
C {lab_pin.sym} 580 440 0 1 {name=l70 lab=VSS}
T {replica of the IN sink at 1/10 width} 620 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 580 640 0 0 {name=R4 W=0.35 L=8.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 610 0 1 {name=l71 lab=floor_src}
C {lab_pin.sym} 580 670 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 560 640 0 0 {name=l73 lab=VSS}
T {9.7 kohm, 10x the sink degeneration} 610 660 0 0 0.2 0.2 {}
