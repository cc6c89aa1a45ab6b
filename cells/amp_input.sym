v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 190 {}
T {@symname} -55 200 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vbp dir=in}
L 4 -80 40 -60 40 {}
T {vbp} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=inp dir=in}
L 4 -80 60 -60 60 {}
T {inp} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=inn dir=in}
L 4 -80 80 -60 80 {}
T {inn} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=dp1 dir=inout}
L 4 -80 100 -60 100 {}
T {dp1} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=dp2 dir=inout}
L 4 -80 120 -60 120 {}
T {dp2} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=dm1 dir=inout}
L 4 -80 140 -60 140 {}
T {dm1} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=dm2 dir=inout}
L 4 -80 160 -60 160 {}
T {dm2} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=load_a dir=inout}
L 4 -80 180 -60 180 {}
T {load_a} -55 174 0 0 0.2 0.2 {}
