v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* krait_rx.sch   Receiver top: TIA, loops, limiters and driver
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {tia.sym} 0 0 0 0 {name=xtia}
C {lab_pin.sym} -100.0 -40.0 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 100.0 -20.0 0 1 {name=l2 lab=tia_p}
C {lab_pin.sym} 100.0 20.0 0 1 {name=l3 lab=tia_n}
C {lab_pin.sym} -100.0 0.0 0 0 {name=l4 lab=sink_g}
C {lab_pin.sym} -100.0 40.0 0 0 {name=l5 lab=ibn_tia_sink}
C {lab_pin.sym} -40.0 80.0 0 0 {name=l6 lab=ibp_tia}
C {lab_pin.sym} 0.0 -80.0 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 0.0 80.0 0 0 {name=l8 lab=VSS}
C {dcc.sym} 0 400 0 0 {name=xdcc}
C {lab_pin.sym} -100.0 380.0 0 0 {name=l9 lab=tia_p}
C {lab_pin.sym} -100.0 420.0 0 0 {name=l10 lab=tia_n}
C {lab_pin.sym} 100.0 400.0 0 1 {name=l11 lab=sink_g}
C {lab_pin.sym} -40.0 480.0 0 0 {name=l12 lab=ibp_dcc}
C {lab_pin.sym} 40.0 480.0 0 1 {name=l13 lab=ibn_dcc}
C {lab_pin.sym} 0.0 320.0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 0.0 480.0 0 0 {name=l15 lab=VSS}
C {la_stage.sym} 400 0 0 0 {name=xla1}
C {lab_pin.sym} 320.0 -40.0 0 0 {name=l16 lab=tia_p}
C {lab_pin.sym} 320.0 -20.0 0 0 {name=l17 lab=tia_n}
C {lab_pin.sym} 480.0 -40.0 0 1 {name=l18 lab=la1_p}
C {lab_pin.sym} 480.0 -20.0 0 1 {name=l19 lab=la1_n}
C {lab_pin.sym} 320.0 0.0 0 0 {name=l20 lab=ibn_la1}
C {lab_pin.sym} 320.0 20.0 0 0 {name=l21 lab=ibp_la1}
C {lab_pin.sym} 380.0 -80.0 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 380.0 80.0 0 0 {name=l23 lab=VSS}
C {la_stage.sym} 800 0 0 0 {name=xla2}
C {lab_pin.sym} 720.0 -40.0 0 0 {name=l24 lab=la1_p}
C {lab_pin.sym} 720.0 -20.0 0 0 {name=l25 lab=la1_n}
C {lab_pin.sym} 880.0 -40.0 0 1 {name=l26 lab=la2_p}
C {lab_pin.sym} 880.0 -20.0 0 1 {name=l27 lab=la2_n}
C {lab_pin.sym} 720.0 0.0 0 0 {name=l28 lab=ibn_la2}
C {lab_pin.sym} 720.0 20.0 0 0 {name=l29 lab=ibp_la2}
C {lab_pin.sym} 780.0 -80.0 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 780.0 80.0 0 0 {name=l31 lab=VSS}
C {la_stage.sym} 1200 0 0 0 {name=xla3}
C {lab_pin.sym} 1120.0 -40.0 0 0 {name=l32 lab=la2_p}
C {lab_pin.sym} 1120.0 -20.0 0 0 {name=l33 lab=la2_n}
C {lab_pin.sym} 1280.0 -40.0 0 1 {name=l34 lab=la3_p}
C {lab_pin.sym} 1280.0 -20.0 0 1 {name=l35 lab=la3_n}
C {lab_pin.sym} 1120.0 0.0 0 0 {name=l36 lab=ibn_la3}
C {lab_pin.sym} 1120.0 20.0 0 0 {name=l37 lab=ibp_la3}
C {lab_pin.sym} 1180.0 -80.0 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1180.0 80.0 0 0 {name=l39 lab=VSS}
C {osc.sym} 800 400 0 0 {name=xosc}
C {lab_pin.sym} 720.0 360.0 0 0 {name=l40 lab=la4_p}
C {lab_pin.sym} 720.0 380.0 0 0 {name=l41 lab=la4_n}
C {lab_pin.sym} 880.0 360.0 0 1 {name=l42 lab=la1_p}
C {lab_pin.sym} 880.0 380.0 0 1 {name=l43 lab=la1_n}
C {lab_pin.sym} 720.0 400.0 0 0 {name=l44 lab=ibn_osc}
C {lab_pin.sym} 780.0 320.0 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 780.0 480.0 0 0 {name=l46 lab=VSS}
C {la_stage.sym} 1600 0 0 0 {name=xla4}
C {lab_pin.sym} 1520.0 -40.0 0 0 {name=l97 lab=la3_p}
C {lab_pin.sym} 1520.0 -20.0 0 0 {name=l98 lab=la3_n}
C {lab_pin.sym} 1680.0 -40.0 0 1 {name=l99 lab=la4_p}
C {lab_pin.sym} 1680.0 -20.0 0 1 {name=l100 lab=la4_n}
C {lab_pin.sym} 1520.0 0.0 0 0 {name=l101 lab=ibn_la4}
C {lab_pin.sym} 1520.0 20.0 0 0 {name=l102 lab=ibp_la4}
C {lab_pin.sym} 1580.0 -80.0 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1580.0 80.0 0 0 {name=l104 lab=VSS}
C {drv.sym} 2000 0 0 0 {name=xdrv}
C {lab_pin.sym} 1920.0 -40.0 0 0 {name=l47 lab=la4_p}
C {lab_pin.sym} 1920.0 -20.0 0 0 {name=l48 lab=la4_n}
C {lab_pin.sym} 2080.0 -40.0 0 1 {name=l49 lab=OUTP}
C {lab_pin.sym} 2080.0 -20.0 0 1 {name=l50 lab=OUTN}
C {lab_pin.sym} 1920.0 0.0 0 0 {name=l51 lab=ibn_drv}
C {lab_pin.sym} 1920.0 20.0 0 0 {name=l111 lab=sq}
C {lab_pin.sym} 1980.0 -80.0 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 1980.0 80.0 0 0 {name=l53 lab=VSS}
C {bias.sym} 400 800 0 0 {name=xbias}
C {lab_pin.sym} 300.0 690.0 0 0 {name=l54 lab=IBIAS}
C {lab_pin.sym} 500.0 690.0 0 1 {name=l55 lab=ibn_tia_sink}
C {lab_pin.sym} 500.0 710.0 0 1 {name=l56 lab=ibp_tia}
C {lab_pin.sym} 500.0 730.0 0 1 {name=l57 lab=ibn_dcc}
C {lab_pin.sym} 500.0 750.0 0 1 {name=l58 lab=ibp_dcc}
C {lab_pin.sym} 500.0 770.0 0 1 {name=l59 lab=ibn_la1}
C {lab_pin.sym} 500.0 790.0 0 1 {name=l60 lab=ibp_la1}
C {lab_pin.sym} 500.0 810.0 0 1 {name=l61 lab=ibn_la2}
C {lab_pin.sym} 500.0 830.0 0 1 {name=l62 lab=ibp_la2}
C {lab_pin.sym} 500.0 850.0 0 1 {name=l63 lab=ibn_la3}
C {lab_pin.sym} 500.0 870.0 0 1 {name=l64 lab=ibp_la3}
C {lab_pin.sym} 500.0 890.0 0 1 {name=l105 lab=ibn_la4}
C {lab_pin.sym} 500.0 910.0 0 1 {name=l106 lab=ibp_la4}
C {lab_pin.sym} 500.0 930.0 0 1 {name=l65 lab=ibn_osc}
C {lab_pin.sym} 500.0 950.0 0 1 {name=l66 lab=ibn_drv}
C {lab_pin.sym} 360.0 650.0 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 360.0 1030.0 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 500.0 970.0 0 1 {name=l230 lab=ibn_imon}
C {lab_pin.sym} 500.0 990.0 0 1 {name=l240 lab=ibn_sigdet}
C {devices/capa.sym} 2000 400 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} 2000 370 0 1 {name=l69 lab=tia_p}
C {lab_pin.sym} 2000 430 0 1 {name=l70 lab=VSS}
T {route from the drawn TIA's edge to la1} 2030 405 0 0 0.2 0.2 {}
C {devices/capa.sym} 2120 400 0 0 {name=Cw2 m=1 value=10f}
C {lab_pin.sym} 2120 370 0 1 {name=l71 lab=tia_n}
C {lab_pin.sym} 2120 430 0 1 {name=l72 lab=VSS}
T {route from the drawn TIA's edge to la1} 2150 405 0 0 0.2 0.2 {}
C {devices/capa.sym} 2240 400 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 2240 370 0 1 {name=l73 lab=sink_g}
C {lab_pin.sym} 2240 430 0 1 {name=l74 lab=VSS}
T {wire estimate} 2270 405 0 0 0.2 0.2 {}
C {devices/capa.sym} 2360 400 0 0 {name=Cw4 m=1 value=10f}
C {lab_pin.sym} 2360 370 0 1 {name=l75 lab=la1_p}
C {lab_pin.sym} 2360 430 0 1 {name=l76 lab=VSS}
T {wire estimate} 2390 405 0 0 0.2 0.2 {}
C {devices/capa.sym} 2480 400 0 0 {name=Cw5 m=1 value=10f}
C {lab_pin.sym} 2480 370 0 1 {name=l77 lab=la1_n}
C {lab_pin.sym} 2480 430 0 1 {name=l78 lab=VSS}
T {wire estimate} 2510 405 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 400 0 0 {name=Cw6 m=1 value=10f}
C {lab_pin.sym} 2600 370 0 1 {name=l79 lab=la2_p}
C {lab_pin.sym} 2600 430 0 1 {name=l80 lab=VSS}
T {wire estimate} 2630 405 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 560 0 0 {name=Cw7 m=1 value=10f}
C {lab_pin.sym} 2000 530 0 1 {name=l81 lab=la2_n}
C {lab_pin.sym} 2000 590 0 1 {name=l82 lab=VSS}
T {wire estimate} 2030 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 2120 560 0 0 {name=Cw8 m=1 value=10f}
C {lab_pin.sym} 2120 530 0 1 {name=l83 lab=la3_p}
C {lab_pin.sym} 2120 590 0 1 {name=l84 lab=VSS}
T {wire estimate} 2150 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 2240 560 0 0 {name=Cw9 m=1 value=10f}
C {lab_pin.sym} 2240 530 0 1 {name=l85 lab=la3_n}
C {lab_pin.sym} 2240 590 0 1 {name=l86 lab=VSS}
T {wire estimate} 2270 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 2360 560 0 0 {name=Cw10 m=1 value=30f}
C {lab_pin.sym} 2360 530 0 1 {name=l87 lab=OUTP}
C {lab_pin.sym} 2360 590 0 1 {name=l88 lab=VSS}
T {wire estimate, route to the output pads} 2390 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 2480 560 0 0 {name=Cw11 m=1 value=30f}
C {lab_pin.sym} 2480 530 0 1 {name=l89 lab=OUTN}
C {lab_pin.sym} 2480 590 0 1 {name=l90 lab=VSS}
T {wire estimate, route to the output pads} 2510 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 560 0 0 {name=Cw12 m=1 value=20f}
C {lab_pin.sym} 2600 530 0 1 {name=l107 lab=la4_p}
C {lab_pin.sym} 2600 590 0 1 {name=l108 lab=VSS}
T {wire estimate, longer route to the driver pair} 2630 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 2720 560 0 0 {name=Cw13 m=1 value=20f}
C {lab_pin.sym} 2720 530 0 1 {name=l109 lab=la4_n}
C {lab_pin.sym} 2720 590 0 1 {name=l110 lab=VSS}
T {wire estimate, longer route to the driver pair} 2750 565 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 360 0 1 {name=l201 lab=track}
C {lab_pin.sym} 100 440 0 1 {name=l202 lab=track_b}
C {lab_pin.sym} 720 420 0 0 {name=l203 lab=track}
C {lab_pin.sym} 720 440 0 0 {name=l204 lab=track_b}
C {imon.sym} 0 800 0 0 {name=ximon}
C {lab_pin.sym} -100 780 0 0 {name=l231 lab=sink_g}
C {lab_pin.sym} -100 820 0 0 {name=l232 lab=ibn_tia_sink}
C {lab_pin.sym} 0 880 0 0 {name=l233 lab=ibn_imon}
C {lab_pin.sym} 100 800 0 1 {name=l234 lab=IMON}
C {lab_pin.sym} -40 720 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} -40 880 0 0 {name=l236 lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p91 lab=IN}
C {ipin.sym} -400 40 0 0 {name=p92 lab=IBIAS}
C {opin.sym} -400 80 0 0 {name=p93 lab=OUTP}
C {opin.sym} -400 120 0 0 {name=p94 lab=OUTN}
C {iopin.sym} -400 160 0 0 {name=p95 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p96 lab=VSS}
C {logic_io.sym} 1200 800 0 0 {name=xlogic}
C {lab_pin.sym} 1120 740 0 0 {name=l112 lab=CLK}
C {lab_pin.sym} 1120 760 0 0 {name=l113 lab=RST_N}
C {lab_pin.sym} 1120 780 0 0 {name=l114 lab=SQ_EN}
C {lab_pin.sym} 1120 800 0 0 {name=l115 lab=det_lo}
C {lab_pin.sym} 1120 820 0 0 {name=l116 lab=det_hi}
C {lab_pin.sym} 1280 740 0 1 {name=l117 lab=LOS}
C {lab_pin.sym} 1280 760 0 1 {name=l118 lab=sq}
C {lab_pin.sym} 1280 780 0 1 {name=l119 lab=sq_b}
C {lab_pin.sym} 1280 800 0 1 {name=l120 lab=track}
C {lab_pin.sym} 1280 820 0 1 {name=l121 lab=track_b}
C {lab_pin.sym} 1180 700 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l123 lab=VSS}
C {ipin.sym} -400 240 0 0 {name=p97 lab=CLK}
C {ipin.sym} -400 280 0 0 {name=p98 lab=RST_N}
C {ipin.sym} -400 320 0 0 {name=p99 lab=SQ_EN}
C {ipin.sym} -400 360 0 0 {name=p100 lab=LOS_LEVEL1}
C {ipin.sym} -400 400 0 0 {name=p101 lab=LOS_LEVEL0}
C {opin.sym} -400 440 0 0 {name=p102 lab=LOS}
C {opin.sym} -400 480 0 0 {name=p103 lab=IMON}
C {sigdet.sym} 2000 800 0 0 {name=xsigdet}
C {lab_pin.sym} 1920 760 0 0 {name=l241 lab=la2_p}
C {lab_pin.sym} 1920 780 0 0 {name=l242 lab=la2_n}
C {lab_pin.sym} 1920 800 0 0 {name=l243 lab=LOS_LEVEL1}
C {lab_pin.sym} 1920 820 0 0 {name=l244 lab=LOS_LEVEL0}
C {lab_pin.sym} 1920 840 0 0 {name=l245 lab=ibn_sigdet}
C {lab_pin.sym} 2080 760 0 1 {name=l246 lab=det_lo}
C {lab_pin.sym} 2080 780 0 1 {name=l247 lab=det_hi}
C {lab_pin.sym} 1980 720 0 0 {name=l248 lab=VDD}
C {lab_pin.sym} 1980 880 0 0 {name=l249 lab=VSS}
C {devices/capa.sym} 2840 560 0 0 {name=Cw14 m=1 value=5f}
C {lab_pin.sym} 2840 530 0 1 {name=l250 lab=la2_p}
C {lab_pin.sym} 2840 590 0 1 {name=l251 lab=VSS}
T {route from la2 to the signal detector} 2870 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 2960 560 0 0 {name=Cw15 m=1 value=5f}
C {lab_pin.sym} 2960 530 0 1 {name=l252 lab=la2_n}
C {lab_pin.sym} 2960 590 0 1 {name=l253 lab=VSS}
T {route from la2 to the signal detector} 2990 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 2840 720 0 0 {name=Cw16 m=1 value=10f}
C {lab_pin.sym} 2840 690 0 1 {name=l254 lab=sink_g}
C {lab_pin.sym} 2840 750 0 1 {name=l255 lab=VSS}
T {route from the sink gate to the monitor's copies} 2870 725 0 0 0.2 0.2 {}
