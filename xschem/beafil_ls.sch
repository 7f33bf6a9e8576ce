v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LEVEL SHIFTER, VDDD TO VDD} -560 -420 0 0 0.4 0.4 {}
T {force high holds out low and opens the in side, so the latch has a defined state while vddd is absent} -560 -380 0 0 0.2 0.2 {}
T {OPERATING POINT, tt (vdd 3.3 V, vddd 1.2 V, 27 C), bench ls_pwrgood_op, force low, out and outb on 20 fF
in high: latch 0 V, latchb 3.3 V, foot 0 V, out 3.3 V, outb 0 V
in low: latch 3.3 V, latchb 0 V, foot 0 V, out 0 V, outb 3.3 V
static current from vdd and vddd: 1.4 pA with in high, 1.2 pA with in low
charge from vdd for one in rise: 155 fC, with both 20 fF loads
in to out: 1.1 ns rising, 2.0 ns falling; out edges 0.31 ns rising, 0.42 ns falling (10 to 90%)} -560 360 0 0 0.2 0.2 {}
C {devices/iopin.sym} -560 20 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -560 180 0 0 {name=p2 lab=force}
C {devices/iopin.sym} 900 -200 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 900 -20 0 0 {name=p4 lab=outb}
C {devices/iopin.sym} -560 -120 0 0 {name=p5 lab=vddd}
C {devices/iopin.sym} -560 -300 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -560 300 0 0 {name=p7 lab=vss}
N -560 -300 760 -300 {lab=vdd}
N -560 300 760 300 {lab=vss}
N -560 -120 -420 -120 {lab=vddd}
C {sg13g2_pr/sg13_hv_pmos.sym} -440 -60 0 0 {name=MPinb l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 100 0 0 {name=MNinb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
T {complement of in on vddd;
smallest inverter, drives one 2 um gate} -640 140 0 0 0.2 0.2 {}
N -420 -60 -420 -90 {}
N -420 -90 -420 -120 {}
N -460 -60 -460 100 {}
N -560 20 -460 20 {lab=in}
N -420 -30 -420 50 {}
N -420 50 -420 70 {lab=inb}
N -420 100 -420 130 {}
N -420 130 -420 300 {}
N -460 20 -140 20 {lab=in}
N -420 50 -380 50 {lab=inb}
N -380 50 -380 260 {}
N -380 260 270 260 {}
N 270 260 270 20 {}
N 270 20 240 20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 120 0 0 {name=MPforceb l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 220 0 0 {name=MNforceb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
T {forceb on vdd; smallest inverter,
drives MNfa only} -240 200 0 0 0.2 0.2 {}
N -560 180 -300 180 {lab=force}
N -300 120 -300 220 {}
N -260 120 -260 90 {}
N -260 90 -260 -300 {}
N -260 150 -260 160 {}
N -260 160 -260 190 {lab=forceb}
N -260 160 -140 160 {lab=forceb}
N -260 220 -260 250 {}
N -260 250 -260 300 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -200 0 0 {name=MPa l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 20 0 0 {name=MNa l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 160 0 0 {name=MNfa l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
T {MPa, MPb: 0.3 um by 1 um, weak and
long, so MNa and MNb win with vddd
on their gates} -40 -260 0 0 0.2 0.2 {}
T {MNa: 2 um, wins over MPa
at 1.08 V gate drive} -40 60 0 0 0.2 0.2 {}
T {MNfa: 2 um like MNa, so the stack
keeps its drive; opens the in side
while force is high} -40 130 0 0 0.2 0.2 {}
N -100 -200 -100 -230 {}
N -100 -230 -100 -300 {}
N -100 -170 -100 -100 {lab=latch}
N -100 -100 -100 -10 {lab=latch}
N -100 50 -100 130 {lab=foot}
N -100 20 -60 20 {}
N -60 20 -60 300 {}
N -100 160 -100 190 {}
N -100 190 -100 300 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -200 0 1 {name=MPb l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 20 0 1 {name=MNb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 20 0 1 {name=MNfb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
T {MNb: 2 um, mirrors MNa} 100 90 0 0 0.2 0.2 {}
T {MNfb: 0.5 um, sets out low
with vddd absent; only has
to beat MPb} 400 90 0 0 0.2 0.2 {}
N 200 -200 200 -230 {}
N 200 -230 200 -300 {}
N 200 -170 200 -140 {lab=latchb}
N 200 -140 200 -60 {lab=latchb}
N 200 -60 200 -10 {lab=latchb}
N 200 20 200 50 {}
N 200 50 200 300 {}
N 340 -10 340 -60 {}
N 340 -60 200 -60 {}
N 340 20 340 50 {}
N 340 50 340 300 {}
C {devices/lab_pin.sym} 380 20 0 1 {name=l1 lab=force}
C {devices/lab_wire.sym} -400 50 0 0 {name=l2 lab=inb}
C {devices/lab_wire.sym} -200 160 0 0 {name=l3 lab=forceb}
C {devices/lab_wire.sym} 0 -100 0 0 {name=l4 lab=latch}
C {devices/lab_wire.sym} 100 -140 0 0 {name=l5 lab=latchb}
C {devices/lab_wire.sym} -100 90 0 0 {name=l6 lab=foot}
N 200 -140 -160 -140 {lab=latchb}
N -160 -140 -160 -200 {}
N -160 -200 -140 -200 {}
N -100 -100 260 -100 {lab=latch}
N 260 -100 260 -200 {}
N 260 -200 240 -200 {}
N 260 -100 520 -100 {lab=latch}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -120 0 0 {name=MPout l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.95p ad=0.95p ps=5.76u pd=5.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 80 0 0 {name=MNout l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -120 0 0 {name=MPoutb l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.95p ad=0.95p ps=5.76u pd=5.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 80 0 0 {name=MNoutb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
T {output buffers, 1 um and 2.5 um:
sub-ns edges into the 20 fF wire load,
PMOS 2.5 times wider for a mid-rail trip} 520 140 0 0 0.2 0.2 {}
N 520 -120 520 80 {}
N 560 -120 560 -150 {}
N 560 -150 560 -300 {}
N 560 -90 560 -20 {lab=out}
N 560 -20 560 50 {lab=out}
N 560 80 560 110 {}
N 560 110 560 300 {}
N 560 -20 720 -20 {lab=out}
N 640 -20 640 -200 {lab=out}
N 640 -200 900 -200 {lab=out}
N 720 -120 720 80 {}
N 760 -120 760 -150 {}
N 760 -150 760 -300 {}
N 760 -90 760 -20 {lab=outb}
N 760 -20 760 50 {lab=outb}
N 760 -20 900 -20 {lab=outb}
N 760 80 760 110 {}
N 760 110 760 300 {}
