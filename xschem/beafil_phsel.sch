v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=p1}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=p1b}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=p2}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=p2b}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=p1e}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=p1eb}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=p1o}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=p1ob}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=p2e}
C {devices/iopin.sym} -300 270 0 0 {name=p10 lab=p2eb}
C {devices/iopin.sym} -300 300 0 0 {name=p11 lab=p2o}
C {devices/iopin.sym} -300 330 0 0 {name=p12 lab=p2ob}
C {devices/iopin.sym} -300 360 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -300 390 0 0 {name=p14 lab=vss}
T {Master latch, open while p1 is high. Near-minimum devices, because it only drives the gates below} 0 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPmi1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=s}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=mip}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 0 0 0 {name=MPmi2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l5 lab=mip}
C {devices/lab_pin.sym} 140 0 0 0 {name=l6 lab=p1b}
C {devices/lab_pin.sym} 180 30 0 0 {name=l7 lab=m}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MNmi2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l9 lab=m}
C {devices/lab_pin.sym} 300 0 0 0 {name=l10 lab=p1}
C {devices/lab_pin.sym} 340 30 0 0 {name=l11 lab=min}
C {devices/lab_pin.sym} 340 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MNmi1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l13 lab=min}
C {devices/lab_pin.sym} 460 0 0 0 {name=l14 lab=s}
C {devices/lab_pin.sym} 500 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MPm l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l18 lab=m}
C {devices/lab_pin.sym} 660 30 0 0 {name=l19 lab=mb}
C {devices/lab_pin.sym} 660 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MNm l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l21 lab=mb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 lab=m}
C {devices/lab_pin.sym} 820 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MPmk1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l26 lab=mb}
C {devices/lab_pin.sym} 980 30 0 0 {name=l27 lab=mkp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 0 0 0 {name=MPmk2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 1140 -30 0 0 {name=l29 lab=mkp}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l30 lab=p1}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l31 lab=m}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=MNmk2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l33 lab=m}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l34 lab=p1b}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l35 lab=mkn}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MNmk1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l37 lab=mkn}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l38 lab=mb}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l40 lab=vss}
T {Slave latch, open while p2 is high. Near-minimum devices, because it only drives the gates below} 0 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPsi1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 20 170 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l42 lab=mb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l43 lab=sip}
C {devices/lab_pin.sym} 20 200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 200 0 0 {name=MPsi2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 180 170 0 0 {name=l45 lab=sip}
C {devices/lab_pin.sym} 140 200 0 0 {name=l46 lab=p2b}
C {devices/lab_pin.sym} 180 230 0 0 {name=l47 lab=s}
C {devices/lab_pin.sym} 180 200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 200 0 0 {name=MNsi2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 340 170 0 0 {name=l49 lab=s}
C {devices/lab_pin.sym} 300 200 0 0 {name=l50 lab=p2}
C {devices/lab_pin.sym} 340 230 0 0 {name=l51 lab=sin}
C {devices/lab_pin.sym} 340 200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=MNsi1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 500 170 0 0 {name=l53 lab=sin}
C {devices/lab_pin.sym} 460 200 0 0 {name=l54 lab=mb}
C {devices/lab_pin.sym} 500 230 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 500 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 200 0 0 {name=MPs l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 660 170 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 620 200 0 0 {name=l58 lab=s}
C {devices/lab_pin.sym} 660 230 0 0 {name=l59 lab=sb}
C {devices/lab_pin.sym} 660 200 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MNs l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 820 170 0 0 {name=l61 lab=sb}
C {devices/lab_pin.sym} 780 200 0 0 {name=l62 lab=s}
C {devices/lab_pin.sym} 820 230 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=MPsk1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 980 170 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 940 200 0 0 {name=l66 lab=sb}
C {devices/lab_pin.sym} 980 230 0 0 {name=l67 lab=skp}
C {devices/lab_pin.sym} 980 200 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 200 0 0 {name=MPsk2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 1140 170 0 0 {name=l69 lab=skp}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l70 lab=p2}
C {devices/lab_pin.sym} 1140 230 0 0 {name=l71 lab=s}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 200 0 0 {name=MNsk2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l73 lab=s}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l74 lab=p2b}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l75 lab=skn}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 200 0 0 {name=MNsk1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l77 lab=skn}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l78 lab=sb}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l80 lab=vss}
T {Gates of p1e (NOR of p1b) and p1eb (NAND of p1). p1 is gated by sb, which changes only while the other phase is high. The NOR pull-up is doubled to match the NAND, and both paths have three stages so the pair crosses within 0.3 ns} 0 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPt1ea l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 20 370 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l82 lab=p1b}
C {devices/lab_pin.sym} 20 430 0 0 {name=l83 lab=t1ex}
C {devices/lab_pin.sym} 20 400 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 400 0 0 {name=MPt1eb l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 180 370 0 0 {name=l85 lab=t1ex}
C {devices/lab_pin.sym} 140 400 0 0 {name=l86 lab=s}
C {devices/lab_pin.sym} 180 430 0 0 {name=l87 lab=t1e}
C {devices/lab_pin.sym} 180 400 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 400 0 0 {name=MNt1ea l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 340 370 0 0 {name=l89 lab=t1e}
C {devices/lab_pin.sym} 300 400 0 0 {name=l90 lab=p1b}
C {devices/lab_pin.sym} 340 430 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 340 400 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 400 0 0 {name=MNt1eb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 500 370 0 0 {name=l93 lab=t1e}
C {devices/lab_pin.sym} 460 400 0 0 {name=l94 lab=s}
C {devices/lab_pin.sym} 500 430 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 500 400 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 400 0 0 {name=MPc1ea l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 660 370 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 620 400 0 0 {name=l98 lab=p1}
C {devices/lab_pin.sym} 660 430 0 0 {name=l99 lab=c1e}
C {devices/lab_pin.sym} 660 400 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MPc1eb l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 820 370 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=l102 lab=sb}
C {devices/lab_pin.sym} 820 430 0 0 {name=l103 lab=c1e}
C {devices/lab_pin.sym} 820 400 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=MNc1ea l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 980 370 0 0 {name=l105 lab=c1e}
C {devices/lab_pin.sym} 940 400 0 0 {name=l106 lab=p1}
C {devices/lab_pin.sym} 980 430 0 0 {name=l107 lab=c1ex}
C {devices/lab_pin.sym} 980 400 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 400 0 0 {name=MNc1eb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 1140 370 0 0 {name=l109 lab=c1ex}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l110 lab=sb}
C {devices/lab_pin.sym} 1140 430 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l112 lab=vss}
T {Drivers of p1e and p1eb. The 2u/5u output inverter swings 0.5 pF in 1.9 ns at ss_cold (limit 5 ns), leaving room for more wire. Predriver at a fan-out of about 3} 0 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPo1e1 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.57p ad=0.57p ps=3.76u pd=3.76u}
C {devices/lab_pin.sym} 20 570 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l114 lab=t1e}
C {devices/lab_pin.sym} 20 630 0 0 {name=l115 lab=o1eh}
C {devices/lab_pin.sym} 20 600 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 600 0 0 {name=MNo1e1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.228p ad=0.228p ps=1.96u pd=1.96u}
C {devices/lab_pin.sym} 180 570 0 0 {name=l117 lab=o1eh}
C {devices/lab_pin.sym} 140 600 0 0 {name=l118 lab=t1e}
C {devices/lab_pin.sym} 180 630 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 180 600 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 600 0 0 {name=MPo1e2 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.9p ad=1.9p ps=10.76u pd=10.76u}
C {devices/lab_pin.sym} 340 570 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 300 600 0 0 {name=l122 lab=o1eh}
C {devices/lab_pin.sym} 340 630 0 0 {name=l123 lab=p1e}
C {devices/lab_pin.sym} 340 600 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 600 0 0 {name=MNo1e2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 500 570 0 0 {name=l125 lab=p1e}
C {devices/lab_pin.sym} 460 600 0 0 {name=l126 lab=o1eh}
C {devices/lab_pin.sym} 500 630 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 500 600 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 600 0 0 {name=MPb1e1 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.57p ad=0.57p ps=3.76u pd=3.76u}
C {devices/lab_pin.sym} 660 570 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 620 600 0 0 {name=l130 lab=c1e}
C {devices/lab_pin.sym} 660 630 0 0 {name=l131 lab=b1eh}
C {devices/lab_pin.sym} 660 600 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MNb1e1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.228p ad=0.228p ps=1.96u pd=1.96u}
C {devices/lab_pin.sym} 820 570 0 0 {name=l133 lab=b1eh}
C {devices/lab_pin.sym} 780 600 0 0 {name=l134 lab=c1e}
C {devices/lab_pin.sym} 820 630 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 600 0 0 {name=MPb1e2 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.9p ad=1.9p ps=10.76u pd=10.76u}
C {devices/lab_pin.sym} 980 570 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 940 600 0 0 {name=l138 lab=b1eh}
C {devices/lab_pin.sym} 980 630 0 0 {name=l139 lab=p1eb}
C {devices/lab_pin.sym} 980 600 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 600 0 0 {name=MNb1e2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 1140 570 0 0 {name=l141 lab=p1eb}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l142 lab=b1eh}
C {devices/lab_pin.sym} 1140 630 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l144 lab=vss}
T {Gates of p1o (NOR of p1b) and p1ob (NAND of p1). p1 is gated by s, which changes only while the other phase is high. The NOR pull-up is doubled to match the NAND, and both paths have three stages so the pair crosses within 0.3 ns} 0 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPt1oa l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 20 770 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l146 lab=p1b}
C {devices/lab_pin.sym} 20 830 0 0 {name=l147 lab=t1ox}
C {devices/lab_pin.sym} 20 800 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 800 0 0 {name=MPt1ob l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 180 770 0 0 {name=l149 lab=t1ox}
C {devices/lab_pin.sym} 140 800 0 0 {name=l150 lab=sb}
C {devices/lab_pin.sym} 180 830 0 0 {name=l151 lab=t1o}
C {devices/lab_pin.sym} 180 800 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 800 0 0 {name=MNt1oa l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 340 770 0 0 {name=l153 lab=t1o}
C {devices/lab_pin.sym} 300 800 0 0 {name=l154 lab=p1b}
C {devices/lab_pin.sym} 340 830 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 340 800 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 800 0 0 {name=MNt1ob l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 500 770 0 0 {name=l157 lab=t1o}
C {devices/lab_pin.sym} 460 800 0 0 {name=l158 lab=sb}
C {devices/lab_pin.sym} 500 830 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 500 800 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 800 0 0 {name=MPc1oa l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 660 770 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 620 800 0 0 {name=l162 lab=p1}
C {devices/lab_pin.sym} 660 830 0 0 {name=l163 lab=c1o}
C {devices/lab_pin.sym} 660 800 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=MPc1ob l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 820 770 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 780 800 0 0 {name=l166 lab=s}
C {devices/lab_pin.sym} 820 830 0 0 {name=l167 lab=c1o}
C {devices/lab_pin.sym} 820 800 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 800 0 0 {name=MNc1oa l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 980 770 0 0 {name=l169 lab=c1o}
C {devices/lab_pin.sym} 940 800 0 0 {name=l170 lab=p1}
C {devices/lab_pin.sym} 980 830 0 0 {name=l171 lab=c1ox}
C {devices/lab_pin.sym} 980 800 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 800 0 0 {name=MNc1ob l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 1140 770 0 0 {name=l173 lab=c1ox}
C {devices/lab_pin.sym} 1100 800 0 0 {name=l174 lab=s}
C {devices/lab_pin.sym} 1140 830 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1140 800 0 0 {name=l176 lab=vss}
T {Drivers of p1o and p1ob. The 2u/5u output inverter swings 0.5 pF in 1.9 ns at ss_cold (limit 5 ns), leaving room for more wire. Predriver at a fan-out of about 3} 0 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MPo1o1 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.57p ad=0.57p ps=3.76u pd=3.76u}
C {devices/lab_pin.sym} 20 970 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l178 lab=t1o}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l179 lab=o1oh}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 1000 0 0 {name=MNo1o1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.228p ad=0.228p ps=1.96u pd=1.96u}
C {devices/lab_pin.sym} 180 970 0 0 {name=l181 lab=o1oh}
C {devices/lab_pin.sym} 140 1000 0 0 {name=l182 lab=t1o}
C {devices/lab_pin.sym} 180 1030 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1000 0 0 {name=MPo1o2 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.9p ad=1.9p ps=10.76u pd=10.76u}
C {devices/lab_pin.sym} 340 970 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l186 lab=o1oh}
C {devices/lab_pin.sym} 340 1030 0 0 {name=l187 lab=p1o}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1000 0 0 {name=MNo1o2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 500 970 0 0 {name=l189 lab=p1o}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l190 lab=o1oh}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1000 0 0 {name=MPb1o1 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.57p ad=0.57p ps=3.76u pd=3.76u}
C {devices/lab_pin.sym} 660 970 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l194 lab=c1o}
C {devices/lab_pin.sym} 660 1030 0 0 {name=l195 lab=b1oh}
C {devices/lab_pin.sym} 660 1000 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=MNb1o1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.228p ad=0.228p ps=1.96u pd=1.96u}
C {devices/lab_pin.sym} 820 970 0 0 {name=l197 lab=b1oh}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l198 lab=c1o}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1000 0 0 {name=MPb1o2 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.9p ad=1.9p ps=10.76u pd=10.76u}
C {devices/lab_pin.sym} 980 970 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l202 lab=b1oh}
C {devices/lab_pin.sym} 980 1030 0 0 {name=l203 lab=p1ob}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1000 0 0 {name=MNb1o2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 1140 970 0 0 {name=l205 lab=p1ob}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=l206 lab=b1oh}
C {devices/lab_pin.sym} 1140 1030 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1140 1000 0 0 {name=l208 lab=vss}
T {Gates of p2e (NOR of p2b) and p2eb (NAND of p2). p2 is gated by m, which changes only while the other phase is high. The NOR pull-up is doubled to match the NAND, and both paths have three stages so the pair crosses within 0.3 ns} 0 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPt2ea l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l210 lab=p2b}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l211 lab=t2ex}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 1200 0 0 {name=MPt2eb l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 180 1170 0 0 {name=l213 lab=t2ex}
C {devices/lab_pin.sym} 140 1200 0 0 {name=l214 lab=mb}
C {devices/lab_pin.sym} 180 1230 0 0 {name=l215 lab=t2e}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1200 0 0 {name=MNt2ea l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 340 1170 0 0 {name=l217 lab=t2e}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l218 lab=p2b}
C {devices/lab_pin.sym} 340 1230 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1200 0 0 {name=MNt2eb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l221 lab=t2e}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l222 lab=mb}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1200 0 0 {name=MPc2ea l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 660 1170 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l226 lab=p2}
C {devices/lab_pin.sym} 660 1230 0 0 {name=l227 lab=c2e}
C {devices/lab_pin.sym} 660 1200 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MPc2eb l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l230 lab=m}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l231 lab=c2e}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1200 0 0 {name=MNc2ea l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l233 lab=c2e}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l234 lab=p2}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l235 lab=c2ex}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1200 0 0 {name=MNc2eb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 1140 1170 0 0 {name=l237 lab=c2ex}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l238 lab=m}
C {devices/lab_pin.sym} 1140 1230 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1140 1200 0 0 {name=l240 lab=vss}
T {Drivers of p2e and p2eb. The 2u/5u output inverter swings 0.5 pF in 1.9 ns at ss_cold (limit 5 ns), leaving room for more wire. Predriver at a fan-out of about 3} 0 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MPo2e1 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.57p ad=0.57p ps=3.76u pd=3.76u}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l242 lab=t2e}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l243 lab=o2eh}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 1400 0 0 {name=MNo2e1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.228p ad=0.228p ps=1.96u pd=1.96u}
C {devices/lab_pin.sym} 180 1370 0 0 {name=l245 lab=o2eh}
C {devices/lab_pin.sym} 140 1400 0 0 {name=l246 lab=t2e}
C {devices/lab_pin.sym} 180 1430 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1400 0 0 {name=MPo2e2 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.9p ad=1.9p ps=10.76u pd=10.76u}
C {devices/lab_pin.sym} 340 1370 0 0 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l250 lab=o2eh}
C {devices/lab_pin.sym} 340 1430 0 0 {name=l251 lab=p2e}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1400 0 0 {name=MNo2e2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 500 1370 0 0 {name=l253 lab=p2e}
C {devices/lab_pin.sym} 460 1400 0 0 {name=l254 lab=o2eh}
C {devices/lab_pin.sym} 500 1430 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1400 0 0 {name=MPb2e1 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.57p ad=0.57p ps=3.76u pd=3.76u}
C {devices/lab_pin.sym} 660 1370 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l258 lab=c2e}
C {devices/lab_pin.sym} 660 1430 0 0 {name=l259 lab=b2eh}
C {devices/lab_pin.sym} 660 1400 0 0 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1400 0 0 {name=MNb2e1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.228p ad=0.228p ps=1.96u pd=1.96u}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l261 lab=b2eh}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l262 lab=c2e}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1400 0 0 {name=MPb2e2 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.9p ad=1.9p ps=10.76u pd=10.76u}
C {devices/lab_pin.sym} 980 1370 0 0 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l266 lab=b2eh}
C {devices/lab_pin.sym} 980 1430 0 0 {name=l267 lab=p2eb}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1400 0 0 {name=MNb2e2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 1140 1370 0 0 {name=l269 lab=p2eb}
C {devices/lab_pin.sym} 1100 1400 0 0 {name=l270 lab=b2eh}
C {devices/lab_pin.sym} 1140 1430 0 0 {name=l271 lab=vss}
C {devices/lab_pin.sym} 1140 1400 0 0 {name=l272 lab=vss}
T {Gates of p2o (NOR of p2b) and p2ob (NAND of p2). p2 is gated by mb, which changes only while the other phase is high. The NOR pull-up is doubled to match the NAND, and both paths have three stages so the pair crosses within 0.3 ns} 0 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MPt2oa l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l274 lab=p2b}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l275 lab=t2ox}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 1600 0 0 {name=MPt2ob l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 180 1570 0 0 {name=l277 lab=t2ox}
C {devices/lab_pin.sym} 140 1600 0 0 {name=l278 lab=m}
C {devices/lab_pin.sym} 180 1630 0 0 {name=l279 lab=t2o}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1600 0 0 {name=MNt2oa l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 340 1570 0 0 {name=l281 lab=t2o}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l282 lab=p2b}
C {devices/lab_pin.sym} 340 1630 0 0 {name=l283 lab=vss}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1600 0 0 {name=MNt2ob l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 500 1570 0 0 {name=l285 lab=t2o}
C {devices/lab_pin.sym} 460 1600 0 0 {name=l286 lab=m}
C {devices/lab_pin.sym} 500 1630 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1600 0 0 {name=MPc2oa l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 660 1570 0 0 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l290 lab=p2}
C {devices/lab_pin.sym} 660 1630 0 0 {name=l291 lab=c2o}
C {devices/lab_pin.sym} 660 1600 0 0 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1600 0 0 {name=MPc2ob l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l293 lab=vdd}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l294 lab=mb}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l295 lab=c2o}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1600 0 0 {name=MNc2oa l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 980 1570 0 0 {name=l297 lab=c2o}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l298 lab=p2}
C {devices/lab_pin.sym} 980 1630 0 0 {name=l299 lab=c2ox}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1600 0 0 {name=MNc2ob l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 1140 1570 0 0 {name=l301 lab=c2ox}
C {devices/lab_pin.sym} 1100 1600 0 0 {name=l302 lab=mb}
C {devices/lab_pin.sym} 1140 1630 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 1140 1600 0 0 {name=l304 lab=vss}
T {Drivers of p2o and p2ob. The 2u/5u output inverter swings 0.5 pF in 1.9 ns at ss_cold (limit 5 ns), leaving room for more wire. Predriver at a fan-out of about 3} 0 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MPo2o1 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.57p ad=0.57p ps=3.76u pd=3.76u}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l305 lab=vdd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l306 lab=t2o}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l307 lab=o2oh}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 1800 0 0 {name=MNo2o1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.228p ad=0.228p ps=1.96u pd=1.96u}
C {devices/lab_pin.sym} 180 1770 0 0 {name=l309 lab=o2oh}
C {devices/lab_pin.sym} 140 1800 0 0 {name=l310 lab=t2o}
C {devices/lab_pin.sym} 180 1830 0 0 {name=l311 lab=vss}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1800 0 0 {name=MPo2o2 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.9p ad=1.9p ps=10.76u pd=10.76u}
C {devices/lab_pin.sym} 340 1770 0 0 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l314 lab=o2oh}
C {devices/lab_pin.sym} 340 1830 0 0 {name=l315 lab=p2o}
C {devices/lab_pin.sym} 340 1800 0 0 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1800 0 0 {name=MNo2o2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 500 1770 0 0 {name=l317 lab=p2o}
C {devices/lab_pin.sym} 460 1800 0 0 {name=l318 lab=o2oh}
C {devices/lab_pin.sym} 500 1830 0 0 {name=l319 lab=vss}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1800 0 0 {name=MPb2o1 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.57p ad=0.57p ps=3.76u pd=3.76u}
C {devices/lab_pin.sym} 660 1770 0 0 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l322 lab=c2o}
C {devices/lab_pin.sym} 660 1830 0 0 {name=l323 lab=b2oh}
C {devices/lab_pin.sym} 660 1800 0 0 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=MNb2o1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.228p ad=0.228p ps=1.96u pd=1.96u}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l325 lab=b2oh}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l326 lab=c2o}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l327 lab=vss}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l328 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1800 0 0 {name=MPb2o2 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.9p ad=1.9p ps=10.76u pd=10.76u}
C {devices/lab_pin.sym} 980 1770 0 0 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l330 lab=b2oh}
C {devices/lab_pin.sym} 980 1830 0 0 {name=l331 lab=p2ob}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1800 0 0 {name=MNb2o2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 1140 1770 0 0 {name=l333 lab=p2ob}
C {devices/lab_pin.sym} 1100 1800 0 0 {name=l334 lab=b2oh}
C {devices/lab_pin.sym} 1140 1830 0 0 {name=l335 lab=vss}
C {devices/lab_pin.sym} 1140 1800 0 0 {name=l336 lab=vss}
