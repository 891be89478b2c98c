v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name [ @@CLK @@RST_N @@SQ_EN @@DET_LO @@DET_HI ] [ @@LOS @@SQ @@TRACK ] @model"
template="name=A1 model=los_ctrl_cosim"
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
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
T {los_ctrl} -25 -8 0 0 0.2 0.2 {}
T {@name} -30 65 0 0 0.2 0.2 {}
