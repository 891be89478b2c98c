v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=LOS_LEVEL1 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=LOS_LEVEL0 dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=DET_LO dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=DET_HI dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=IBN_SIGDET dir=in}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VSS dir=inout}
L 4 -80 -40 -60 -40 {}
T {INP} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {INN} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {LOS_LEVEL1} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {LOS_LEVEL0} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {IBN_SIGDET} -55 34 0 0 0.15 0.15 {}
L 4 80 -40 60 -40 {}
T {DET_LO} 55 -46 0 1 0.15 0.15 {}
L 4 80 -20 60 -20 {}
T {DET_HI} 55 -26 0 1 0.15 0.15 {}
L 4 -20 -80 -20 -60 {}
T {VDD} -16 -58 0 0 0.15 0.15 {}
L 4 -20 80 -20 60 {}
T {VSS} -16 44 0 0 0.15 0.15 {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
T {@symname} -30 -100 0 0 0.2 0.2 {}
T {@name} -30 85 0 0 0.2 0.2 {}
T {sigdet} -25 -8 0 0 0.2 0.2 {}
