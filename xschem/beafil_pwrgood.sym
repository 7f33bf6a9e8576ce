v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vddd dir=inout}
T {vddd} -55 -26 0 0 0.15 0.15 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=force dir=inout}
T {force} 55 -26 0 1 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=rstn dir=inout}
T {rstn} 55 -6 0 1 0.15 0.15 {}
L 4 -20 50 -20 70 {}
B 5 -22.5 67.5 -17.5 72.5 {name=vdd dir=inout}
T {vdd} -25 35 0 0 0.15 0.15 {}
L 4 0 50 0 70 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {vss} -5 35 0 0 0.15 0.15 {}
T {@symname} -55 -85 0 0 0.2 0.2 {}
T {@name} -55 75 0 0 0.2 0.2 {}
