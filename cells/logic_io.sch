v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* logic_io.sch      Bridges and buffers around the los_ctrl logic
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 40 0 0 {name=p2 lab=RST_N}
C {ipin.sym} -600 80 0 0 {name=p3 lab=SQ_EN}
C {ipin.sym} -600 120 0 0 {name=p4 lab=DET_LO}
C {ipin.sym} -600 160 0 0 {name=p5 lab=DET_HI}
C {opin.sym} -600 200 0 0 {name=p6 lab=LOS}
C {opin.sym} -600 240 0 0 {name=p7 lab=SQ}
C {opin.sym} -600 280 0 0 {name=p8 lab=SQ_B}
C {opin.sym} -600 320 0 0 {name=p9 lab=TRACK}
C {opin.sym} -600 360 0 0 {name=p10 lab=TRACK_B}
C {iopin.sym} -600 400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -600 440 0 0 {name=p12 lab=VSS}
T {Input buffers} -420 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -260 0 0 {name=Mclk1p L=0.15 W=2 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -420 -260 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -380 -290 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -380 -260 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -380 -230 0 1 {name=l4 lab=clk_b}
C {sky130_fd_pr/nfet_01v8.sym} -400 -140 0 0 {name=Mclk1n L=0.15 W=1 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -420 -140 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} -380 -170 0 1 {name=l6 lab=clk_b}
C {lab_pin.sym} -380 -140 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -380 -110 0 1 {name=l8 lab=VSS}
T {Small, the pins see a few fF} -360 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 -260 0 0 {name=Mclk2p L=0.15 W=2 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -270 -260 0 0 {name=l9 lab=clk_b}
C {lab_pin.sym} -230 -290 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -230 -260 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -230 -230 0 1 {name=l12 lab=clk_buf}
C {sky130_fd_pr/nfet_01v8.sym} -250 -140 0 0 {name=Mclk2n L=0.15 W=1 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -270 -140 0 0 {name=l13 lab=clk_b}
C {lab_pin.sym} -230 -170 0 1 {name=l14 lab=clk_buf}
C {lab_pin.sym} -230 -140 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -230 -110 0 1 {name=l16 lab=VSS}
C {adc_bridge.sym} -100 -200 0 0 {name=Aclk adc_bridge_model=logic_in}
C {lab_pin.sym} -130 -200 0 0 {name=l17 lab=clk_buf}
C {lab_pin.sym} -70 -200 0 1 {name=l18 lab=clk_d}
C {sky130_fd_pr/pfet_01v8.sym} 100 -260 0 0 {name=Mrst_n1p L=0.15 W=2 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 80 -260 0 0 {name=l19 lab=RST_N}
C {lab_pin.sym} 120 -290 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 120 -260 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 120 -230 0 1 {name=l22 lab=rst_n_b}
C {sky130_fd_pr/nfet_01v8.sym} 100 -140 0 0 {name=Mrst_n1n L=0.15 W=1 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 80 -140 0 0 {name=l23 lab=RST_N}
C {lab_pin.sym} 120 -170 0 1 {name=l24 lab=rst_n_b}
C {lab_pin.sym} 120 -140 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 120 -110 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 -260 0 0 {name=Mrst_n2p L=0.15 W=2 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 230 -260 0 0 {name=l27 lab=rst_n_b}
C {lab_pin.sym} 270 -290 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 270 -260 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 270 -230 0 1 {name=l30 lab=rst_n_buf}
C {sky130_fd_pr/nfet_01v8.sym} 250 -140 0 0 {name=Mrst_n2n L=0.15 W=1 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 230 -140 0 0 {name=l31 lab=rst_n_b}
C {lab_pin.sym} 270 -170 0 1 {name=l32 lab=rst_n_buf}
C {lab_pin.sym} 270 -140 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 270 -110 0 1 {name=l34 lab=VSS}
C {adc_bridge.sym} 400 -200 0 0 {name=Arst_n adc_bridge_model=logic_in}
C {lab_pin.sym} 370 -200 0 0 {name=l35 lab=rst_n_buf}
C {lab_pin.sym} 430 -200 0 1 {name=l36 lab=rst_n_d}
C {sky130_fd_pr/pfet_01v8.sym} 600 -260 0 0 {name=Msq_en1p L=0.15 W=2 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 580 -260 0 0 {name=l37 lab=SQ_EN}
C {lab_pin.sym} 620 -290 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 620 -260 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 620 -230 0 1 {name=l40 lab=sq_en_b}
C {sky130_fd_pr/nfet_01v8.sym} 600 -140 0 0 {name=Msq_en1n L=0.15 W=1 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 580 -140 0 0 {name=l41 lab=SQ_EN}
C {lab_pin.sym} 620 -170 0 1 {name=l42 lab=sq_en_b}
C {lab_pin.sym} 620 -140 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 620 -110 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 -260 0 0 {name=Msq_en2p L=0.15 W=2 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 730 -260 0 0 {name=l45 lab=sq_en_b}
C {lab_pin.sym} 770 -290 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 770 -260 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 770 -230 0 1 {name=l48 lab=sq_en_buf}
C {sky130_fd_pr/nfet_01v8.sym} 750 -140 0 0 {name=Msq_en2n L=0.15 W=1 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 730 -140 0 0 {name=l49 lab=sq_en_b}
C {lab_pin.sym} 770 -170 0 1 {name=l50 lab=sq_en_buf}
C {lab_pin.sym} 770 -140 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 770 -110 0 1 {name=l52 lab=VSS}
C {adc_bridge.sym} 900 -200 0 0 {name=Asq_en adc_bridge_model=logic_in}
C {lab_pin.sym} 870 -200 0 0 {name=l53 lab=sq_en_buf}
C {lab_pin.sym} 930 -200 0 1 {name=l54 lab=sq_en_d}
T {Detector outputs are CMOS already} 1120 -300 0 0 0.2 0.2 {}
C {adc_bridge.sym} 1200 -240 0 0 {name=Adet_lo adc_bridge_model=logic_in}
C {lab_pin.sym} 1170 -240 0 0 {name=l55 lab=DET_LO}
C {lab_pin.sym} 1230 -240 0 1 {name=l56 lab=det_lo_d}
C {adc_bridge.sym} 1200 -160 0 0 {name=Adet_hi adc_bridge_model=logic_in}
C {lab_pin.sym} 1170 -160 0 0 {name=l57 lab=DET_HI}
C {lab_pin.sym} 1230 -160 0 1 {name=l58 lab=det_hi_d}
T {Logic} -420 140 0 0 0.4 0.4 {}
C {los_ctrl.sym} 0 300 0 0 {name=xcore}
C {lab_pin.sym} -80 260 0 0 {name=l301 lab=clk_d}
C {lab_pin.sym} -80 280 0 0 {name=l302 lab=rst_n_d}
C {lab_pin.sym} -80 300 0 0 {name=l303 lab=sq_en_d}
C {lab_pin.sym} -80 320 0 0 {name=l304 lab=det_lo_d}
C {lab_pin.sym} -80 340 0 0 {name=l305 lab=det_hi_d}
C {lab_pin.sym} 80 280 0 1 {name=l306 lab=los_d}
C {lab_pin.sym} 80 300 0 1 {name=l307 lab=sq_d}
C {lab_pin.sym} 80 320 0 1 {name=l308 lab=track_d}
T {The bench includes the view of los_ctrl, Icarus by d_cosim or the reset levels} 100 360 0 0 0.2 0.2 {}
T {Output buffers} -420 560 0 0 0.4 0.4 {}
C {dac_bridge.sym} -300 760 0 0 {name=Alos dac_bridge_model=logic_out}
C {lab_pin.sym} -330 760 0 0 {name=l67 lab=los_d}
C {lab_pin.sym} -270 760 0 1 {name=l68 lab=los_a}
C {sky130_fd_pr/pfet_01v8.sym} -150 700 0 0 {name=Mlos1p L=0.15 W=2 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -170 700 0 0 {name=l69 lab=los_a}
C {lab_pin.sym} -130 670 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} -130 700 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} -130 730 0 1 {name=l72 lab=los_b}
C {sky130_fd_pr/nfet_01v8.sym} -150 820 0 0 {name=Mlos1n L=0.15 W=1 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -170 820 0 0 {name=l73 lab=los_a}
C {lab_pin.sym} -130 790 0 1 {name=l74 lab=los_b}
C {lab_pin.sym} -130 820 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} -130 850 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=Mlos2p L=0.15 W=8 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l77 lab=los_b}
C {lab_pin.sym} 20 670 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 20 700 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 20 730 0 1 {name=l80 lab=LOS}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=Mlos2n L=0.15 W=4 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -20 820 0 0 {name=l81 lab=los_b}
C {lab_pin.sym} 20 790 0 1 {name=l82 lab=LOS}
C {lab_pin.sym} 20 820 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 850 0 1 {name=l84 lab=VSS}
T {Drives the LOS pin} 40 860 0 0 0.2 0.2 {}
C {dac_bridge.sym} 300 760 0 0 {name=Asq dac_bridge_model=logic_out}
C {lab_pin.sym} 270 760 0 0 {name=l85 lab=sq_d}
C {lab_pin.sym} 330 760 0 1 {name=l86 lab=sq_a}
C {sky130_fd_pr/pfet_01v8.sym} 450 700 0 0 {name=Msq1p L=0.15 W=2 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 430 700 0 0 {name=l87 lab=sq_a}
C {lab_pin.sym} 470 670 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 470 700 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 470 730 0 1 {name=l90 lab=SQ_B}
C {sky130_fd_pr/nfet_01v8.sym} 450 820 0 0 {name=Msq1n L=0.15 W=1 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 430 820 0 0 {name=l91 lab=sq_a}
C {lab_pin.sym} 470 790 0 1 {name=l92 lab=SQ_B}
C {lab_pin.sym} 470 820 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 470 850 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=Msq2p L=0.15 W=4 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 580 700 0 0 {name=l95 lab=SQ_B}
C {lab_pin.sym} 620 670 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 620 700 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 620 730 0 1 {name=l98 lab=SQ}
C {sky130_fd_pr/nfet_01v8.sym} 600 820 0 0 {name=Msq2n L=0.15 W=2 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 580 820 0 0 {name=l99 lab=SQ_B}
C {lab_pin.sym} 620 790 0 1 {name=l100 lab=SQ}
C {lab_pin.sym} 620 820 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 620 850 0 1 {name=l102 lab=VSS}
T {Drives the driver's steering gate} 640 860 0 0 0.2 0.2 {}
C {dac_bridge.sym} 900 760 0 0 {name=Atrack dac_bridge_model=track_out}
C {lab_pin.sym} 870 760 0 0 {name=l103 lab=track_d}
C {lab_pin.sym} 930 760 0 1 {name=l104 lab=track_a}
T {track_out holds track_a high in AC and operating-point benches} 860 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 700 0 0 {name=Mtrack1p L=0.15 W=4 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1030 700 0 0 {name=l105 lab=track_a}
C {lab_pin.sym} 1070 670 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 1070 700 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1070 730 0 1 {name=l108 lab=TRACK_B}
C {sky130_fd_pr/nfet_01v8.sym} 1050 820 0 0 {name=Mtrack1n L=0.15 W=2 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1030 820 0 0 {name=l109 lab=track_a}
C {lab_pin.sym} 1070 790 0 1 {name=l110 lab=TRACK_B}
C {lab_pin.sym} 1070 820 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1070 850 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=Mtrack2p L=0.15 W=4 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1180 700 0 0 {name=l113 lab=TRACK_B}
C {lab_pin.sym} 1220 670 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1220 700 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1220 730 0 1 {name=l116 lab=TRACK}
C {sky130_fd_pr/nfet_01v8.sym} 1200 820 0 0 {name=Mtrack2n L=0.15 W=2 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1180 820 0 0 {name=l117 lab=TRACK_B}
C {lab_pin.sym} 1220 790 0 1 {name=l118 lab=TRACK}
C {lab_pin.sym} 1220 820 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1220 850 0 1 {name=l120 lab=VSS}
T {Drives both loops' switches} 1240 860 0 0 0.2 0.2 {}
