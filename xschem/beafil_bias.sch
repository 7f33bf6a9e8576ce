v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 500 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 420 0 0 0 {name=p3 lab=ibfd2}
C {devices/iopin.sym} 570 0 0 0 {name=p4 lab=ibfd4}
C {devices/iopin.sym} 720 0 0 0 {name=p5 lab=ibout}
C {devices/iopin.sym} 870 0 0 0 {name=p6 lab=ibck}
C {devices/iopin.sym} 940 -40 0 0 {name=p7 lab=en}
C {devices/iopin.sym} 900 100 0 0 {name=p8 lab=enb}
N -100 -200 1700 -200 {}
N -100 500 1700 500 {}
T {CORE} -100 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.52p ad=1.52p ps=8.76u pd=8.76u}
T {unit PMOS, 2.5 uA, long L for output resistance} -120 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.52p ad=1.52p ps=8.76u pd=8.76u}
T {unit NMOS, moderate inversion} -120 140 0 0 0.2 0.2 {}
N 20 -130 20 -200 {}
N 20 -100 50 -100 {}
N 50 -100 50 -200 {}
N 20 -70 20 70 {}
N -20 100 -20 40 {}
N -20 40 20 40 {}
N 20 130 20 500 {}
N 20 100 50 100 {}
N 50 100 50 500 {}
N -20 -100 -20 -160 {}
N -20 -160 180 -160 {}
N 180 -160 180 -100 {}
N 180 -160 830 -160 {}
N 100 100 180 100 {}
N 100 100 100 40 {}
N 100 40 20 40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.52p ad=1.52p ps=8.76u pd=8.76u}
T {mirror diode, same as MP1} 230 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MN2 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.08p ad=6.08p ps=35.04u pd=35.04u}
T {four units, K = 4} 260 100 0 0 0.2 0.2 {}
N 220 -130 220 -200 {}
N 220 -100 250 -100 {}
N 250 -100 250 -200 {}
N 220 -70 220 70 {}
N 180 -100 180 -40 {}
N 180 -40 220 -40 {}
N 220 100 250 100 {}
N 250 100 250 500 {}
N 220 130 220 160 {}
C {sg13g2_pr/rppd.sym} 220 190 0 0 {name=R1 w=1u l=33u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 220 280 0 0 {name=R2 w=1u l=33u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 220 370 0 0 {name=R3 w=1u l=33u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 220 460 0 0 {name=R4 w=1u l=33u model=rppd body=vss spiceprefix=X b=0 m=1}
T {four rppd segments in series, 34 kOhm sets 2.5 uA per branch} 260 300 0 0 0.2 0.2 {}
N 220 220 220 250 {}
N 220 310 220 340 {}
N 220 400 220 430 {}
N 220 490 220 500 {}
C {devices/lab_wire.sym} 220 145 0 0 {name=l1 lab=nr}
C {devices/capa.sym} 300 30 0 0 {name=Cwpb value=20f format="@name @pinlist @value"}
T {wire estimate} 320 40 0 0 0.2 0.2 {}
N 220 0 300 0 {}
N 300 60 300 500 {}
C {devices/lab_wire.sym} 20 0 0 0 {name=l2 lab=nb}
C {devices/lab_wire.sym} 260 0 0 0 {name=l3 lab=pb}
T {OUTPUTS} 380 -300 0 0 0.3 0.3 {}
T {two unit fingers each, 5 uA} 400 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MO1 l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.04p ad=3.04p ps=17.52u pd=17.52u}
N 420 -130 420 -200 {}
N 420 -100 450 -100 {}
N 450 -100 450 -200 {}
N 380 -160 380 -100 {}
N 420 -70 420 0 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -100 0 0 {name=MO2 l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.04p ad=3.04p ps=17.52u pd=17.52u}
N 570 -130 570 -200 {}
N 570 -100 600 -100 {}
N 600 -100 600 -200 {}
N 530 -160 530 -100 {}
N 570 -70 570 0 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=MO3 l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.04p ad=3.04p ps=17.52u pd=17.52u}
N 720 -130 720 -200 {}
N 720 -100 750 -100 {}
N 750 -100 750 -200 {}
N 680 -160 680 -100 {}
N 720 -70 720 0 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 -100 0 0 {name=MO4 l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.04p ad=3.04p ps=17.52u pd=17.52u}
N 870 -130 870 -200 {}
N 870 -100 900 -100 {}
N 900 -100 900 -200 {}
N 830 -160 830 -100 {}
N 870 -70 870 0 {}
T {for the clock generator's gap timer} 830 30 0 0 0.2 0.2 {}
T {POWER-DOWN} 960 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=MPD l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
T {small switch, holds pb at vdd while en is low} 960 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MND l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
T {small switch, holds nb at vss while en is low} 960 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 100 0 0 {name=MNDX l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
T {holds x low so the start-up waits for en} 1100 370 0 0 0.2 0.2 {}
N 940 -40 940 -100 {}
N 940 -100 980 -100 {}
N 1020 -130 1020 -200 {}
N 1020 -100 1050 -100 {}
N 1050 -100 1050 -200 {}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l4 lab=pb}
N 900 100 980 100 {}
N 940 100 940 200 {}
N 940 200 1130 200 {}
N 1130 200 1130 100 {}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l5 lab=nb}
N 1020 130 1020 500 {}
N 1020 100 1050 100 {}
N 1050 100 1050 500 {}
C {devices/lab_pin.sym} 1170 70 0 1 {name=l6 lab=x}
N 1170 130 1170 500 {}
N 1170 100 1200 100 {}
N 1200 100 1200 500 {}
T {START-UP} 1260 -300 0 0 0.3 0.3 {}
T {weak pull-up on x, about 0.3 uA in all} 1260 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=MS1A l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MS1B l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 100 0 0 {name=MS1C l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=MS1D l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
N 1320 -130 1320 -200 {}
N 1320 -70 1320 -30 {}
N 1320 30 1320 70 {}
N 1320 130 1320 170 {}
N 1280 -100 1280 0 {}
N 1280 0 1280 100 {}
N 1280 100 1280 200 {}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l7 lab=enb}
N 1320 -100 1350 -100 {}
N 1320 0 1350 0 {}
N 1320 100 1350 100 {}
N 1320 200 1350 200 {}
N 1350 200 1350 100 {}
N 1350 100 1350 0 {}
N 1350 0 1350 -100 {}
N 1350 -100 1350 -200 {}
N 1320 230 1320 270 {}
N 1320 270 1470 270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 300 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
T {pulls x to vss once nb is up} 1380 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
T {injects from pb into nb while x is high} 1540 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1430 300 0 0 {name=l8 lab=nb}
N 1470 330 1470 500 {}
N 1470 300 1500 300 {}
N 1500 300 1500 500 {}
N 1470 270 1550 270 {}
N 1550 270 1550 300 {}
N 1550 300 1580 300 {}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l9 lab=pb}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l10 lab=nb}
N 1620 300 1650 300 {}
N 1650 300 1650 500 {}
C {devices/lab_wire.sym} 1400 270 0 0 {name=l11 lab=x}
T {OPERATING POINT, TT} -100 600 0 0 0.3 0.3 {}
T {2.5 uA in each core branch, 5.05 uA from each output, 25.6 uA from vdd with four diode loads} -100 640 0 0 0.2 0.2 {}
T {nb 0.744 V, pb 2.220 V (1.08 V below vdd), nr 86 mV} -100 665 0 0 0.2 0.2 {}
