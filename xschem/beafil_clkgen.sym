v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=clk dir=inout}
T {clk} -55 -66 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=run dir=inout}
T {run} -55 -46 0 0 0.15 0.15 {}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=p1 dir=inout}
T {p1} 55 -66 0 1 0.15 0.15 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=p1b dir=inout}
T {p1b} 55 -46 0 1 0.15 0.15 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=p2 dir=inout}
T {p2} 55 -26 0 1 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=p2b dir=inout}
T {p2b} 55 -6 0 1 0.15 0.15 {}
L 4 -20 90 -20 110 {}
B 5 -22.5 107.5 -17.5 112.5 {name=vdd dir=inout}
T {vdd} -25 75 0 0 0.15 0.15 {}
L 4 0 90 0 110 {}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {vss} -5 75 0 0 0.15 0.15 {}
T {@symname} -55 -125 0 0 0.2 0.2 {}
T {@name} -55 115 0 0 0.2 0.2 {}
