v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=IN dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=IBIAS dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=OUTP dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=OUTN dir=out}
B 5 -42.5 -112.5 -37.5 -107.5 {name=VDD dir=inout}
B 5 -42.5 107.5 -37.5 112.5 {name=VSS dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=CLK dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=RST_N dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=SQ_EN dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=LOS_LEVEL1 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=LOS_LEVEL0 dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=LOS dir=out}
B 5 97.5 7.5 102.5 12.5 {name=IMON dir=out}
L 4 -100 -70 -80 -70 {}
T {IN} -75 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
T {IBIAS} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
T {CLK} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
T {RST_N} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
T {SQ_EN} -75 24 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
T {LOS_LEVEL1} -75 44 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
T {LOS_LEVEL0} -75 64 0 0 0.15 0.15 {}
L 4 80 -70 100 -70 {}
T {OUTP} 75 -76 0 1 0.15 0.15 {}
L 4 80 -50 100 -50 {}
T {OUTN} 75 -56 0 1 0.15 0.15 {}
L 4 80 -10 100 -10 {}
T {LOS} 75 -16 0 1 0.15 0.15 {}
L 4 80 10 100 10 {}
T {IMON} 75 4 0 1 0.15 0.15 {}
L 4 -40 -110 -40 -90 {}
T {VDD} -37 -88 0 0 0.15 0.15 {}
L 4 -40 90 -40 110 {}
T {VSS} -37 72 0 0 0.15 0.15 {}
P 4 5 -80 -90 80 -90 80 90 -80 90 -80 -90 {}
T {@symname} -30 -28 0 0 0.25 0.25 {}
T {@name} -30 115 0 0 0.2 0.2 {}
