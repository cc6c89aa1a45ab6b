v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 110 {}
T {@symname} -55 120 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=iref dir=in}
L 4 -80 40 -60 40 {}
T {iref} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vbp dir=out}
L 4 -80 60 -60 60 {}
T {vbp} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vbt dir=out}
L 4 -80 80 -60 80 {}
T {vbt} -55 74 0 0 0.2 0.2 {}
