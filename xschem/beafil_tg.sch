v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sized for 6.7 kOhm worst at ss_cold, 1.95 V (limit 8 kOhm for 6 pF)} 60 100 0 0 0.2 0.2 {}
T {L at the HV minimum, junction areas from W} 60 130 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -200 -70 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -200 -40 0 0 {name=p3 lab=ctl}
C {devices/iopin.sym} -200 -10 0 0 {name=p4 lab=ctlb}
C {devices/iopin.sym} -200 20 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 50 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=ctl}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 lab=b}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.57p ad=0.57p ps=3.76u pd=3.76u}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ctlb}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=b}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
