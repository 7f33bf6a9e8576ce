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
T {a} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=a dir=inout}
L 4 -80 -20 -60 -20 {}
T {b} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=b dir=inout}
L 4 -80 40 -60 40 {}
T {nbias} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=nbias dir=inout}
L 4 0 60 0 80 {}
T {x} 3 45 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=x dir=inout}
L 4 60 -20 80 -20 {}
T {yb} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=yb dir=inout}
L 4 60 -40 80 -40 {}
T {y} 55 -46 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=y dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 3 -58 0 0 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 40 60 40 80 {}
T {vss} 43 45 0 0 0.15 0.15 {}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout}
T {@symname} -55 -100 0 0 0.2 0.2 {}
T {@name} -55 85 0 0 0.2 0.2 {}
