v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* dcc.sym   Dark-current loop for the IN sink
* ---------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=SINK_G dir=out}
B 5 -42.5 77.5 -37.5 82.5 {name=IBP_DCC dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=IBN_DCC dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=TRACK dir=in}
B 5 97.5 37.5 102.5 42.5 {name=TRACK_B dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -40 60 -40 80 {}
L 4 40 60 40 80 {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
T {INP} -75 -27 0 0 0.15 0.15 {}
T {INN} -75 13 0 0 0.15 0.15 {}
T {SINK_G} 75 -7 0 1 0.15 0.15 {}
T {TRACK} 75 -47 0 1 0.15 0.15 {}
T {TRACK_B} 75 33 0 1 0.15 0.15 {}
T {IBP_DCC} -35 45 0 0 0.15 0.15 {}
T {IBN_DCC} 35 45 0 1 0.15 0.15 {}
T {@symname} -20 -10 0 0 0.25 0.25 {}
T {@name} 85 -60 0 0 0.2 0.2 {}
