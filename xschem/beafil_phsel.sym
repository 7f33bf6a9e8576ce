v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 60 -70 80 -70 {}
L 4 60 -50 80 -50 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 60 50 80 50 {}
L 4 60 70 80 70 {}
L 4 -20 100 -20 120 {}
L 4 20 100 20 120 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=p1 dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=p1b dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=p2 dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=p2b dir=inout}
B 5 77.5 -72.5 82.5 -67.5 {name=p1e dir=inout}
B 5 77.5 -52.5 82.5 -47.5 {name=p1eb dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=p1o dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=p1ob dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=p2e dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=p2eb dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=p2o dir=inout}
B 5 77.5 67.5 82.5 72.5 {name=p2ob dir=inout}
B 5 -22.5 117.5 -17.5 122.5 {name=vdd dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=vss dir=inout}
T {p1} -55 -76 0 0 0.15 0.15 {}
T {p1b} -55 -56 0 0 0.15 0.15 {}
T {p2} -55 -36 0 0 0.15 0.15 {}
T {p2b} -55 -16 0 0 0.15 0.15 {}
T {p1e} 25 -76 0 0 0.15 0.15 {}
T {p1eb} 25 -56 0 0 0.15 0.15 {}
T {p1o} 25 -36 0 0 0.15 0.15 {}
T {p1ob} 25 -16 0 0 0.15 0.15 {}
T {p2e} 25 4 0 0 0.15 0.15 {}
T {p2eb} 25 24 0 0 0.15 0.15 {}
T {p2o} 25 44 0 0 0.15 0.15 {}
T {p2ob} 25 64 0 0 0.15 0.15 {}
T {vdd} -30 85 0 0 0.15 0.15 {}
T {vss} 10 85 0 0 0.15 0.15 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} -50 10 0 0 0.2 0.2 {}
