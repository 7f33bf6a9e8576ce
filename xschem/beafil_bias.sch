v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=en}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=enb}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=ibfd2}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=ibfd4}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=ibout}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.52p ad=1.52p ps=8.76u pd=8.76u}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l1 lab=nb}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=pb}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {unit PMOS, 2.5 uA, long L for output resistance} -20 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.52p ad=1.52p ps=8.76u pd=8.76u}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 lab=pb}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l8 lab=vdd}
T {mirror diode, same as MP1} 280 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.52p ad=1.52p ps=8.76u pd=8.76u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {unit NMOS, moderate inversion} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN2 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.08p ad=6.08p ps=35.04u pd=35.04u}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l13 lab=pb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 320 30 0 0 {name=l15 lab=nr}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
T {four units, K = 4} 280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=1u l=33u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l17 lab=nr}
C {devices/lab_pin.sym} 600 30 0 0 {name=l18 lab=r1}
T {four rppd segments in series, 34 kOhm sets 2.5 uA per branch} 580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=R2 w=1u l=33u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l19 lab=r1}
C {devices/lab_pin.sym} 600 130 0 0 {name=l20 lab=r2}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R3 w=1u l=33u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l21 lab=r2}
C {devices/lab_pin.sym} 600 230 0 0 {name=l22 lab=r3}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R4 w=1u l=33u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l23 lab=r3}
C {devices/lab_pin.sym} 600 330 0 0 {name=l24 lab=vss}
C {devices/capa.sym} 900 -300 0 0 {name=Cwpb value=20f format="@name @pinlist @value"}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l25 lab=pb}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l26 lab=vss}
T {wire estimate} 880 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MO1 l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.04p ad=3.04p ps=17.52u pd=17.52u}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l27 lab=ibfd2}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l28 lab=pb}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l30 lab=vdd}
T {two unit fingers, 5 uA} 1180 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=MO2 l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.04p ad=3.04p ps=17.52u pd=17.52u}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l31 lab=ibfd4}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l32 lab=pb}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l34 lab=vdd}
T {two unit fingers, 5 uA} 1480 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MO3 l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.04p ad=3.04p ps=17.52u pd=17.52u}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l35 lab=ibout}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l36 lab=pb}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l38 lab=vdd}
T {two unit fingers, 5 uA} 1780 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPD l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 20 430 0 0 {name=l39 lab=pb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l40 lab=en}
C {devices/lab_pin.sym} 20 370 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l42 lab=vdd}
T {small switch, holds pb at vdd while en is low} -20 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MND l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 320 370 0 0 {name=l43 lab=nb}
C {devices/lab_pin.sym} 280 400 0 0 {name=l44 lab=enb}
C {devices/lab_pin.sym} 320 430 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 320 400 0 0 {name=l46 lab=vss}
T {small switch, holds nb at vss while en is low} 280 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MNDX l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 920 370 0 0 {name=l47 lab=x}
C {devices/lab_pin.sym} 880 400 0 0 {name=l48 lab=enb}
C {devices/lab_pin.sym} 920 430 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 920 400 0 0 {name=l50 lab=vss}
T {holds x low so the start-up waits for en} 880 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=MS1A l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l51 lab=s1}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l52 lab=enb}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l54 lab=vdd}
T {weak pull-up on x, about 0.3 uA in all} 1180 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MS1B l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l55 lab=s2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l56 lab=enb}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l57 lab=s1}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MS1C l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l59 lab=s3}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l60 lab=enb}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l61 lab=s2}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MS1D l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l63 lab=x}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l64 lab=enb}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l65 lab=s3}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l67 lab=x}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l68 lab=nb}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l70 lab=vss}
T {pulls x to vss once nb is up} 1480 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l71 lab=pb}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l72 lab=x}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l73 lab=nb}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l74 lab=vss}
T {injects from pb into nb while x is high} 1780 445 0 0 0.2 0.2 {}
