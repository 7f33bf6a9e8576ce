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
L 4 80 -20 80 620 {}
L 4 80 620 -80 620 {}
L 4 -80 620 -80 -20 {}
T {@symname} -70 -50 0 0 0.2 0.2 {}
T {@name} -70 630 0 0 0.2 0.2 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=node dir=inout}
T {node} -75 -12 0 0 0.15 0.15 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=rb dir=inout}
T {rb} -75 28 0 0 0.15 0.15 {}
L 4 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=u dir=inout}
T {u} -75 68 0 0 0.15 0.15 {}
L 4 -80 120 -100 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=I dir=inout}
T {I} -75 108 0 0 0.15 0.15 {}
L 4 -80 160 -100 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=J dir=inout}
T {J} -75 148 0 0 0.15 0.15 {}
L 4 -80 200 -100 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=t dir=inout}
T {t} -75 188 0 0 0.15 0.15 {}
L 4 -80 240 -100 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=g dir=inout}
T {g} -75 228 0 0 0.15 0.15 {}
L 4 -80 280 -100 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=hIt dir=inout}
T {hIt} -75 268 0 0 0.15 0.15 {}
L 4 -80 320 -100 320 {}
B 5 -102.5 317.5 -97.5 322.5 {name=hIb dir=inout}
T {hIb} -75 308 0 0 0.15 0.15 {}
L 4 -80 360 -100 360 {}
B 5 -102.5 357.5 -97.5 362.5 {name=vt dir=inout}
T {vt} -75 348 0 0 0.15 0.15 {}
L 4 -80 400 -100 400 {}
B 5 -102.5 397.5 -97.5 402.5 {name=vb dir=inout}
T {vb} -75 388 0 0 0.15 0.15 {}
L 4 -80 440 -100 440 {}
B 5 -102.5 437.5 -97.5 442.5 {name=hJ dir=inout}
T {hJ} -75 428 0 0 0.15 0.15 {}
L 4 -80 480 -100 480 {}
B 5 -102.5 477.5 -97.5 482.5 {name=vcm dir=inout}
T {vcm} -75 468 0 0 0.15 0.15 {}
L 4 -80 520 -100 520 {}
B 5 -102.5 517.5 -97.5 522.5 {name=ibias dir=inout}
T {ibias} -75 508 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=p1 dir=inout}
T {p1} 40 -12 0 0 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=p1b dir=inout}
T {p1b} 40 28 0 0 0.15 0.15 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=p2 dir=inout}
T {p2} 40 68 0 0 0.15 0.15 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=p2b dir=inout}
T {p2b} 40 108 0 0 0.15 0.15 {}
L 4 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=g1a dir=inout}
T {g1a} 40 148 0 0 0.15 0.15 {}
L 4 80 200 100 200 {}
B 5 97.5 197.5 102.5 202.5 {name=g1ab dir=inout}
T {g1ab} 40 188 0 0 0.15 0.15 {}
L 4 80 240 100 240 {}
B 5 97.5 237.5 102.5 242.5 {name=g1b dir=inout}
T {g1b} 40 228 0 0 0.15 0.15 {}
L 4 80 280 100 280 {}
B 5 97.5 277.5 102.5 282.5 {name=g1bb dir=inout}
T {g1bb} 40 268 0 0 0.15 0.15 {}
L 4 80 320 100 320 {}
B 5 97.5 317.5 102.5 322.5 {name=g2b dir=inout}
T {g2b} 40 308 0 0 0.15 0.15 {}
L 4 80 360 100 360 {}
B 5 97.5 357.5 102.5 362.5 {name=g2bb dir=inout}
T {g2bb} 40 348 0 0 0.15 0.15 {}
L 4 80 400 100 400 {}
B 5 97.5 397.5 102.5 402.5 {name=irs dir=inout}
T {irs} 40 388 0 0 0.15 0.15 {}
L 4 80 440 100 440 {}
B 5 97.5 437.5 102.5 442.5 {name=irsb dir=inout}
T {irsb} 40 428 0 0 0.15 0.15 {}
L 4 80 480 100 480 {}
B 5 97.5 477.5 102.5 482.5 {name=jrs dir=inout}
T {jrs} 40 468 0 0 0.15 0.15 {}
L 4 80 520 100 520 {}
B 5 97.5 517.5 102.5 522.5 {name=jrsb dir=inout}
T {jrsb} 40 508 0 0 0.15 0.15 {}
L 4 80 560 100 560 {}
B 5 97.5 557.5 102.5 562.5 {name=vdd dir=inout}
T {vdd} 40 548 0 0 0.15 0.15 {}
L 4 80 600 100 600 {}
B 5 97.5 597.5 102.5 602.5 {name=vss dir=inout}
T {vss} 40 588 0 0 0.15 0.15 {}
