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
L 4 80 -20 80 380 {}
L 4 80 380 -80 380 {}
L 4 -80 380 -80 -20 {}
T {@symname} -70 -50 0 0 0.2 0.2 {}
T {@name} -70 390 0 0 0.2 0.2 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=node dir=inout}
T {node} -75 -12 0 0 0.15 0.15 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ibias dir=inout}
T {ibias} -75 8 0 0 0.15 0.15 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vcm dir=inout}
T {vcm} -75 28 0 0 0.15 0.15 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=p1 dir=inout}
T {p1} -75 48 0 0 0.15 0.15 {}
L 4 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=p1b dir=inout}
T {p1b} -75 68 0 0 0.15 0.15 {}
L 4 -80 100 -100 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=p2 dir=inout}
T {p2} -75 88 0 0 0.15 0.15 {}
L 4 -80 120 -100 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=p2b dir=inout}
T {p2b} -75 108 0 0 0.15 0.15 {}
L 4 -80 140 -100 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=g1a dir=inout}
T {g1a} -75 128 0 0 0.15 0.15 {}
L 4 -80 160 -100 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=g1ab dir=inout}
T {g1ab} -75 148 0 0 0.15 0.15 {}
L 4 -80 180 -100 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=g1b dir=inout}
T {g1b} -75 168 0 0 0.15 0.15 {}
L 4 -80 200 -100 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=g1bb dir=inout}
T {g1bb} -75 188 0 0 0.15 0.15 {}
L 4 -80 220 -100 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=g2b dir=inout}
T {g2b} -75 208 0 0 0.15 0.15 {}
L 4 -80 240 -100 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=g2bb dir=inout}
T {g2bb} -75 228 0 0 0.15 0.15 {}
L 4 -80 260 -100 260 {}
B 5 -102.5 257.5 -97.5 262.5 {name=irs dir=inout}
T {irs} -75 248 0 0 0.15 0.15 {}
L 4 -80 280 -100 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=irsb dir=inout}
T {irsb} -75 268 0 0 0.15 0.15 {}
L 4 -80 300 -100 300 {}
B 5 -102.5 297.5 -97.5 302.5 {name=jrs dir=inout}
T {jrs} -75 288 0 0 0.15 0.15 {}
L 4 -80 320 -100 320 {}
B 5 -102.5 317.5 -97.5 322.5 {name=jrsb dir=inout}
T {jrsb} -75 308 0 0 0.15 0.15 {}
L 4 -80 340 -100 340 {}
B 5 -102.5 337.5 -97.5 342.5 {name=vdd dir=inout}
T {vdd} -75 328 0 0 0.15 0.15 {}
L 4 -80 360 -100 360 {}
B 5 -102.5 357.5 -97.5 362.5 {name=vss dir=inout}
T {vss} -75 348 0 0 0.15 0.15 {}
