v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
T {clk} -55 -44 0 0 0.1 0.1 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=clk dir=inout}
L 4 -80 -20 -60 -20 {}
T {run} -55 -24 0 0 0.1 0.1 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=run dir=inout}
L 4 -80 40 -60 40 {}
T {ibias} -55 36 0 0 0.1 0.1 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ibias dir=inout}
L 4 60 -50 80 -50 {}
T {p1} 55 -54 0 1 0.1 0.1 {}
B 5 77.5 -52.5 82.5 -47.5 {name=p1 dir=inout}
L 4 60 -40 80 -40 {}
T {p1b} 55 -44 0 1 0.1 0.1 {}
B 5 77.5 -42.5 82.5 -37.5 {name=p1b dir=inout}
L 4 60 -30 80 -30 {}
T {p2} 55 -34 0 1 0.1 0.1 {}
B 5 77.5 -32.5 82.5 -27.5 {name=p2 dir=inout}
L 4 60 -20 80 -20 {}
T {p2b} 55 -24 0 1 0.1 0.1 {}
B 5 77.5 -22.5 82.5 -17.5 {name=p2b dir=inout}
L 4 60 -10 80 -10 {}
T {g1a} 55 -14 0 1 0.1 0.1 {}
B 5 77.5 -12.5 82.5 -7.5 {name=g1a dir=inout}
L 4 60 0 80 0 {}
T {g1ab} 55 -4 0 1 0.1 0.1 {}
B 5 77.5 -2.5 82.5 2.5 {name=g1ab dir=inout}
L 4 60 10 80 10 {}
T {g1b} 55 6 0 1 0.1 0.1 {}
B 5 77.5 7.5 82.5 12.5 {name=g1b dir=inout}
L 4 60 20 80 20 {}
T {g1bb} 55 16 0 1 0.1 0.1 {}
B 5 77.5 17.5 82.5 22.5 {name=g1bb dir=inout}
L 4 60 30 80 30 {}
T {g2b} 55 26 0 1 0.1 0.1 {}
B 5 77.5 27.5 82.5 32.5 {name=g2b dir=inout}
L 4 60 40 80 40 {}
T {g2bb} 55 36 0 1 0.1 0.1 {}
B 5 77.5 37.5 82.5 42.5 {name=g2bb dir=inout}
L 4 -20 -80 -20 -60 {}
T {vdd} -17 -58 0 0 0.1 0.1 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
L 4 -20 60 -20 80 {}
T {vss} -17 45 0 0 0.1 0.1 {}
B 5 -22.5 77.5 -17.5 82.5 {name=vss dir=inout}
T {@symname} -55 -100 0 0 0.2 0.2 {}
T {@name} -55 85 0 0 0.2 0.2 {}
