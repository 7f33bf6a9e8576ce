v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=inout}
T {in} -75 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=force dir=inout}
T {force} -75 -6 0 0 0.15 0.15 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=inout}
T {out} 75 -26 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=outb dir=inout}
T {outb} 75 -6 0 1 0.15 0.15 {}
L 4 -40 50 -40 70 {}
B 5 -42.5 67.5 -37.5 72.5 {name=vddd dir=inout}
T {vddd} -45 35 0 0 0.15 0.15 {}
L 4 -20 50 -20 70 {}
B 5 -22.5 67.5 -17.5 72.5 {name=vdd dir=inout}
T {vdd} -25 35 0 0 0.15 0.15 {}
L 4 0 50 0 70 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {vss} -5 35 0 0 0.15 0.15 {}
T {@symname} -75 -85 0 0 0.2 0.2 {}
T {@name} -75 75 0 0 0.2 0.2 {}
