v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* bias.sch   Mirrors from IBIAS to every block
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Reference} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN0 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VSS}
T {IBIAS 100 uA, L=2 for mirror accuracy} 140 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MN1 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=pref}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {100 uA into the PMOS reference} 540 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP0 L=1 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 920 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=pref}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=pref}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=VDD}
T {PMOS reference, gate follows VDD} 940 5 0 0 0.2 0.2 {}
T {Outputs} 0 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP1 L=1 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=pref}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=ibn_tia_sink}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=VDD}
T {100 uA to tia INB sink replica} 40 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=MN2 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 440 270 0 1 {name=l17 lab=ibp_tia}
C {lab_pin.sym} 400 300 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 440 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 440 300 0 1 {name=l20 lab=VSS}
T {100 uA to tia bleeds and cascode} 460 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=MP2 L=1 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 860 270 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 820 300 0 0 {name=l22 lab=pref}
C {lab_pin.sym} 860 330 0 1 {name=l23 lab=ibn_dcc}
C {lab_pin.sym} 860 300 0 1 {name=l24 lab=VDD}
T {25 uA to dcc transconductor} 880 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 300 0 0 {name=MN3 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1280 270 0 1 {name=l25 lab=ibp_dcc}
C {lab_pin.sym} 1240 300 0 0 {name=l26 lab=IBIAS}
C {lab_pin.sym} 1280 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1280 300 0 1 {name=l28 lab=VSS}
T {25 uA to dcc clamp replica} 1300 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=MP3 L=1 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 20 510 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 540 0 0 {name=l30 lab=pref}
C {lab_pin.sym} 20 570 0 1 {name=l31 lab=ibn_la1}
C {lab_pin.sym} 20 540 0 1 {name=l32 lab=VDD}
T {100 uA to la1 tail} 40 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 540 0 0 {name=MN4 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 440 510 0 1 {name=l33 lab=ibp_la1}
C {lab_pin.sym} 400 540 0 0 {name=l34 lab=IBIAS}
C {lab_pin.sym} 440 570 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 440 540 0 1 {name=l36 lab=VSS}
T {100 uA to la1 bleeds} 460 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 540 0 0 {name=MP4 L=1 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 860 510 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 820 540 0 0 {name=l38 lab=pref}
C {lab_pin.sym} 860 570 0 1 {name=l39 lab=ibn_la2}
C {lab_pin.sym} 860 540 0 1 {name=l40 lab=VDD}
T {100 uA to la2 tail} 880 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 540 0 0 {name=MN5 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1280 510 0 1 {name=l41 lab=ibp_la2}
C {lab_pin.sym} 1240 540 0 0 {name=l42 lab=IBIAS}
C {lab_pin.sym} 1280 570 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1280 540 0 1 {name=l44 lab=VSS}
T {100 uA to la2 bleeds} 1300 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MP5 L=1 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 20 750 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -20 780 0 0 {name=l46 lab=pref}
C {lab_pin.sym} 20 810 0 1 {name=l47 lab=ibn_la3}
C {lab_pin.sym} 20 780 0 1 {name=l48 lab=VDD}
T {100 uA to la3 tail} 40 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 780 0 0 {name=MN6 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 440 750 0 1 {name=l49 lab=ibp_la3}
C {lab_pin.sym} 400 780 0 0 {name=l50 lab=IBIAS}
C {lab_pin.sym} 440 810 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 440 780 0 1 {name=l52 lab=VSS}
T {100 uA to la3 bleeds} 460 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 780 0 0 {name=MP6 L=1 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 860 750 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 820 780 0 0 {name=l54 lab=pref}
C {lab_pin.sym} 860 810 0 1 {name=l55 lab=ibn_osc}
C {lab_pin.sym} 860 780 0 1 {name=l56 lab=VDD}
T {100 uA to osc transconductor} 880 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 780 0 0 {name=MP7 L=1 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 1280 750 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1240 780 0 0 {name=l58 lab=pref}
C {lab_pin.sym} 1280 810 0 1 {name=l59 lab=ibn_drv}
C {lab_pin.sym} 1280 780 0 1 {name=l60 lab=VDD}
T {100 uA to drv tail} 1300 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1020 0 0 {name=MP8 L=1 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 20 990 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} -20 1020 0 0 {name=l77 lab=pref}
C {lab_pin.sym} 20 1050 0 1 {name=l78 lab=ibn_la4}
C {lab_pin.sym} 20 1020 0 1 {name=l79 lab=VDD}
T {100 uA to la4 tail} 40 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1020 0 0 {name=MN7 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 440 990 0 1 {name=l80 lab=ibp_la4}
C {lab_pin.sym} 400 1020 0 0 {name=l81 lab=IBIAS}
C {lab_pin.sym} 440 1050 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 440 1020 0 1 {name=l83 lab=VSS}
T {100 uA to la4 bleeds} 460 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1020 0 0 {name=MP9 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 860 990 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 820 1020 0 0 {name=l122 lab=pref}
C {lab_pin.sym} 860 1050 0 1 {name=l123 lab=ibn_imon}
C {lab_pin.sym} 860 1020 0 1 {name=l124 lab=VDD}
T {2 uA to the imon amplifier} 880 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1020 0 0 {name=MP10 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 1280 990 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1240 1020 0 0 {name=l126 lab=pref}
C {lab_pin.sym} 1280 1050 0 1 {name=l127 lab=ibn_sigdet}
C {lab_pin.sym} 1280 1020 0 1 {name=l128 lab=VDD}
T {20 uA to the signal detector} 1300 1025 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p61 lab=IBIAS}
C {iopin.sym} -400 40 0 0 {name=p62 lab=ibn_tia_sink}
C {iopin.sym} -400 80 0 0 {name=p63 lab=ibp_tia}
C {iopin.sym} -400 120 0 0 {name=p64 lab=ibn_dcc}
C {iopin.sym} -400 160 0 0 {name=p65 lab=ibp_dcc}
C {iopin.sym} -400 200 0 0 {name=p66 lab=ibn_la1}
C {iopin.sym} -400 240 0 0 {name=p67 lab=ibp_la1}
C {iopin.sym} -400 280 0 0 {name=p68 lab=ibn_la2}
C {iopin.sym} -400 320 0 0 {name=p69 lab=ibp_la2}
C {iopin.sym} -400 360 0 0 {name=p70 lab=ibn_la3}
C {iopin.sym} -400 400 0 0 {name=p71 lab=ibp_la3}
C {iopin.sym} -400 440 0 0 {name=p84 lab=ibn_la4}
C {iopin.sym} -400 480 0 0 {name=p85 lab=ibp_la4}
C {iopin.sym} -400 520 0 0 {name=p72 lab=ibn_osc}
C {iopin.sym} -400 560 0 0 {name=p73 lab=ibn_drv}
C {iopin.sym} -400 680 0 0 {name=p76 lab=ibn_imon}
C {iopin.sym} -400 720 0 0 {name=p77 lab=ibn_sigdet}
C {iopin.sym} -400 600 0 0 {name=p74 lab=VDD}
C {iopin.sym} -400 640 0 0 {name=p75 lab=VSS}
