v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* osc.sch           Offset loop filter and transconductor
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
C {ipin.sym} -400 160 0 0 {name=p5 lab=IBN_OSC}
C {ipin.sym} -400 280 0 0 {name=p8 lab=TRACK}
C {ipin.sym} -400 320 0 0 {name=p9 lab=TRACK_B}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
T {Preamplifier} -420 -1560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -1300 0 0 {name=M9 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -1330 0 1 {name=l1 lab=pre_n}
C {lab_pin.sym} -220 -1300 0 0 {name=l2 lab=INP}
C {lab_pin.sym} -180 -1270 0 1 {name=l3 lab=pre_tail}
C {lab_pin.sym} -180 -1300 0 1 {name=l4 lab=VSS}
T {Long and narrow for a low gm/Id, which keeps the output high enough for M1} -160 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -1300 0 0 {name=M10 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -1330 0 1 {name=l5 lab=pre_p}
C {lab_pin.sym} 80 -1300 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 120 -1270 0 1 {name=l7 lab=pre_tail}
C {lab_pin.sym} 120 -1300 0 1 {name=l8 lab=VSS}
T {Matches M9} 140 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -50 -1100 0 0 {name=M11 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 -1130 0 1 {name=l9 lab=pre_tail}
C {lab_pin.sym} -70 -1100 0 0 {name=l10 lab=IBN_OSC}
C {lab_pin.sym} -30 -1070 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -30 -1100 0 1 {name=l12 lab=VSS}
T {Same as M4} -10 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 -1450 0 0 {name=R3 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -1480 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -200 -1420 0 1 {name=l14 lab=pre_n}
C {lab_pin.sym} -220 -1450 0 0 {name=l15 lab=VSS}
T {Gain near 3.3 at 50 uA} -160 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -1450 0 0 {name=R4 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -1480 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 100 -1420 0 1 {name=l17 lab=pre_p}
C {lab_pin.sym} 80 -1450 0 0 {name=l18 lab=VSS}
T {Matches R3} 140 -1410 0 0 0.2 0.2 {}
T {Low-pass filter} -420 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -200 -700 0 0 {name=R1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -730 0 1 {name=l19 lab=pre_p}
C {lab_pin.sym} -200 -670 0 1 {name=l20 lab=mid_p}
C {lab_pin.sym} -220 -700 0 0 {name=l21 lab=VSS}
T {Long poly, sets the acquisition corner with C1} -160 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -700 0 0 {name=R2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -730 0 1 {name=l22 lab=pre_n}
C {lab_pin.sym} 100 -670 0 1 {name=l23 lab=mid_n}
C {lab_pin.sym} 80 -700 0 0 {name=l24 lab=VSS}
T {Matches R1} 140 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -700 0 0 {name=C1 W=38 L=38 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 -730 0 1 {name=l25 lab=filt_p}
C {lab_pin.sym} 400 -670 0 1 {name=l26 lab=filt_n}
T {5.8 pF in two 38 um squares, for a corner under 1 MHz with four stages in the loop} 440 -660 0 0 0.2 0.2 {}
T {Tracking filter} 1000 -860 0 0 0.4 0.4 {}
L 4 1000 -830 1900 -830 {}
C {sky130_fd_pr/res_high_po.sym} 1040 -700 0 0 {name=R5 W=0.35 L=4000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -730 0 1 {name=l101 lab=mid_p}
C {lab_pin.sym} 1040 -670 0 1 {name=l102 lab=filt_p}
C {lab_pin.sym} 1020 -700 0 0 {name=l103 lab=VSS}
T {8 times R1, so the filter pole falls about ninefold at the same gain (8.5 in unity-gain frequency, with the preamplifier load in series)} 1080 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -700 0 0 {name=R6 W=0.35 L=4000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -730 0 1 {name=l104 lab=mid_n}
C {lab_pin.sym} 1500 -670 0 1 {name=l105 lab=filt_n}
C {lab_pin.sym} 1480 -700 0 0 {name=l106 lab=VSS}
T {matches R5} 1540 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -480 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -510 0 1 {name=l107 lab=mid_p}
C {lab_pin.sym} 1020 -480 0 0 {name=l108 lab=TRACK}
C {lab_pin.sym} 1060 -450 0 1 {name=l109 lab=filt_p}
C {lab_pin.sym} 1060 -480 0 1 {name=l110 lab=VDD}
T {bypasses R5 in acquisition, a few kohm against 0.45 Mohm} 1100 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -300 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l111 lab=mid_p}
C {lab_pin.sym} 1020 -300 0 0 {name=l112 lab=TRACK_B}
C {lab_pin.sym} 1060 -270 0 1 {name=l113 lab=filt_p}
C {lab_pin.sym} 1060 -300 0 1 {name=l114 lab=VSS}
T {pairs with M12 at 1.62 V} 1100 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -480 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -510 0 1 {name=l115 lab=mid_n}
C {lab_pin.sym} 1480 -480 0 0 {name=l116 lab=TRACK}
C {lab_pin.sym} 1520 -450 0 1 {name=l117 lab=filt_n}
C {lab_pin.sym} 1520 -480 0 1 {name=l118 lab=VDD}
T {matches M12} 1560 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l119 lab=mid_n}
C {lab_pin.sym} 1480 -300 0 0 {name=l120 lab=TRACK_B}
C {lab_pin.sym} 1520 -270 0 1 {name=l121 lab=filt_n}
C {lab_pin.sym} 1520 -300 0 1 {name=l122 lab=VSS}
T {matches M13} 1560 -280 0 0 0.2 0.2 {}
T {Bias} -420 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l27 lab=IBN_OSC}
C {lab_pin.sym} -220 -100 0 0 {name=l28 lab=IBN_OSC}
C {lab_pin.sym} -180 -70 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} -180 -100 0 1 {name=l30 lab=VSS}
T {Reference} -160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=1 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l31 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l32 lab=IBN_OSC}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l34 lab=VSS}
T {x6 of M4, sets the correction range} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l35 lab=ret}
C {lab_pin.sym} 280 -100 0 0 {name=l36 lab=IBN_OSC}
C {lab_pin.sym} 320 -70 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l38 lab=VSS}
T {Feeds the PMOS return reference} 340 -60 0 0 0.2 0.2 {}
T {Transconductor} -420 260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 500 0 0 {name=M1 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 470 0 1 {name=l39 lab=OUTP}
C {lab_pin.sym} -120 500 0 0 {name=l40 lab=filt_p}
C {lab_pin.sym} -80 530 0 1 {name=l41 lab=tail}
C {lab_pin.sym} -80 500 0 1 {name=l42 lab=VSS}
T {Sinks more from OUTP when INP is above INN} -60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 0 0 {name=M2 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l43 lab=OUTN}
C {lab_pin.sym} 280 500 0 0 {name=l44 lab=filt_n}
C {lab_pin.sym} 320 530 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 320 500 0 1 {name=l46 lab=VSS}
T {Matches M1} 340 540 0 0 0.2 0.2 {}
T {Common-mode return} 1000 -1260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1000 0 0 {name=M6 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -1030 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 580 -1000 0 0 {name=l48 lab=ret}
C {lab_pin.sym} 620 -970 0 1 {name=l49 lab=ret}
C {lab_pin.sym} 620 -1000 0 1 {name=l50 lab=VDD}
T {Gate follows VDD} 640 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1000 0 0 {name=M7 L=1 W=35 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -1030 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 780 -1000 0 0 {name=l52 lab=ret}
C {lab_pin.sym} 820 -970 0 1 {name=l53 lab=OUTP}
C {lab_pin.sym} 820 -1000 0 1 {name=l54 lab=VDD}
T {x3.5 of M6, sized on the bench to return half the tail to each output, so the la1 load current stays put} 840 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1000 0 0 {name=M8 L=1 W=35 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -1030 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1080 -1000 0 0 {name=l56 lab=ret}
C {lab_pin.sym} 1120 -970 0 1 {name=l57 lab=OUTN}
C {lab_pin.sym} 1120 -1000 0 1 {name=l58 lab=VDD}
T {Matches M7} 1140 -960 0 0 0.2 0.2 {}
