v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=clk}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=run}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=p1}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=p1b}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=p2}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=p2b}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNclkb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=clkb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {small, drives one NAND} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MPclkb l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=clkb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MNa1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=set1}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=stack1a}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {NAND3 of clock, run and other phase off} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MNb1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=stack1a}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=run}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=stack1b}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MNc1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=stack1b}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=off2}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MPa1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=set1}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MPb1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 20 190 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=run}
C {devices/lab_pin.sym} 20 250 0 0 {name=l27 lab=set1}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 220 0 0 {name=MPc1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 280 190 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 240 220 0 0 {name=l30 lab=off2}
C {devices/lab_pin.sym} 280 250 0 0 {name=l31 lab=set1}
C {devices/lab_pin.sym} 280 220 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 220 0 0 {name=MNslow1a l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 540 190 0 0 {name=l33 lab=slow1}
C {devices/lab_pin.sym} 500 220 0 0 {name=l34 lab=set1}
C {devices/lab_pin.sym} 540 250 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 540 220 0 0 {name=l36 lab=vss}
T {long L and 54 fF set about 25 ns of non-overlap} 560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 220 0 0 {name=MPslow1a l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 800 190 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 760 220 0 0 {name=l38 lab=set1}
C {devices/lab_pin.sym} 800 250 0 0 {name=l39 lab=slow1}
C {devices/lab_pin.sym} 800 220 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 220 0 0 {name=MNslow1b l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l41 lab=late1}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l42 lab=slow1}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 220 0 0 {name=MPslow1b l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l46 lab=slow1}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l47 lab=late1}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=C1a model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 410 0 0 {name=l49 lab=slow1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l50 lab=vss}
T {bottom plate on vss} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 440 0 0 {name=C1b model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 410 0 0 {name=l51 lab=late1}
C {devices/lab_pin.sym} 260 470 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 440 0 0 {name=MNpre1a l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.456p ad=0.456p ps=3.16u pd=3.16u}
C {devices/lab_pin.sym} 540 410 0 0 {name=l53 lab=pre1b}
C {devices/lab_pin.sym} 500 440 0 0 {name=l54 lab=late1}
C {devices/lab_pin.sym} 540 470 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 540 440 0 0 {name=l56 lab=vss}
T {taper into the drivers} 560 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 440 0 0 {name=MPpre1a l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.14p ad=1.14p ps=6.76u pd=6.76u}
C {devices/lab_pin.sym} 800 410 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 760 440 0 0 {name=l58 lab=late1}
C {devices/lab_pin.sym} 800 470 0 0 {name=l59 lab=pre1b}
C {devices/lab_pin.sym} 800 440 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 440 0 0 {name=MNpre1b l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.456p ad=0.456p ps=3.16u pd=3.16u}
C {devices/lab_pin.sym} 1060 410 0 0 {name=l61 lab=pre1}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l62 lab=pre1b}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 440 0 0 {name=MPpre1b l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.14p ad=1.14p ps=6.76u pd=6.76u}
C {devices/lab_pin.sym} 1320 410 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l66 lab=pre1b}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l67 lab=pre1}
C {devices/lab_pin.sym} 1320 440 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MNout1b l=0.45u w=4.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.71p ad=1.71p ps=9.76u pd=9.76u}
C {devices/lab_pin.sym} 20 630 0 0 {name=l69 lab=p1b}
C {devices/lab_pin.sym} -20 660 0 0 {name=l70 lab=pre1b}
C {devices/lab_pin.sym} 20 690 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 660 0 0 {name=l72 lab=vss}
T {edges below 4 ns into 2 pF at ss_cold} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 660 0 0 {name=MPout1b l=0.4u w=11u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.18p ad=4.18p ps=22.76u pd=22.76u}
C {devices/lab_pin.sym} 280 630 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 240 660 0 0 {name=l74 lab=pre1b}
C {devices/lab_pin.sym} 280 690 0 0 {name=l75 lab=p1b}
C {devices/lab_pin.sym} 280 660 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 660 0 0 {name=MNout1 l=0.45u w=4.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.71p ad=1.71p ps=9.76u pd=9.76u}
C {devices/lab_pin.sym} 540 630 0 0 {name=l77 lab=p1}
C {devices/lab_pin.sym} 500 660 0 0 {name=l78 lab=pre1}
C {devices/lab_pin.sym} 540 690 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 540 660 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 660 0 0 {name=MPout1 l=0.4u w=11u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.18p ad=4.18p ps=22.76u pd=22.76u}
C {devices/lab_pin.sym} 800 630 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 760 660 0 0 {name=l82 lab=pre1}
C {devices/lab_pin.sym} 800 690 0 0 {name=l83 lab=p1}
C {devices/lab_pin.sym} 800 660 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 660 0 0 {name=MNoff1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l85 lab=off1}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l86 lab=p1}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l88 lab=vss}
T {senses the later output of the phase} 1080 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 660 0 0 {name=MPoff1 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.228p ad=0.228p ps=1.96u pd=1.96u}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l90 lab=p1}
C {devices/lab_pin.sym} 1320 690 0 0 {name=l91 lab=off1}
C {devices/lab_pin.sym} 1320 660 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MNa2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 20 850 0 0 {name=l93 lab=set2}
C {devices/lab_pin.sym} -20 880 0 0 {name=l94 lab=clkb}
C {devices/lab_pin.sym} 20 910 0 0 {name=l95 lab=stack2a}
C {devices/lab_pin.sym} 20 880 0 0 {name=l96 lab=vss}
T {NAND3 of clock, run and other phase off} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 880 0 0 {name=MNb2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 280 850 0 0 {name=l97 lab=stack2a}
C {devices/lab_pin.sym} 240 880 0 0 {name=l98 lab=run}
C {devices/lab_pin.sym} 280 910 0 0 {name=l99 lab=stack2b}
C {devices/lab_pin.sym} 280 880 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 880 0 0 {name=MNc2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 540 850 0 0 {name=l101 lab=stack2b}
C {devices/lab_pin.sym} 500 880 0 0 {name=l102 lab=off1}
C {devices/lab_pin.sym} 540 910 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 540 880 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 880 0 0 {name=MPa2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 800 850 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 760 880 0 0 {name=l106 lab=clkb}
C {devices/lab_pin.sym} 800 910 0 0 {name=l107 lab=set2}
C {devices/lab_pin.sym} 800 880 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 880 0 0 {name=MPb2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l110 lab=run}
C {devices/lab_pin.sym} 1060 910 0 0 {name=l111 lab=set2}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 880 0 0 {name=MPc2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 1320 850 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l114 lab=off1}
C {devices/lab_pin.sym} 1320 910 0 0 {name=l115 lab=set2}
C {devices/lab_pin.sym} 1320 880 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MNslow2a l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l117 lab=slow2}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l118 lab=set2}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l120 lab=vss}
T {long L and 54 fF set about 25 ns of non-overlap} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1100 0 0 {name=MPslow2a l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 280 1070 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 240 1100 0 0 {name=l122 lab=set2}
C {devices/lab_pin.sym} 280 1130 0 0 {name=l123 lab=slow2}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1100 0 0 {name=MNslow2b l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 540 1070 0 0 {name=l125 lab=late2}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l126 lab=slow2}
C {devices/lab_pin.sym} 540 1130 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1100 0 0 {name=MPslow2b l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 760 1100 0 0 {name=l130 lab=slow2}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l131 lab=late2}
C {devices/lab_pin.sym} 800 1100 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1040 1100 0 0 {name=C2a model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1070 0 0 {name=l133 lab=slow2}
C {devices/lab_pin.sym} 1040 1130 0 0 {name=l134 lab=vss}
T {bottom plate on vss} 1080 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1100 0 0 {name=C2b model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1070 0 0 {name=l135 lab=late2}
C {devices/lab_pin.sym} 1300 1130 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=MNpre2a l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.456p ad=0.456p ps=3.16u pd=3.16u}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l137 lab=pre2b}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l138 lab=late2}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l140 lab=vss}
T {taper into the drivers} 40 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1320 0 0 {name=MPpre2a l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.14p ad=1.14p ps=6.76u pd=6.76u}
C {devices/lab_pin.sym} 280 1290 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 240 1320 0 0 {name=l142 lab=late2}
C {devices/lab_pin.sym} 280 1350 0 0 {name=l143 lab=pre2b}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1320 0 0 {name=MNpre2b l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.456p ad=0.456p ps=3.16u pd=3.16u}
C {devices/lab_pin.sym} 540 1290 0 0 {name=l145 lab=pre2}
C {devices/lab_pin.sym} 500 1320 0 0 {name=l146 lab=pre2b}
C {devices/lab_pin.sym} 540 1350 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 540 1320 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1320 0 0 {name=MPpre2b l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.14p ad=1.14p ps=6.76u pd=6.76u}
C {devices/lab_pin.sym} 800 1290 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 760 1320 0 0 {name=l150 lab=pre2b}
C {devices/lab_pin.sym} 800 1350 0 0 {name=l151 lab=pre2}
C {devices/lab_pin.sym} 800 1320 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1320 0 0 {name=MNout2b l=0.45u w=4.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.71p ad=1.71p ps=9.76u pd=9.76u}
C {devices/lab_pin.sym} 1060 1290 0 0 {name=l153 lab=p2b}
C {devices/lab_pin.sym} 1020 1320 0 0 {name=l154 lab=pre2b}
C {devices/lab_pin.sym} 1060 1350 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1060 1320 0 0 {name=l156 lab=vss}
T {edges below 4 ns into 2 pF at ss_cold} 1080 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1320 0 0 {name=MPout2b l=0.4u w=11u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.18p ad=4.18p ps=22.76u pd=22.76u}
C {devices/lab_pin.sym} 1320 1290 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1280 1320 0 0 {name=l158 lab=pre2b}
C {devices/lab_pin.sym} 1320 1350 0 0 {name=l159 lab=p2b}
C {devices/lab_pin.sym} 1320 1320 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1540 0 0 {name=MNout2 l=0.45u w=4.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.71p ad=1.71p ps=9.76u pd=9.76u}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l161 lab=p2}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l162 lab=pre2}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1540 0 0 {name=MPout2 l=0.4u w=11u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.18p ad=4.18p ps=22.76u pd=22.76u}
C {devices/lab_pin.sym} 280 1510 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 240 1540 0 0 {name=l166 lab=pre2}
C {devices/lab_pin.sym} 280 1570 0 0 {name=l167 lab=p2}
C {devices/lab_pin.sym} 280 1540 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1540 0 0 {name=MNoff2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 540 1510 0 0 {name=l169 lab=off2}
C {devices/lab_pin.sym} 500 1540 0 0 {name=l170 lab=p2}
C {devices/lab_pin.sym} 540 1570 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 540 1540 0 0 {name=l172 lab=vss}
T {senses the later output of the phase} 560 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1540 0 0 {name=MPoff2 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.228p ad=0.228p ps=1.96u pd=1.96u}
C {devices/lab_pin.sym} 800 1510 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 760 1540 0 0 {name=l174 lab=p2}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l175 lab=off2}
C {devices/lab_pin.sym} 800 1540 0 0 {name=l176 lab=vdd}
