v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist los_ctrl"
template="name=xcore"
verilog_ignore=true
}
V {}
S {}
E {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=CLK dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RST_N dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=SQ_EN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=DET_LO dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=DET_HI dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=LOS dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=SQ dir=out}
B 5 77.5 17.5 82.5 22.5 {name=TRACK dir=out}
L 4 -80 -40 -60 -40 {}
T {CLK} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {RST_N} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {SQ_EN} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {DET_LO} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {DET_HI} -55 34 0 0 0.15 0.15 {}
L 4 80 -20 60 -20 {}
T {LOS} 55 -26 0 1 0.15 0.15 {}
L 4 80 0 60 0 {}
T {SQ} 55 -6 0 1 0.15 0.15 {}
L 4 80 20 60 20 {}
T {TRACK} 55 14 0 1 0.15 0.15 {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
T {los_ctrl} -25 -8 0 0 0.2 0.2 {}
T {@name} -30 65 0 0 0.2 0.2 {}
