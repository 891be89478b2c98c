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
C {ipin.sym} -600 -420 0 0 {name=p8 lab=TRACK}
C {ipin.sym} -600 -380 0 0 {name=p9 lab=TRACK_B}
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
T {Transconductor} 1100 -1320 0 0 0.4 0.4 {}
L 4 1100 -1290 1800 -1290 {}
C {sky130_fd_pr/res_high_po.sym} 1140 -1180 0 0 {name=R5 W=0.35 L=3300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -1210 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1140 -1150 0 1 {name=l102 lab=t_m1}
C {lab_pin.sym} 1120 -1180 0 0 {name=l103 lab=VSS}
T {3 Mohm, bypassed in acquisition. Sized so that ota_d sits where it sits in acquisition, so a change of mode puts almost no charge on SINK_G} 1180 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -1180 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -1210 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 1320 -1180 0 0 {name=l105 lab=TRACK}
C {lab_pin.sym} 1360 -1150 0 1 {name=l106 lab=t_m1}
C {lab_pin.sym} 1360 -1180 0 1 {name=l107 lab=VDD}
T {closed in acquisition} 1400 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 -980 0 0 {name=R3 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -1010 0 1 {name=l108 lab=t_m1}
C {lab_pin.sym} 1140 -950 0 1 {name=l109 lab=s_m1}
C {lab_pin.sym} 1120 -980 0 0 {name=l110 lab=VSS}
T {150 kohm, 0.12 V at 0.8 uA cuts the mirror's mismatch about fourfold} 1180 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -1180 0 0 {name=R7 W=0.35 L=3300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -1210 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1600 -1150 0 1 {name=l112 lab=t_m2}
C {lab_pin.sym} 1580 -1180 0 0 {name=l113 lab=VSS}
T {copy of R5} 1640 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -1180 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -1210 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1740 -1180 0 0 {name=l115 lab=TRACK}
C {lab_pin.sym} 1780 -1150 0 1 {name=l116 lab=t_m2}
C {lab_pin.sym} 1780 -1180 0 1 {name=l117 lab=VDD}
T {copy of M15} 1820 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -980 0 0 {name=R6 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -1010 0 1 {name=l118 lab=t_m2}
C {lab_pin.sym} 1600 -950 0 1 {name=l119 lab=s_m2}
C {lab_pin.sym} 1580 -980 0 0 {name=l120 lab=VSS}
T {copy of R3} 1640 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -780 0 0 {name=M1 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 -810 0 1 {name=l121 lab=s_m1}
C {lab_pin.sym} 1120 -780 0 0 {name=l122 lab=ota_d}
C {lab_pin.sym} 1160 -750 0 1 {name=l123 lab=ota_d}
C {lab_pin.sym} 1160 -780 0 1 {name=l124 lab=VDD}
T {lvt keeps ota_d above 0.75 V at cold. 24 um2 with the resistors gives about 0.7 mV at the input in either mode} 1200 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -780 0 0 {name=M2 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -810 0 1 {name=l125 lab=s_m2}
C {lab_pin.sym} 1580 -780 0 0 {name=l126 lab=ota_d}
C {lab_pin.sym} 1620 -750 0 1 {name=l127 lab=SINK_G}
C {lab_pin.sym} 1620 -780 0 1 {name=l128 lab=VDD}
T {copy of M1} 1660 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -680 0 0 {name=M17 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 -710 0 1 {name=l161 lab=ota_d}
C {lab_pin.sym} 1120 -680 0 0 {name=l162 lab=inp_lp}
C {lab_pin.sym} 1160 -650 0 1 {name=l163 lab=d3}
C {lab_pin.sym} 1160 -680 0 1 {name=l164 lab=VSS}
T {lvt cascode on the same gate holds M3 near 0.2 V of Vds, so the output resistance hides SINK_G} 1200 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -680 0 0 {name=M18 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -710 0 1 {name=l165 lab=SINK_G}
C {lab_pin.sym} 1580 -680 0 0 {name=l166 lab=inn_lp}
C {lab_pin.sym} 1620 -650 0 1 {name=l167 lab=d4}
C {lab_pin.sym} 1620 -680 0 1 {name=l168 lab=VSS}
T {copy of M17} 1660 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -580 0 0 {name=M3 L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -610 0 1 {name=l129 lab=d3}
C {lab_pin.sym} 1120 -580 0 0 {name=l130 lab=inp_lp}
C {lab_pin.sym} 1160 -550 0 1 {name=l131 lab=tail}
C {lab_pin.sym} 1160 -580 0 1 {name=l132 lab=VSS}
T {weak inversion, so gm follows the tail, 80 um2 for 0.6 mV (one sigma)} 1200 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -580 0 0 {name=M4 L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -610 0 1 {name=l133 lab=d4}
C {lab_pin.sym} 1580 -580 0 0 {name=l134 lab=inn_lp}
C {lab_pin.sym} 1620 -550 0 1 {name=l135 lab=tail}
C {lab_pin.sym} 1620 -580 0 1 {name=l136 lab=VSS}
T {copy of M3} 1660 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1370 -380 0 0 {name=M5 L=2.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1390 -410 0 1 {name=l137 lab=tail}
C {lab_pin.sym} 1350 -380 0 0 {name=l138 lab=IBN_DCC}
C {lab_pin.sym} 1390 -350 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1390 -380 0 1 {name=l140 lab=VSS}
T {tail 1.6 uA from the 25 uA reference, 0.15 uA in tracking} 1430 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -200 0 0 {name=M7 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -230 0 1 {name=l141 lab=IBN_DCC}
C {lab_pin.sym} 1120 -200 0 0 {name=l142 lab=IBN_DCC}
C {lab_pin.sym} 1160 -170 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1160 -200 0 1 {name=l144 lab=VSS}
T {reference, 25 uA from IBN_DCC} 1200 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M6 L=2 W=115 nf=23 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l145 lab=ref_track}
C {lab_pin.sym} 1580 -200 0 0 {name=l146 lab=IBN_DCC}
C {lab_pin.sym} 1620 -170 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1620 -200 0 1 {name=l148 lab=VSS}
T {11.5 times M7, joins the reference in tracking. The ratio is 12.5 because gm/Id rises as the pair goes deeper into weak inversion} 1660 -180 0 0 0.2 0.2 {}
T {Mode} 1100 -60 0 0 0.4 0.4 {}
L 4 1100 -30 1800 -30 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 80 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 50 0 1 {name=l149 lab=IBN_DCC}
C {lab_pin.sym} 1120 80 0 0 {name=l150 lab=TRACK}
C {lab_pin.sym} 1160 110 0 1 {name=l151 lab=ref_track}
C {lab_pin.sym} 1160 80 0 1 {name=l152 lab=VSS}
T {transmission gate, closed in tracking} 1200 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 80 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 50 0 1 {name=l153 lab=IBN_DCC}
C {lab_pin.sym} 1580 80 0 0 {name=l154 lab=TRACK_B}
C {lab_pin.sym} 1620 110 0 1 {name=l155 lab=ref_track}
C {lab_pin.sym} 1620 80 0 1 {name=l156 lab=VDD}
T {pairs with M13} 1660 100 0 0 0.2 0.2 {}
T {Hold capacitor} 0 -400 0 0 0.4 0.4 {}
L 4 0 -370 700 -370 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -260 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 -290 0 1 {name=l49 lab=SINK_G}
C {lab_pin.sym} 60 -230 0 1 {name=l50 lab=VSS}
T {5 pF to VSS, with Gm sets the loop corner near 0.5 MHz, 50 kHz in tracking} 90 -240 0 0 0.2 0.2 {}
T {Floor clamp} 0 -100 0 0 0.4 0.4 {}
L 4 0 -70 700 -70 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 40 0 0 {name=M8 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 10 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 40 0 0 {name=l52 lab=IBP_DCC}
C {lab_pin.sym} 60 70 0 1 {name=l53 lab=IBP_DCC}
C {lab_pin.sym} 60 40 0 1 {name=l54 lab=VDD}
T {reference, 25 uA from IBP_DCC} 100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 40 0 0 {name=M9 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 10 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 540 40 0 0 {name=l56 lab=IBP_DCC}
C {lab_pin.sym} 580 70 0 1 {name=l57 lab=clamp_g}
C {lab_pin.sym} 580 40 0 1 {name=l58 lab=VDD}
T {1.5 uA into the replica, lvt for headroom at 1.62 V. The low current keeps the floor well under SINK_G, so M11 leaks little} 620 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 240 0 0 {name=M10 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 210 0 1 {name=l59 lab=clamp_g}
C {lab_pin.sym} 540 240 0 0 {name=l60 lab=clamp_g}
C {lab_pin.sym} 580 270 0 1 {name=l61 lab=floor}
C {lab_pin.sym} 580 240 0 1 {name=l62 lab=VSS}
T {40 times M11, which keeps the clamp off above the floor} 620 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 240 0 0 {name=M11 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 210 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1060 240 0 0 {name=l64 lab=clamp_g}
C {lab_pin.sym} 1100 270 0 1 {name=l65 lab=SINK_G}
C {lab_pin.sym} 1100 240 0 1 {name=l66 lab=VSS}
T {clamp, lifts SINK_G to the floor at power-up. L 4 keeps its leakage under 1 nA, which the tracking Gm would read as 0.4 mV} 1140 260 0 0 0.2 0.2 {}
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
T {Slew boost} 2000 -1320 0 0 0.4 0.4 {}
L 4 2000 -1290 3600 -1290 {}
T {Acquisition only. Off within about 50 mV of balance, so it moves neither the loop corner nor the offset} 2000 -1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -680 0 0 {name=M19 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 -710 0 1 {name=lb1 lab=up_cmp}
C {lab_pin.sym} 2020 -680 0 0 {name=lb2 lab=inp_lp}
C {lab_pin.sym} 2060 -650 0 1 {name=lb3 lab=bs_a}
C {lab_pin.sym} 2060 -680 0 1 {name=lb4 lab=VSS}
T {half of the up side. Small, because the boost is off at balance and its mismatch only moves the dead zone} 2100 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2270 -680 0 0 {name=M20 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2290 -710 0 1 {name=lb5 lab=ref_a}
C {lab_pin.sym} 2250 -680 0 0 {name=lb6 lab=inp_lp}
C {lab_pin.sym} 2290 -650 0 1 {name=lb7 lab=bs_a}
C {lab_pin.sym} 2290 -680 0 1 {name=lb8 lab=VSS}
T {other half, drives the down side threshold} 2330 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2730 -680 0 0 {name=M21 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2750 -710 0 1 {name=lb9 lab=ref_b}
C {lab_pin.sym} 2710 -680 0 0 {name=lb10 lab=inn_lp}
C {lab_pin.sym} 2750 -650 0 1 {name=lb11 lab=bs_b}
C {lab_pin.sym} 2750 -680 0 1 {name=lb12 lab=VSS}
T {copy of M20} 2790 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -680 0 0 {name=M22 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -710 0 1 {name=lb13 lab=dn_cmp}
C {lab_pin.sym} 2940 -680 0 0 {name=lb14 lab=inn_lp}
C {lab_pin.sym} 2980 -650 0 1 {name=lb15 lab=bs_b}
C {lab_pin.sym} 2980 -680 0 1 {name=lb16 lab=VSS}
T {copy of M19} 3020 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 -520 0 0 {name=R8 W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -550 0 1 {name=lb17 lab=bs_a}
C {lab_pin.sym} 2500 -490 0 1 {name=lb18 lab=bs_b}
C {lab_pin.sym} 2480 -520 0 0 {name=lb19 lab=VSS}
T {18 kohm between the split sources, about 40 uS of boost at tt. Lower values land SINK_G with an overshoot behind the 3.2 MHz low-pass} 2530 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2270 -380 0 0 {name=M23 L=2 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2290 -410 0 1 {name=lb20 lab=bs_a}
C {lab_pin.sym} 2250 -380 0 0 {name=lb21 lab=IBN_DCC}
C {lab_pin.sym} 2290 -350 0 1 {name=lb22 lab=boost_src}
C {lab_pin.sym} 2290 -380 0 1 {name=lb23 lab=VSS}
T {5.5 uA, a quarter of M7} 2330 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2730 -380 0 0 {name=M24 L=2 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2750 -410 0 1 {name=lb24 lab=bs_b}
C {lab_pin.sym} 2710 -380 0 0 {name=lb25 lab=IBN_DCC}
C {lab_pin.sym} 2750 -350 0 1 {name=lb26 lab=boost_src}
C {lab_pin.sym} 2750 -380 0 1 {name=lb27 lab=VSS}
T {copy of M23} 2790 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -230 0 0 {name=M35 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -260 0 1 {name=lb28 lab=boost_src}
C {lab_pin.sym} 2480 -230 0 0 {name=lb29 lab=TRACK_B}
C {lab_pin.sym} 2520 -200 0 1 {name=lb30 lab=VSS}
C {lab_pin.sym} 2520 -230 0 1 {name=lb31 lab=VSS}
T {opens in tracking, so the tracking loop keeps its own slew} 2560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2270 -1180 0 0 {name=M25 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2290 -1210 0 1 {name=lb32 lab=VDD}
C {lab_pin.sym} 2250 -1180 0 0 {name=lb33 lab=ref_a}
C {lab_pin.sym} 2290 -1150 0 1 {name=lb34 lab=ref_a}
C {lab_pin.sym} 2290 -1180 0 1 {name=lb35 lab=VDD}
T {diode of the up half, mirrored into the down threshold} 2330 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2730 -1180 0 0 {name=M26 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2750 -1210 0 1 {name=lb36 lab=VDD}
C {lab_pin.sym} 2710 -1180 0 0 {name=lb37 lab=ref_b}
C {lab_pin.sym} 2750 -1150 0 1 {name=lb38 lab=ref_b}
C {lab_pin.sym} 2750 -1180 0 1 {name=lb39 lab=VDD}
T {copy of M25} 2790 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -1180 0 0 {name=M27 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 -1210 0 1 {name=lb40 lab=VDD}
C {lab_pin.sym} 2020 -1180 0 0 {name=lb41 lab=ref_b}
C {lab_pin.sym} 2060 -1150 0 1 {name=lb42 lab=up_cmp}
C {lab_pin.sym} 2060 -1180 0 1 {name=lb43 lab=VDD}
T {twice M26. The up side conducts only once its half carries twice the other, about 60 mV at the filter, so no mismatch turns it on at balance} 2100 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -1180 0 0 {name=M28 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -1210 0 1 {name=lb44 lab=VDD}
C {lab_pin.sym} 2940 -1180 0 0 {name=lb45 lab=ref_a}
C {lab_pin.sym} 2980 -1150 0 1 {name=lb46 lab=dn_cmp}
C {lab_pin.sym} 2980 -1180 0 1 {name=lb47 lab=VDD}
T {copy of M27} 3020 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -980 0 0 {name=M29 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 -1010 0 1 {name=lb48 lab=VDD}
C {lab_pin.sym} 2020 -980 0 0 {name=lb49 lab=up_cmp}
C {lab_pin.sym} 2060 -950 0 1 {name=lb50 lab=up_cmp}
C {lab_pin.sym} 2060 -980 0 1 {name=lb51 lab=VDD}
T {takes what M19 carries beyond M27} 2100 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1810 -980 0 0 {name=M30 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1830 -1010 0 1 {name=lb52 lab=VDD}
C {lab_pin.sym} 1790 -980 0 0 {name=lb53 lab=up_cmp}
C {lab_pin.sym} 1830 -950 0 1 {name=lb54 lab=SINK_G}
C {lab_pin.sym} 1830 -980 0 1 {name=lb55 lab=VDD}
T {twice M29, up to 10 uA into SINK_G} 1870 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -980 0 0 {name=M31 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -1010 0 1 {name=lb56 lab=VDD}
C {lab_pin.sym} 2940 -980 0 0 {name=lb57 lab=dn_cmp}
C {lab_pin.sym} 2980 -950 0 1 {name=lb58 lab=dn_cmp}
C {lab_pin.sym} 2980 -980 0 1 {name=lb59 lab=VDD}
T {copy of M29} 3020 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3190 -980 0 0 {name=M32 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3210 -1010 0 1 {name=lb60 lab=VDD}
C {lab_pin.sym} 3170 -980 0 0 {name=lb61 lab=dn_cmp}
C {lab_pin.sym} 3210 -950 0 1 {name=lb62 lab=dn_n}
C {lab_pin.sym} 3210 -980 0 1 {name=lb63 lab=VDD}
T {copy of M31} 3250 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3190 -680 0 0 {name=M33 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3210 -710 0 1 {name=lb64 lab=dn_n}
C {lab_pin.sym} 3170 -680 0 0 {name=lb65 lab=dn_n}
C {lab_pin.sym} 3210 -650 0 1 {name=lb66 lab=VSS}
C {lab_pin.sym} 3210 -680 0 1 {name=lb67 lab=VSS}
T {pulls dn_n to VSS while the boost is off} 3250 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3420 -680 0 0 {name=M34 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 -710 0 1 {name=lb68 lab=SINK_G}
C {lab_pin.sym} 3400 -680 0 0 {name=lb69 lab=dn_n}
C {lab_pin.sym} 3440 -650 0 1 {name=lb70 lab=VSS}
C {lab_pin.sym} 3440 -680 0 1 {name=lb71 lab=VSS}
T {twice M33, up to 12 uA out of SINK_G} 3480 -660 0 0 0.2 0.2 {}
