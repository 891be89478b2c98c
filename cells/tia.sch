v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* tia.sch   Balanced shunt-feedback TIA with input sinks
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=IN}
C {opin.sym} -600 -660 0 0 {name=p2 lab=OUTP}
C {opin.sym} -600 -620 0 0 {name=p3 lab=OUTN}
C {ipin.sym} -600 -580 0 0 {name=p4 lab=SINK_G}
C {iopin.sym} -600 -540 0 0 {name=p5 lab=IBN_SINK}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=IBP_TIA}
C {iopin.sym} -600 -460 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 -420 0 0 {name=p8 lab=VSS}
T {IN half} 0 -920 0 0 0.4 0.4 {}
L 4 0 -890 700 -890 {}
C {sky130_fd_pr/res_high_po.sym} 60 -780 0 0 {name=R1 W=5.73 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 -810 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 60 -750 0 1 {name=l10 lab=OUTN}
C {lab_pin.sym} 40 -780 0 0 {name=l11 lab=VSS}
T {500 ohm, A near 9 with gm 20 mS} 90 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -780 0 0 {name=M5 L=0.3 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -810 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 480 -780 0 0 {name=l13 lab=IBP_TIA}
C {lab_pin.sym} 520 -750 0 1 {name=l14 lab=OUTN}
C {lab_pin.sym} 520 -780 0 1 {name=l15 lab=VDD}
T {bleed 0.47 mA keeps gm up at 1.62 V} 560 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -560 0 0 {name=M3 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 -590 0 1 {name=l16 lab=OUTN}
C {lab_pin.sym} 20 -560 0 0 {name=l17 lab=vcas}
C {lab_pin.sym} 60 -530 0 1 {name=l18 lab=cas_in}
C {lab_pin.sym} 60 -560 0 1 {name=l19 lab=VSS}
T {cascode, same density as the input device} 100 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -360 0 0 {name=M1 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 -390 0 1 {name=l20 lab=cas_in}
C {lab_pin.sym} 20 -360 0 0 {name=l21 lab=IN}
C {lab_pin.sym} 60 -330 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 60 -360 0 1 {name=l23 lab=VSS}
T {lvt 60/0.15, 2 mA gives gm 20 mS at Vgs 0.78 V} 100 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 -460 0 0 {name=R3 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -490 0 1 {name=l24 lab=OUTN}
C {lab_pin.sym} 560 -430 0 1 {name=l25 lab=IN}
C {lab_pin.sym} 540 -460 0 0 {name=l26 lab=VSS}
T {Rf 2 kohm, 1.41 um wide for matching} 590 -440 0 0 0.2 0.2 {}
T {INB half} 1100 -920 0 0 0.4 0.4 {}
L 4 1100 -890 1800 -890 {}
C {sky130_fd_pr/res_high_po.sym} 1160 -780 0 0 {name=R2 W=5.73 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -810 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1160 -750 0 1 {name=l28 lab=OUTP}
C {lab_pin.sym} 1140 -780 0 0 {name=l29 lab=VSS}
T {500 ohm, A near 9 with gm 20 mS} 1190 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -780 0 0 {name=M6 L=0.3 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -810 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1580 -780 0 0 {name=l31 lab=IBP_TIA}
C {lab_pin.sym} 1620 -750 0 1 {name=l32 lab=OUTP}
C {lab_pin.sym} 1620 -780 0 1 {name=l33 lab=VDD}
T {bleed 0.47 mA keeps gm up at 1.62 V} 1660 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -560 0 0 {name=M4 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 -590 0 1 {name=l34 lab=OUTP}
C {lab_pin.sym} 1120 -560 0 0 {name=l35 lab=vcas}
C {lab_pin.sym} 1160 -530 0 1 {name=l36 lab=cas_inb}
C {lab_pin.sym} 1160 -560 0 1 {name=l37 lab=VSS}
T {cascode, same density as the input device} 1200 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -360 0 0 {name=M2 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 -390 0 1 {name=l38 lab=cas_inb}
C {lab_pin.sym} 1120 -360 0 0 {name=l39 lab=inb}
C {lab_pin.sym} 1160 -330 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1160 -360 0 1 {name=l41 lab=VSS}
T {lvt 60/0.15, 2 mA gives gm 20 mS at Vgs 0.78 V} 1200 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1660 -460 0 0 {name=R4 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1660 -490 0 1 {name=l42 lab=OUTP}
C {lab_pin.sym} 1660 -430 0 1 {name=l43 lab=inb}
C {lab_pin.sym} 1640 -460 0 0 {name=l44 lab=VSS}
T {Rf 2 kohm, 1.41 um wide for matching} 1690 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 -300 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 -330 0 1 {name=l45 lab=inb}
C {lab_pin.sym} 1660 -270 0 1 {name=l46 lab=VSS}
T {dummy 400 fF, top plate on inb, bottom plate on VSS} 1690 -280 0 0 0.2 0.2 {}
T {Sinks} 0 -180 0 0 0.4 0.4 {}
L 4 0 -150 700 -150 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -40 0 0 {name=M7 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -70 0 1 {name=l47 lab=IN}
C {lab_pin.sym} 20 -40 0 0 {name=l48 lab=SINK_G}
C {lab_pin.sym} 60 -10 0 1 {name=l49 lab=src_in}
C {lab_pin.sym} 60 -40 0 1 {name=l50 lab=VSS}
T {IN sink 110 to 300 uA, Vdsat near 0.15 V at 300 uA} 100 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 60 160 0 0 {name=R5 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 130 0 1 {name=l51 lab=src_in}
C {lab_pin.sym} 60 190 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 40 160 0 0 {name=l53 lab=VSS}
T {970 ohm, fits 300 uA under the lowest IN} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -40 0 0 {name=M8 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -70 0 1 {name=l54 lab=inb}
C {lab_pin.sym} 540 -40 0 0 {name=l55 lab=sinkb_g}
C {lab_pin.sym} 580 -10 0 1 {name=l56 lab=src_inb}
C {lab_pin.sym} 580 -40 0 1 {name=l57 lab=VSS}
T {INB sink at 100 uA, copy of M7} 620 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 580 160 0 0 {name=R6 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 130 0 1 {name=l58 lab=src_inb}
C {lab_pin.sym} 580 190 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 560 160 0 0 {name=l60 lab=VSS}
T {copy of R5} 610 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -40 0 0 {name=M9 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -70 0 1 {name=l61 lab=IBN_SINK}
C {lab_pin.sym} 1060 -40 0 0 {name=l62 lab=IBN_SINK}
C {lab_pin.sym} 1100 -10 0 1 {name=l63 lab=src_ref}
C {lab_pin.sym} 1100 -40 0 1 {name=l64 lab=VSS}
T {reference for M8, 1:1 at 100 uA} 1140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 160 0 0 {name=R7 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 130 0 1 {name=l65 lab=src_ref}
C {lab_pin.sym} 1100 190 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1080 160 0 0 {name=l67 lab=VSS}
T {copy of R5} 1130 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 -10 0 0 {name=R8 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -40 0 1 {name=l68 lab=IBN_SINK}
C {lab_pin.sym} 1560 20 0 1 {name=l69 lab=sinkb_g}
C {lab_pin.sym} 1540 -10 0 0 {name=l70 lab=VSS}
T {50 kohm} 1590 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 160 0 0 {name=C2 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 130 0 1 {name=l71 lab=sinkb_g}
C {lab_pin.sym} 1560 190 0 1 {name=l72 lab=VSS}
T {3.2 pF, pole near 1 MHz. Holds sinkb_g to VSS like the IN sink hold capacitor} 1590 180 0 0 0.2 0.2 {}
T {Bias} 0 300 0 0 0.4 0.4 {}
L 4 0 330 700 330 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 440 0 0 {name=M10 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 410 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 20 440 0 0 {name=l74 lab=IBP_TIA}
C {lab_pin.sym} 60 470 0 1 {name=l75 lab=IBP_TIA}
C {lab_pin.sym} 60 440 0 1 {name=l76 lab=VDD}
T {reference, 100 uA from IBP_TIA} 100 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 440 0 0 {name=M11 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 410 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 540 440 0 0 {name=l78 lab=IBP_TIA}
C {lab_pin.sym} 580 470 0 1 {name=l79 lab=vcas}
C {lab_pin.sym} 580 440 0 1 {name=l80 lab=VDD}
T {50 uA into the cascode bias} 620 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 420 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 390 0 1 {name=l81 lab=vcas}
C {lab_pin.sym} 1060 420 0 0 {name=l82 lab=vcas}
C {lab_pin.sym} 1100 450 0 1 {name=l83 lab=cas_ref}
C {lab_pin.sym} 1100 420 0 1 {name=l84 lab=VSS}
T {cascode replica at 1/30 of M3} 1140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 600 0 0 {name=R9 W=0.35 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 570 0 1 {name=l85 lab=cas_ref}
C {lab_pin.sym} 1100 630 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1080 600 0 0 {name=l87 lab=VSS}
T {9.4 kohm puts cas_in near 0.45 V} 1130 620 0 0 0.2 0.2 {}
