v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=pre}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=runb}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=g2b}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=irs}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=irsb}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=jrs}
C {devices/iopin.sym} -300 -120 0 0 {name=p7 lab=jrsb}
C {devices/iopin.sym} -300 -90 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 -60 0 0 {name=p9 lab=vss}
T {ISLAND I RESET} 60 -330 0 0 0.3 0.3 {}
T {irs = pre and runb: I to vcm only while the phases are stopped} 60 -300 0 0 0.18 0.18 {}
T {NAND2 at minimum size; the inverter drives the reset switch of both FDNRs} 620 -200 0 0 0.18 0.18 {}
T {ISLAND J DAMPING} 60 70 0 0 0.3 0.3 {}
T {jrs = pre and g2b: J to vcm in g2b while the phases run under precharge} 60 100 0 0 0.18 0.18 {}
T {static: no current but leakage once settled} 620 200 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=MPAi l=0.4u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MPBi l=0.4u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=MNAi l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MNBi l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=MPIi l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.95p ad=0.95p ps=5.76u pd=5.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=MNIi l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
N 120 -170 120 -130 {lab=irsb}
N 120 -150 320 -150 {lab=irsb}
N 320 -170 320 -150 {lab=irsb}
N 120 -70 120 -30 {lab=midi}
N 320 -150 480 -150 {lab=irsb}
N 480 -200 480 -100 {lab=irsb}
N 520 -170 520 -130 {lab=irs}
N 520 -150 600 -150 {lab=irs}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 120 30 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l12 lab=pre}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l13 lab=pre}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l14 lab=runb}
C {devices/lab_pin.sym} 80 0 0 0 {name=l15 lab=runb}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l16 lab=irs}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l17 lab=irsb}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 200 0 0 {name=MPAj l=0.4u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MPBj l=0.4u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MNAj l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=MNBj l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 200 0 0 {name=MPIj l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.95p ad=0.95p ps=5.76u pd=5.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=MNIj l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
N 120 230 120 270 {lab=jrsb}
N 120 250 320 250 {lab=jrsb}
N 320 230 320 250 {lab=jrsb}
N 120 330 120 370 {lab=midj}
N 320 250 480 250 {lab=jrsb}
N 480 200 480 300 {lab=jrsb}
N 520 230 520 270 {lab=jrs}
N 520 250 600 250 {lab=jrs}
C {devices/lab_pin.sym} 120 170 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 120 200 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 320 170 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 320 200 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 520 170 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 520 200 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 120 300 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 120 400 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 120 430 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 520 300 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 520 330 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 80 200 0 0 {name=l29 lab=pre}
C {devices/lab_pin.sym} 80 300 0 0 {name=l30 lab=pre}
C {devices/lab_pin.sym} 280 200 0 0 {name=l31 lab=g2b}
C {devices/lab_pin.sym} 80 400 0 0 {name=l32 lab=g2b}
C {devices/lab_pin.sym} 600 250 0 0 {name=l33 lab=jrs}
C {devices/lab_pin.sym} 320 250 0 0 {name=l34 lab=jrsb}
