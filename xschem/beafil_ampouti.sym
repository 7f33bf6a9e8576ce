v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 80 0 {}
L 4 -60 80 80 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 80 0 100 0 {}
L 4 -20 -80 -20 -57 {}
L 4 -20 57 -20 80 {}
L 4 20 -80 20 -34 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=inn dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=ibias dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=vss dir=inout}
T {+} -55 -50 0 0 0.25 0.25 {}
T {-} -55 30 0 0 0.25 0.25 {}
T {inp} -100 -55 0 0 0.15 0.15 {}
T {inn} -100 25 0 0 0.15 0.15 {}
T {out} 85 -15 0 0 0.15 0.15 {}
T {ibias} 25 -95 0 0 0.15 0.15 {}
T {vdd} -15 -95 0 0 0.15 0.15 {}
T {vss} -15 85 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 40 30 0 0 0.2 0.2 {}
