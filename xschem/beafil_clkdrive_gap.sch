v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -120 0 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -120 210 0 0 {name=p2 lab=b}
C {devices/iopin.sym} 640 60 0 0 {name=p3 lab=q}
C {devices/iopin.sym} 470 240 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -40 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -40 300 0 0 {name=p6 lab=vss}
N -40 -80 600 -80 {}
N -40 300 600 300 {}
T {NAND} -40 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPa l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 0 0 0 {name=MPb l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MNa l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 210 0 0 {name=MNb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
T {drives about 6 um of driver gates in 1 ns} -100 250 0 0 0.2 0.2 {}
N 20 -30 20 -80 {}
N 140 -30 140 -80 {}
N 20 0 50 0 {}
N 50 0 50 -80 {}
N 140 0 170 0 {}
N 170 0 170 -80 {}
N 20 30 20 60 {}
N 140 30 140 60 {}
N 20 60 140 60 {}
N 140 60 240 60 {}
N 20 60 20 90 {}
N 20 150 20 180 {}
N 20 240 20 300 {}
N 20 120 60 120 {}
N 20 210 60 210 {}
N 60 120 60 300 {}
N -120 0 -20 0 {}
N -20 0 -20 120 {}
N -120 210 -20 210 {}
C {devices/lab_pin.sym} 100 0 0 0 {name=l1 lab=b}
C {devices/lab_pin.sym} 200 60 0 0 {name=l2 lab=n}
T {PRE-DRIVER} 240 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MPpre l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.57p ad=0.57p ps=3.76u pd=3.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 120 0 0 {name=MNpre l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.228p ad=0.228p ps=1.96u pd=1.96u}
T {taper into the qb driver} 240 170 0 0 0.2 0.2 {}
N 240 0 240 120 {}
N 280 -30 280 -80 {}
N 280 0 310 0 {}
N 310 0 310 -80 {}
N 280 30 280 90 {}
N 280 150 280 300 {}
N 280 120 310 120 {}
N 310 120 310 300 {}
N 280 60 380 60 {}
T {LINE DRIVERS} 380 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPqb l=0.4u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.33p ad=1.33p ps=7.76u pd=7.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 120 0 0 {name=MNqb l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.57p ad=0.57p ps=3.76u pd=3.76u}
T {2 to 3 ns edges into 0.5 pF and the wire} 380 -115 0 0 0.2 0.2 {}
N 380 0 380 120 {}
N 420 -30 420 -80 {}
N 420 0 450 0 {}
N 450 0 450 -80 {}
N 420 30 420 90 {}
N 420 150 420 300 {}
N 420 120 450 120 {}
N 450 120 450 300 {}
N 420 60 470 60 {}
N 470 60 470 240 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 0 0 0 {name=MPq l=0.4u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.33p ad=1.33p ps=7.76u pd=7.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 120 0 0 {name=MNq l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.57p ad=0.57p ps=3.76u pd=3.76u}
N 520 0 520 120 {}
N 560 -30 560 -80 {}
N 560 0 590 0 {}
N 590 0 590 -80 {}
N 560 30 560 90 {}
N 560 150 560 300 {}
N 560 120 590 120 {}
N 590 120 590 300 {}
N 560 60 640 60 {}
C {devices/lab_pin.sym} 520 0 0 0 {name=l3 lab=n}
