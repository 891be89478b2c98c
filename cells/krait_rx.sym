v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=IN dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=IBIAS dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=OUTP dir=out}
B 5 97.5 7.5 102.5 12.5 {name=OUTN dir=out}
B 5 -42.5 -52.5 -37.5 -47.5 {name=VDD dir=inout}
B 5 -42.5 47.5 -37.5 52.5 {name=VSS dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=TRACK_IN dir=in}
B 5 97.5 27.5 102.5 32.5 {name=IMON dir=out}
L 4 -100 -10 -80 -10 {}
T {IN} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
T {IBIAS} -75 4 0 0 0.15 0.15 {}
L 4 80 -10 100 -10 {}
T {OUTP} 75 -16 0 1 0.15 0.15 {}
L 4 80 10 100 10 {}
T {OUTN} 75 4 0 1 0.15 0.15 {}
L 4 -40 -50 -40 -30 {}
T {VDD} -37 -28 0 0 0.15 0.15 {}
L 4 -40 30 -40 50 {}
T {VSS} -37 12 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
T {TRACK_IN} -75 24 0 0 0.15 0.15 {}
L 4 80 30 100 30 {}
T {IMON} 75 24 0 1 0.15 0.15 {}
P 4 5 -80 -30 80 -30 80 30 -80 30 -80 -30 {}
T {@symname} -30 -8 0 0 0.25 0.25 {}
T {@name} -30 55 0 0 0.2 0.2 {}
