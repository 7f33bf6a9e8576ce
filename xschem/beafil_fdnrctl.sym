v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -20 {}
T {@symname} -70 -50 0 0 0.2 0.2 {}
T {@name} -70 150 0 0 0.2 0.2 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pre dir=inout}
T {pre} -75 -12 0 0 0.15 0.15 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=runb dir=inout}
T {runb} -75 28 0 0 0.15 0.15 {}
L 4 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=g2b dir=inout}
T {g2b} -75 68 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=irs dir=inout}
T {irs} 40 -12 0 0 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=irsb dir=inout}
T {irsb} 40 28 0 0 0.15 0.15 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=jrs dir=inout}
T {jrs} 40 68 0 0 0.15 0.15 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=jrsb dir=inout}
T {jrsb} 40 108 0 0 0.15 0.15 {}
L 4 -20 140 -20 160 {}
B 5 -22.5 157.5 -17.5 162.5 {name=vdd dir=inout}
T {vdd} -30 120 0 0 0.15 0.15 {}
L 4 20 140 20 160 {}
B 5 17.5 157.5 22.5 162.5 {name=vss dir=inout}
T {vss} 10 120 0 0 0.15 0.15 {}
