v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=CLK dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=RST_N dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=SQ_EN dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=DET_LO dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=DET_HI dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=LOS dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=SQ dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=SQ_B dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=TRACK dir=out}
B 5 77.5 17.5 82.5 22.5 {name=TRACK_B dir=out}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VDD dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=VSS dir=inout}
L 4 -80 -60 -60 -60 {}
T {CLK} -55 -66 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
T {RST_N} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {SQ_EN} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {DET_LO} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {DET_HI} -55 14 0 0 0.15 0.15 {}
L 4 80 -60 60 -60 {}
T {LOS} 55 -66 0 1 0.15 0.15 {}
L 4 80 -40 60 -40 {}
T {SQ} 55 -46 0 1 0.15 0.15 {}
L 4 80 -20 60 -20 {}
T {SQ_B} 55 -26 0 1 0.15 0.15 {}
L 4 80 0 60 0 {}
T {TRACK} 55 -6 0 1 0.15 0.15 {}
L 4 80 20 60 20 {}
T {TRACK_B} 55 14 0 1 0.15 0.15 {}
L 4 -20 -100 -20 -80 {}
T {VDD} -16 -78 0 0 0.15 0.15 {}
L 4 -20 100 -20 80 {}
T {VSS} -16 64 0 0 0.15 0.15 {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
T {@symname} -30 -120 0 0 0.2 0.2 {}
T {@name} -30 85 0 0 0.2 0.2 {}
T {logic_io} -25 -8 0 0 0.2 0.2 {}
