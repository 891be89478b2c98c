v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=IBIAS dir=in}
B 5 97.5 -112.5 102.5 -107.5 {name=ibn_tia_sink dir=inout}
B 5 97.5 -92.5 102.5 -87.5 {name=ibp_tia dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=ibn_dcc dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=ibp_dcc dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=ibn_la1 dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=ibp_la1 dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=ibn_la2 dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=ibp_la2 dir=inout}
B 5 97.5 47.5 102.5 52.5 {name=ibn_la3 dir=inout}
B 5 97.5 67.5 102.5 72.5 {name=ibp_la3 dir=inout}
B 5 97.5 87.5 102.5 92.5 {name=ibn_la4 dir=inout}
B 5 97.5 107.5 102.5 112.5 {name=ibp_la4 dir=inout}
B 5 97.5 127.5 102.5 132.5 {name=ibn_osc dir=inout}
B 5 97.5 147.5 102.5 152.5 {name=ibn_drv dir=inout}
B 5 97.5 167.5 102.5 172.5 {name=ibn_imon dir=inout}
B 5 97.5 187.5 102.5 192.5 {name=ibn_sigdet dir=inout}
B 5 -42.5 -152.5 -37.5 -147.5 {name=VDD dir=inout}
B 5 -42.5 227.5 -37.5 232.5 {name=VSS dir=inout}
L 4 -100 -110 -80 -110 {}
T {IBIAS} -75 -116 0 0 0.15 0.15 {}
L 4 80 -110 100 -110 {}
T {ibn_tia_sink} 75 -116 0 1 0.15 0.15 {}
L 4 80 -90 100 -90 {}
T {ibp_tia} 75 -96 0 1 0.15 0.15 {}
L 4 80 -70 100 -70 {}
T {ibn_dcc} 75 -76 0 1 0.15 0.15 {}
L 4 80 -50 100 -50 {}
T {ibp_dcc} 75 -56 0 1 0.15 0.15 {}
L 4 80 -30 100 -30 {}
T {ibn_la1} 75 -36 0 1 0.15 0.15 {}
L 4 80 -10 100 -10 {}
T {ibp_la1} 75 -16 0 1 0.15 0.15 {}
L 4 80 10 100 10 {}
T {ibn_la2} 75 4 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
T {ibp_la2} 75 24 0 1 0.15 0.15 {}
L 4 80 50 100 50 {}
T {ibn_la3} 75 44 0 1 0.15 0.15 {}
L 4 80 70 100 70 {}
T {ibp_la3} 75 64 0 1 0.15 0.15 {}
L 4 80 90 100 90 {}
T {ibn_la4} 75 84 0 1 0.15 0.15 {}
L 4 80 110 100 110 {}
T {ibp_la4} 75 104 0 1 0.15 0.15 {}
L 4 80 130 100 130 {}
T {ibn_osc} 75 124 0 1 0.15 0.15 {}
L 4 80 150 100 150 {}
T {ibn_drv} 75 144 0 1 0.15 0.15 {}
L 4 80 170 100 170 {}
T {ibn_imon} 75 164 0 1 0.15 0.15 {}
L 4 80 190 100 190 {}
T {ibn_sigdet} 75 184 0 1 0.15 0.15 {}
L 4 -40 -150 -40 -130 {}
T {VDD} -37 -128 0 0 0.15 0.15 {}
L 4 -40 210 -40 230 {}
T {VSS} -37 192 0 0 0.15 0.15 {}
P 4 5 -80 -130 80 -130 80 210 -80 210 -80 -130 {}
T {@symname} -30 -8 0 0 0.25 0.25 {}
T {@name} -30 235 0 0 0.2 0.2 {}
