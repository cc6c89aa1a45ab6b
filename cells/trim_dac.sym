v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 230 {}
T {@symname} -55 240 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vbt dir=in}
L 4 -80 40 -60 40 {}
T {vbt} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=trim0 dir=in}
L 4 -80 60 -60 60 {}
T {trim0} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=trim1 dir=in}
L 4 -80 80 -60 80 {}
T {trim1} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=trim2 dir=in}
L 4 -80 100 -60 100 {}
T {trim2} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=trim3 dir=in}
L 4 -80 120 -60 120 {}
T {trim3} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=trim4 dir=in}
L 4 -80 140 -60 140 {}
T {trim4} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=trim5 dir=in}
L 4 -80 160 -60 160 {}
T {trim5} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=trim_a dir=out}
L 4 -80 180 -60 180 {}
T {trim_a} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=trim_b dir=out}
L 4 -80 200 -60 200 {}
T {trim_b} -55 194 0 0 0.2 0.2 {}
