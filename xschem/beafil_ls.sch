v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=force}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=outb}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=vddd}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNinb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=inb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {complement on vddd} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MPinb l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=vddd}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=inb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vddd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MNa l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=latch}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=foot}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {wide, wins over the latch at 1.08 V gate drive} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MNfa l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=foot}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=forceb}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {opens the in side while force is high} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MNb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=latchb}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=inb}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MNfb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=latchb}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=force}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {sets out low with vddd absent} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MPa l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 20 190 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=latchb}
C {devices/lab_pin.sym} 20 250 0 0 {name=l27 lab=latch}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 lab=vdd}
T {weak cross-coupled load} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 220 0 0 {name=MPb l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 280 190 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 240 220 0 0 {name=l30 lab=latch}
C {devices/lab_pin.sym} 280 250 0 0 {name=l31 lab=latchb}
C {devices/lab_pin.sym} 280 220 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 220 0 0 {name=MNforceb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 540 190 0 0 {name=l33 lab=forceb}
C {devices/lab_pin.sym} 500 220 0 0 {name=l34 lab=force}
C {devices/lab_pin.sym} 540 250 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 540 220 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 220 0 0 {name=MPforceb l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 800 190 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 760 220 0 0 {name=l38 lab=force}
C {devices/lab_pin.sym} 800 250 0 0 {name=l39 lab=forceb}
C {devices/lab_pin.sym} 800 220 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 220 0 0 {name=MNout l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l41 lab=out}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l42 lab=latch}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l44 lab=vss}
T {output buffers} 1080 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 220 0 0 {name=MPout l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.95p ad=0.95p ps=5.76u pd=5.76u}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l46 lab=latch}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l47 lab=out}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MNoutb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 20 410 0 0 {name=l49 lab=outb}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 lab=out}
C {devices/lab_pin.sym} 20 470 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 440 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 440 0 0 {name=MPoutb l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.95p ad=0.95p ps=5.76u pd=5.76u}
C {devices/lab_pin.sym} 280 410 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 240 440 0 0 {name=l54 lab=out}
C {devices/lab_pin.sym} 280 470 0 0 {name=l55 lab=outb}
C {devices/lab_pin.sym} 280 440 0 0 {name=l56 lab=vdd}
