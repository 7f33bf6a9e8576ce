v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rppd above rhigh makes the divider ratio follow the NMOS threshold over temperature and corner.} -300 -120 0 0 0.2 0.2 {}
T {rstn is driven from ready, the complement of force, so it stays low while vdd is absent.} -300 -95 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vddd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=force}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=rstn}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=7259.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=upper}
T {3.7 MOhm} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 0 0 0 {name=R2 w=0.5e-6 l=419.41e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l3 lab=upper}
C {devices/lab_pin.sym} 260 30 0 0 {name=l4 lab=tap}
T {1.2 MOhm} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 0 0 0 {name=R3 w=0.5e-6 l=473.53e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=tap}
C {devices/lab_pin.sym} 520 30 0 0 {name=l6 lab=lower}
T {1.4 MOhm, trip near 2.6 V} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 0 0 0 {name=R4 w=0.5e-6 l=30.44e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l7 lab=lower}
C {devices/lab_pin.sym} 780 30 0 0 {name=l8 lab=vss}
T {90 kOhm, 160 mV of hysteresis} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MNhys l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l9 lab=lower}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 lab=force}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {shorts R4 while force is high} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MNdet l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l13 lab=vdd_low}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l14 lab=tap}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l16 lab=vss}
T {trips at its threshold} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MPdet l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 20 190 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 20 250 0 0 {name=l19 lab=vdd_low}
C {devices/lab_pin.sym} 20 220 0 0 {name=l20 lab=vdd}
T {about 0.3 uA pull-up} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 220 0 0 {name=MNvddok l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 280 190 0 0 {name=l21 lab=vdd_ok}
C {devices/lab_pin.sym} 240 220 0 0 {name=l22 lab=vdd_low}
C {devices/lab_pin.sym} 280 250 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 280 220 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 220 0 0 {name=MPvddok l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.228p ad=0.228p ps=1.96u pd=1.96u}
C {devices/lab_pin.sym} 540 190 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 500 220 0 0 {name=l26 lab=vdd_low}
C {devices/lab_pin.sym} 540 250 0 0 {name=l27 lab=vdd_ok}
C {devices/lab_pin.sym} 540 220 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 220 0 0 {name=MNddd l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 800 190 0 0 {name=l29 lab=vddd_low}
C {devices/lab_pin.sym} 760 220 0 0 {name=l30 lab=vddd}
C {devices/lab_pin.sym} 800 250 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 800 220 0 0 {name=l32 lab=vss}
T {long L puts the trip near 0.9 V} 820 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 220 0 0 {name=MPddd l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l35 lab=vddd_low}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l36 lab=vdd}
T {about 0.3 uA pull-up} 1080 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 220 0 0 {name=MPhys l=130u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l38 lab=vddd_ok}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l39 lab=vddd_low}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l40 lab=vdd}
T {adds 80 mV of hysteresis} 1340 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MNvdddok l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 20 410 0 0 {name=l41 lab=vddd_ok}
C {devices/lab_pin.sym} -20 440 0 0 {name=l42 lab=vddd_low}
C {devices/lab_pin.sym} 20 470 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 440 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 440 0 0 {name=MPvdddok l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.228p ad=0.228p ps=1.96u pd=1.96u}
C {devices/lab_pin.sym} 280 410 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 240 440 0 0 {name=l46 lab=vddd_low}
C {devices/lab_pin.sym} 280 470 0 0 {name=l47 lab=vddd_ok}
C {devices/lab_pin.sym} 280 440 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 440 0 0 {name=MNq1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 540 410 0 0 {name=l49 lab=fault}
C {devices/lab_pin.sym} 500 440 0 0 {name=l50 lab=vdd_ok}
C {devices/lab_pin.sym} 540 470 0 0 {name=l51 lab=stack}
C {devices/lab_pin.sym} 540 440 0 0 {name=l52 lab=vss}
T {NAND of both detectors} 560 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 440 0 0 {name=MNq2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 800 410 0 0 {name=l53 lab=stack}
C {devices/lab_pin.sym} 760 440 0 0 {name=l54 lab=vddd_ok}
C {devices/lab_pin.sym} 800 470 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 800 440 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 440 0 0 {name=MPq1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 1060 410 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l58 lab=vdd_ok}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l59 lab=fault}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 440 0 0 {name=MPq2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 1320 410 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l62 lab=vddd_ok}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l63 lab=fault}
C {devices/lab_pin.sym} 1320 440 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=MPdly l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 20 630 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 660 0 0 {name=l66 lab=fault}
C {devices/lab_pin.sym} 20 690 0 0 {name=l67 lab=release}
C {devices/lab_pin.sym} 20 660 0 0 {name=l68 lab=vdd}
T {slow charge, a few us of release delay} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 660 0 0 {name=MNdly l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 280 630 0 0 {name=l69 lab=release}
C {devices/lab_pin.sym} 240 660 0 0 {name=l70 lab=fault}
C {devices/lab_pin.sym} 280 690 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 280 660 0 0 {name=l72 lab=vss}
T {fast discharge} 300 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 660 0 0 {name=Cdly model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 630 0 0 {name=l73 lab=release}
C {devices/lab_pin.sym} 520 690 0 0 {name=l74 lab=vss}
T {0.6 pF, bottom plate on vss} 560 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 660 0 0 {name=MNforce l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 800 630 0 0 {name=l75 lab=force}
C {devices/lab_pin.sym} 760 660 0 0 {name=l76 lab=release}
C {devices/lab_pin.sym} 800 690 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 800 660 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 660 0 0 {name=MPforce l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l80 lab=release}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l81 lab=force}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 660 0 0 {name=MNready l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l83 lab=ready}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l84 lab=force}
C {devices/lab_pin.sym} 1320 690 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1320 660 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=MPready l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} 20 850 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} -20 880 0 0 {name=l88 lab=force}
C {devices/lab_pin.sym} 20 910 0 0 {name=l89 lab=ready}
C {devices/lab_pin.sym} 20 880 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 880 0 0 {name=MNrstnpre l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 280 850 0 0 {name=l91 lab=rstn_pre}
C {devices/lab_pin.sym} 240 880 0 0 {name=l92 lab=ready}
C {devices/lab_pin.sym} 280 910 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 280 880 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 880 0 0 {name=MPrstnpre l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 540 850 0 0 {name=l95 lab=vddd}
C {devices/lab_pin.sym} 500 880 0 0 {name=l96 lab=ready}
C {devices/lab_pin.sym} 540 910 0 0 {name=l97 lab=rstn_pre}
C {devices/lab_pin.sym} 540 880 0 0 {name=l98 lab=vddd}
T {strong pull-up, see note} 560 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 880 0 0 {name=MNkeep l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 800 850 0 0 {name=l99 lab=ready}
C {devices/lab_pin.sym} 760 880 0 0 {name=l100 lab=rstn_pre}
C {devices/lab_pin.sym} 800 910 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 800 880 0 0 {name=l102 lab=vss}
T {holds ready low with vdd absent} 820 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 880 0 0 {name=MNrstn l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l103 lab=rstn}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l104 lab=rstn_pre}
C {devices/lab_pin.sym} 1060 910 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l106 lab=vss}
T {strong pull-down, see note} 1080 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 880 0 0 {name=MPrstn l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} 1320 850 0 0 {name=l107 lab=vddd}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l108 lab=rstn_pre}
C {devices/lab_pin.sym} 1320 910 0 0 {name=l109 lab=rstn}
C {devices/lab_pin.sym} 1320 880 0 0 {name=l110 lab=vddd}
