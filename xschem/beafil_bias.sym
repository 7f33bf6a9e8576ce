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
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -30 80 -30 {}
L 4 60 0 80 0 {}
L 4 60 30 80 30 {}
L 4 60 50 80 50 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=en dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=enb dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=ibfd2 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=ibfd4 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=ibout dir=out}
B 5 77.5 47.5 82.5 52.5 {name=ibck dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -45 -45 0 0 0.2 0.2 {}
T {@name} -45 35 0 0 0.2 0.2 {}
T {en} -55 -27 0 0 0.15 0.15 {}
T {enb} -55 13 0 0 0.15 0.15 {}
T {ibfd2} 25 -37 0 0 0.15 0.15 {}
T {ibfd4} 25 -7 0 0 0.15 0.15 {}
T {ibout} 25 23 0 0 0.15 0.15 {}
T {ibck} 25 43 0 0 0.15 0.15 {}
T {vdd} 5 -57 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
