v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -120 0 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -120 210 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -120 300 0 0 {name=p3 lab=nbias}
C {devices/iopin.sym} 200 200 0 0 {name=p4 lab=x}
C {devices/iopin.sym} 460 200 0 0 {name=p5 lab=yb}
C {devices/iopin.sym} 640 60 0 0 {name=p6 lab=y}
C {devices/iopin.sym} -40 -80 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -40 400 0 0 {name=p8 lab=vss}
N -40 -80 600 -80 {}
N -40 400 600 400 {}
T {STARVED NAND} -40 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPa l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 0 0 0 {name=MPb l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
T {resets x within 2 ns from either input} 60 -130 0 0 0.2 0.2 {}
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
N 200 60 200 200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MNa l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 210 0 0 {name=MNb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNs l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.52p ad=1.52p ps=8.76u pd=8.76u}
T {mirror of the 5 uA input diode, same size} -100 340 0 0 0.2 0.2 {}
N 20 60 20 90 {}
N 20 150 20 180 {}
N 20 240 20 270 {}
N 20 330 20 400 {}
N 20 120 60 120 {}
N 20 210 60 210 {}
N 20 300 60 300 {}
N 60 120 60 400 {}
N -120 0 -20 0 {}
N -20 0 -20 120 {}
N -120 210 -20 210 {}
N -120 300 -20 300 {}
C {devices/lab_pin.sym} 100 0 0 0 {name=l1 lab=b}
T {TRIP AND SHARPEN} 240 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 120 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
T {small, its input is a slow ramp} 240 170 0 0 0.2 0.2 {}
N 240 0 240 120 {}
N 280 -30 280 -80 {}
N 280 0 310 0 {}
N 310 0 310 -80 {}
N 280 30 280 90 {}
N 280 150 280 400 {}
N 280 120 310 120 {}
N 310 120 310 400 {}
N 280 60 380 60 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 120 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
N 380 0 380 120 {}
N 420 -30 420 -80 {}
N 420 0 450 0 {}
N 450 0 450 -80 {}
N 420 30 420 90 {}
N 420 150 420 400 {}
N 420 120 450 120 {}
N 450 120 450 400 {}
N 420 60 520 60 {}
N 460 60 460 200 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 0 0 0 {name=MP3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 120 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
N 520 0 520 120 {}
N 560 -30 560 -80 {}
N 560 0 590 0 {}
N 590 0 590 -80 {}
N 560 30 560 90 {}
N 560 150 560 400 {}
N 560 120 590 120 {}
N 590 120 590 400 {}
N 560 60 640 60 {}
