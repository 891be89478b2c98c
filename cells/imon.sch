v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* imon.sch   Mean photocurrent monitor from copies of the TIA sinks
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -700 0 0 {name=p1 lab=SINK_G}
C {ipin.sym} -600 -660 0 0 {name=p2 lab=IBN_SINK}
C {iopin.sym} -600 -620 0 0 {name=p3 lab=IBN_IMON}
C {opin.sym} -600 -580 0 0 {name=p4 lab=IMON}
C {iopin.sym} -600 -540 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=VSS}
T {Sink copies} 0 -100 0 0 0.4 0.4 {}
L 4 0 -70 1400 -70 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 40 0 0 {name=MA L=1 W=4.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 10 0 1 {name=l1 lab=diff}
C {lab_pin.sym} 20 40 0 0 {name=l2 lab=SINK_G}
C {lab_pin.sym} 60 70 0 1 {name=l3 lab=src_a}
C {lab_pin.sym} 60 40 0 1 {name=l4 lab=VSS}
T {copy of the IN sink at 1/10. W 4.3 because W 4 reads 2.6% low against the sink's 10 um fingers} 100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 40 0 0 {name=MB L=1 W=4.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 10 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 720 40 0 0 {name=l6 lab=IBN_SINK}
C {lab_pin.sym} 760 70 0 1 {name=l7 lab=src_b}
C {lab_pin.sym} 760 40 0 1 {name=l8 lab=VSS}
T {copy of the INB sink, as MA} 800 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 40 200 0 0 {name=RA1 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 40 170 0 1 {name=l9 lab=src_a}
C {lab_pin.sym} 40 230 0 1 {name=l10 lab=deg_a1}
C {lab_pin.sym} 20 200 0 0 {name=l11 lab=VSS}
T {10 strips of the sink resistor, 9.7 kohm} 80 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 200 0 0 {name=RA2 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 170 0 1 {name=l12 lab=deg_a1}
C {lab_pin.sym} 100 230 0 1 {name=l13 lab=deg_a2}
C {lab_pin.sym} 80 200 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 160 200 0 0 {name=RA3 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 170 0 1 {name=l15 lab=deg_a2}
C {lab_pin.sym} 160 230 0 1 {name=l16 lab=deg_a3}
C {lab_pin.sym} 140 200 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 220 200 0 0 {name=RA4 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 170 0 1 {name=l18 lab=deg_a3}
C {lab_pin.sym} 220 230 0 1 {name=l19 lab=deg_a4}
C {lab_pin.sym} 200 200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 280 200 0 0 {name=RA5 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 170 0 1 {name=l21 lab=deg_a4}
C {lab_pin.sym} 280 230 0 1 {name=l22 lab=deg_a5}
C {lab_pin.sym} 260 200 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 40 300 0 0 {name=RA6 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 40 270 0 1 {name=l24 lab=deg_a5}
C {lab_pin.sym} 40 330 0 1 {name=l25 lab=deg_a6}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 300 0 0 {name=RA7 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 270 0 1 {name=l27 lab=deg_a6}
C {lab_pin.sym} 100 330 0 1 {name=l28 lab=deg_a7}
C {lab_pin.sym} 80 300 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 160 300 0 0 {name=RA8 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 270 0 1 {name=l30 lab=deg_a7}
C {lab_pin.sym} 160 330 0 1 {name=l31 lab=deg_a8}
C {lab_pin.sym} 140 300 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 220 300 0 0 {name=RA9 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 270 0 1 {name=l33 lab=deg_a8}
C {lab_pin.sym} 220 330 0 1 {name=l34 lab=deg_a9}
C {lab_pin.sym} 200 300 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 280 300 0 0 {name=RA10 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 270 0 1 {name=l36 lab=deg_a9}
C {lab_pin.sym} 280 330 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 260 300 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 740 200 0 0 {name=RB1 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 740 170 0 1 {name=l39 lab=src_b}
C {lab_pin.sym} 740 230 0 1 {name=l40 lab=deg_b1}
C {lab_pin.sym} 720 200 0 0 {name=l41 lab=VSS}
T {10 strips of the sink resistor, 9.7 kohm} 780 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=RB2 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 1 {name=l42 lab=deg_b1}
C {lab_pin.sym} 800 230 0 1 {name=l43 lab=deg_b2}
C {lab_pin.sym} 780 200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 860 200 0 0 {name=RB3 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 170 0 1 {name=l45 lab=deg_b2}
C {lab_pin.sym} 860 230 0 1 {name=l46 lab=deg_b3}
C {lab_pin.sym} 840 200 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 920 200 0 0 {name=RB4 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 170 0 1 {name=l48 lab=deg_b3}
C {lab_pin.sym} 920 230 0 1 {name=l49 lab=deg_b4}
C {lab_pin.sym} 900 200 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 200 0 0 {name=RB5 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 170 0 1 {name=l51 lab=deg_b4}
C {lab_pin.sym} 980 230 0 1 {name=l52 lab=deg_b5}
C {lab_pin.sym} 960 200 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 740 300 0 0 {name=RB6 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 740 270 0 1 {name=l54 lab=deg_b5}
C {lab_pin.sym} 740 330 0 1 {name=l55 lab=deg_b6}
C {lab_pin.sym} 720 300 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RB7 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 1 {name=l57 lab=deg_b6}
C {lab_pin.sym} 800 330 0 1 {name=l58 lab=deg_b7}
C {lab_pin.sym} 780 300 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 860 300 0 0 {name=RB8 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 270 0 1 {name=l60 lab=deg_b7}
C {lab_pin.sym} 860 330 0 1 {name=l61 lab=deg_b8}
C {lab_pin.sym} 840 300 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 920 300 0 0 {name=RB9 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 270 0 1 {name=l63 lab=deg_b8}
C {lab_pin.sym} 920 330 0 1 {name=l64 lab=deg_b9}
C {lab_pin.sym} 900 300 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 300 0 0 {name=RB10 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 270 0 1 {name=l66 lab=deg_b9}
C {lab_pin.sym} 980 330 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 960 300 0 0 {name=l68 lab=VSS}
T {Difference mirror} 0 -1000 0 0 0.4 0.4 {}
L 4 0 -970 2000 -970 {}
C {sky130_fd_pr/res_high_po.sym} 40 -860 0 0 {name=RP3 W=1.41 L=88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 40 -890 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 40 -830 0 1 {name=l70 lab=s_p3}
C {lab_pin.sym} 20 -860 0 0 {name=l71 lab=VSS}
T {20 kohm} 80 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -720 0 0 {name=P3 L=1 W=160 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 -750 0 1 {name=l72 lab=s_p3}
C {lab_pin.sym} 20 -720 0 0 {name=l73 lab=pb}
C {lab_pin.sym} 60 -690 0 1 {name=l74 lab=pb}
C {lab_pin.sym} 60 -720 0 1 {name=l75 lab=VDD}
T {takes the INB copy current, 160 um2 with 0.2 V on RP3 for 0.4% (one sigma)} 100 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 -860 0 0 {name=RP4 W=1.41 L=88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -890 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 440 -830 0 1 {name=l77 lab=s_p4}
C {lab_pin.sym} 420 -860 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -720 0 0 {name=P4 L=1 W=160 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -750 0 1 {name=l79 lab=s_p4}
C {lab_pin.sym} 420 -720 0 0 {name=l80 lab=pb}
C {lab_pin.sym} 460 -690 0 1 {name=l81 lab=diff}
C {lab_pin.sym} 460 -720 0 1 {name=l82 lab=VDD}
T {returns the INB current to diff} 500 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 -860 0 0 {name=RP1 W=1.41 L=44 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -890 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 840 -830 0 1 {name=l84 lab=s_p1}
C {lab_pin.sym} 820 -860 0 0 {name=l85 lab=VSS}
T {10 kohm, 0.2 V at 20 uA} 880 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -720 0 0 {name=P1 L=4 W=160 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -750 0 1 {name=l86 lab=s_p1}
C {lab_pin.sym} 820 -720 0 0 {name=l87 lab=g12}
C {lab_pin.sym} 860 -690 0 1 {name=l88 lab=diff}
C {lab_pin.sym} 860 -720 0 1 {name=l89 lab=VDD}
T {supplies the difference, gate driven by the amplifier} 900 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 -860 0 0 {name=RP2 W=1.41 L=44 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 -890 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1240 -830 0 1 {name=l91 lab=s_p2}
C {lab_pin.sym} 1220 -860 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -720 0 0 {name=P2 L=4 W=160 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -750 0 1 {name=l93 lab=s_p2}
C {lab_pin.sym} 1220 -720 0 0 {name=l94 lab=g12}
C {lab_pin.sym} 1260 -690 0 1 {name=l95 lab=x2}
C {lab_pin.sym} 1260 -720 0 1 {name=l96 lab=VDD}
T {copy of P1, L 4 for output resistance} 1300 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -560 0 0 {name=PC2 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -590 0 1 {name=l97 lab=x2}
C {lab_pin.sym} 1220 -560 0 0 {name=l98 lab=ot}
C {lab_pin.sym} 1260 -530 0 1 {name=l99 lab=IMON}
C {lab_pin.sym} 1260 -560 0 1 {name=l100 lab=VDD}
T {cascode on the amplifier tail, holds the P2 drain near diff} 1300 -540 0 0 0.2 0.2 {}
T {Drain amplifier and bias} 2200 -1000 0 0 0.4 0.4 {}
L 4 2200 -970 3500 -970 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -760 0 0 {name=MO3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 -790 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 2220 -760 0 0 {name=l102 lab=od}
C {lab_pin.sym} 2260 -730 0 1 {name=l103 lab=od}
C {lab_pin.sym} 2260 -760 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 -760 0 0 {name=MO4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2660 -790 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2620 -760 0 0 {name=l106 lab=od}
C {lab_pin.sym} 2660 -730 0 1 {name=l107 lab=g12}
C {lab_pin.sym} 2660 -760 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 -600 0 0 {name=MO1 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 -630 0 1 {name=l109 lab=od}
C {lab_pin.sym} 2220 -600 0 0 {name=l110 lab=diff}
C {lab_pin.sym} 2260 -570 0 1 {name=l111 lab=ot}
C {lab_pin.sym} 2260 -600 0 1 {name=l112 lab=VSS}
T {holds diff at pb, so both copies and P3, P4 see one drain voltage} 2300 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 -600 0 0 {name=MO2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2660 -630 0 1 {name=l113 lab=g12}
C {lab_pin.sym} 2620 -600 0 0 {name=l114 lab=pb}
C {lab_pin.sym} 2660 -570 0 1 {name=l115 lab=ot}
C {lab_pin.sym} 2660 -600 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -440 0 0 {name=MOT L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 -470 0 1 {name=l117 lab=ot}
C {lab_pin.sym} 2420 -440 0 0 {name=l118 lab=IBN_IMON}
C {lab_pin.sym} 2460 -410 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2460 -440 0 1 {name=l120 lab=VSS}
T {tail 0.12 uA, slow enough for the Miller capacitor} 2500 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 -440 0 0 {name=MNB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2860 -470 0 1 {name=l121 lab=IBN_IMON}
C {lab_pin.sym} 2820 -440 0 0 {name=l122 lab=IBN_IMON}
C {lab_pin.sym} 2860 -410 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2860 -440 0 1 {name=l124 lab=VSS}
T {diode for 2 uA from the bias cell} 2900 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3040 -640 0 0 {name=CC model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 3040 -670 0 1 {name=l125 lab=g12}
C {lab_pin.sym} 3040 -610 0 1 {name=l126 lab=diff}
T {3 pF Miller, under 10% overshoot down to 0.1 uA of difference} 3080 -620 0 0 0.2 0.2 {}
