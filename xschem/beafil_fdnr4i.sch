v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen_fdnri.tcl from the first-cut values; edit the script, not this file} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=node}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=ibias}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=p1}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=p1b}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=p2}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=p2b}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=g1a}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=g1ab}
C {devices/iopin.sym} -400 70 0 0 {name=p10 lab=g1b}
C {devices/iopin.sym} -400 100 0 0 {name=p11 lab=g1bb}
C {devices/iopin.sym} -400 130 0 0 {name=p12 lab=g2b}
C {devices/iopin.sym} -400 160 0 0 {name=p13 lab=g2bb}
C {devices/iopin.sym} -400 190 0 0 {name=p14 lab=irs}
C {devices/iopin.sym} -400 220 0 0 {name=p15 lab=irsb}
C {devices/iopin.sym} -400 250 0 0 {name=p16 lab=jrs}
C {devices/iopin.sym} -400 280 0 0 {name=p17 lab=jrsb}
C {devices/iopin.sym} -400 310 0 0 {name=p18 lab=vdd}
C {devices/iopin.sym} -400 340 0 0 {name=p19 lab=vss}
C {beafil_fdnri.sym} 0 0 0 0 {name=XN}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 lab=node}
C {devices/lab_pin.sym} -100 40 0 0 {name=l2 lab=rb}
C {devices/lab_pin.sym} -100 80 0 0 {name=l3 lab=u}
C {devices/lab_pin.sym} -100 120 0 0 {name=l4 lab=I}
C {devices/lab_pin.sym} -100 160 0 0 {name=l5 lab=J}
C {devices/lab_pin.sym} -100 200 0 0 {name=l6 lab=t}
C {devices/lab_pin.sym} -100 240 0 0 {name=l7 lab=g}
C {devices/lab_pin.sym} -100 280 0 0 {name=l8 lab=hIt}
C {devices/lab_pin.sym} -100 320 0 0 {name=l9 lab=hIb}
C {devices/lab_pin.sym} -100 360 0 0 {name=l10 lab=vt}
C {devices/lab_pin.sym} -100 400 0 0 {name=l11 lab=vb}
C {devices/lab_pin.sym} -100 440 0 0 {name=l12 lab=hJ}
C {devices/lab_pin.sym} -100 480 0 0 {name=l13 lab=vcm}
C {devices/lab_pin.sym} -100 520 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 100 0 0 0 {name=l15 lab=p1}
C {devices/lab_pin.sym} 100 40 0 0 {name=l16 lab=p1b}
C {devices/lab_pin.sym} 100 80 0 0 {name=l17 lab=p2}
C {devices/lab_pin.sym} 100 120 0 0 {name=l18 lab=p2b}
C {devices/lab_pin.sym} 100 160 0 0 {name=l19 lab=g1a}
C {devices/lab_pin.sym} 100 200 0 0 {name=l20 lab=g1ab}
C {devices/lab_pin.sym} 100 240 0 0 {name=l21 lab=g1b}
C {devices/lab_pin.sym} 100 280 0 0 {name=l22 lab=g1bb}
C {devices/lab_pin.sym} 100 320 0 0 {name=l23 lab=g2b}
C {devices/lab_pin.sym} 100 360 0 0 {name=l24 lab=g2bb}
C {devices/lab_pin.sym} 100 400 0 0 {name=l25 lab=irs}
C {devices/lab_pin.sym} 100 440 0 0 {name=l26 lab=irsb}
C {devices/lab_pin.sym} 100 480 0 0 {name=l27 lab=jrs}
C {devices/lab_pin.sym} 100 520 0 0 {name=l28 lab=jrsb}
C {devices/lab_pin.sym} 100 560 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 100 600 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=CCR_0 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 0 {name=l31 lab=rb}
C {devices/lab_pin.sym} 400 130 0 0 {name=l32 lab=u}
C {sg13g2_pr/cap_cmim.sym} 460 100 0 0 {name=CCR_1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 70 0 0 {name=l33 lab=rb}
C {devices/lab_pin.sym} 460 130 0 0 {name=l34 lab=u}
C {sg13g2_pr/cap_cmim.sym} 520 100 0 0 {name=CCR_2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l35 lab=rb}
C {devices/lab_pin.sym} 520 130 0 0 {name=l36 lab=u}
C {sg13g2_pr/cap_cmim.sym} 580 100 0 0 {name=CCR_trim model=cap_cmim w=13.598e-6 l=13.598e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 70 0 0 {name=l37 lab=rb}
C {devices/lab_pin.sym} 580 130 0 0 {name=l38 lab=u}
C {devices/capa.sym} 640 100 0 0 {name=CwbCR m=1 value=20.9f}
C {devices/lab_pin.sym} 640 70 0 0 {name=l39 lab=u}
C {devices/lab_pin.sym} 640 130 0 0 {name=l40 lab=vss}
T {CR 2.089 pF: 3 units + trim 13.598 um} 400 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CCd_0 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 0 {name=l41 lab=I}
C {devices/lab_pin.sym} 400 330 0 0 {name=l42 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 460 300 0 0 {name=CCd_1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 270 0 0 {name=l43 lab=I}
C {devices/lab_pin.sym} 460 330 0 0 {name=l44 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 520 300 0 0 {name=CCd_2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l45 lab=I}
C {devices/lab_pin.sym} 520 330 0 0 {name=l46 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 580 300 0 0 {name=CCd_3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 270 0 0 {name=l47 lab=I}
C {devices/lab_pin.sym} 580 330 0 0 {name=l48 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 640 300 0 0 {name=CCd_4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 270 0 0 {name=l49 lab=I}
C {devices/lab_pin.sym} 640 330 0 0 {name=l50 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=CCd_5 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 0 {name=l51 lab=I}
C {devices/lab_pin.sym} 700 330 0 0 {name=l52 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 760 300 0 0 {name=CCd_6 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 270 0 0 {name=l53 lab=I}
C {devices/lab_pin.sym} 760 330 0 0 {name=l54 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 820 300 0 0 {name=CCd_7 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l55 lab=I}
C {devices/lab_pin.sym} 820 330 0 0 {name=l56 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 880 300 0 0 {name=CCd_8 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 270 0 0 {name=l57 lab=I}
C {devices/lab_pin.sym} 880 330 0 0 {name=l58 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 940 300 0 0 {name=CCd_9 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 270 0 0 {name=l59 lab=I}
C {devices/lab_pin.sym} 940 330 0 0 {name=l60 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=CCd_10 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l61 lab=I}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l62 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1060 300 0 0 {name=CCd_11 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l63 lab=I}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l64 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1120 300 0 0 {name=CCd_12 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l65 lab=I}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l66 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1180 300 0 0 {name=CCd_13 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 270 0 0 {name=l67 lab=I}
C {devices/lab_pin.sym} 1180 330 0 0 {name=l68 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1240 300 0 0 {name=CCd_14 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 270 0 0 {name=l69 lab=I}
C {devices/lab_pin.sym} 1240 330 0 0 {name=l70 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1300 300 0 0 {name=CCd_15 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l71 lab=I}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l72 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1360 300 0 0 {name=CCd_16 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 270 0 0 {name=l73 lab=I}
C {devices/lab_pin.sym} 1360 330 0 0 {name=l74 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1420 300 0 0 {name=CCd_17 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l75 lab=I}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l76 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1480 300 0 0 {name=CCd_18 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 270 0 0 {name=l77 lab=I}
C {devices/lab_pin.sym} 1480 330 0 0 {name=l78 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1540 300 0 0 {name=CCd_trim model=cap_cmim w=17.757e-6 l=17.757e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 270 0 0 {name=l79 lab=I}
C {devices/lab_pin.sym} 1540 330 0 0 {name=l80 lab=vcm}
C {devices/capa.sym} 1600 300 0 0 {name=CwbCd m=1 value=119.4f}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l81 lab=vcm}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l82 lab=vss}
T {Cd 11.937 pF: 19 units + trim 17.757 um} 400 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=CCj_0 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 470 0 0 {name=l83 lab=J}
C {devices/lab_pin.sym} 400 530 0 0 {name=l84 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 460 500 0 0 {name=CCj_1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 470 0 0 {name=l85 lab=J}
C {devices/lab_pin.sym} 460 530 0 0 {name=l86 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 520 500 0 0 {name=CCj_2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 0 {name=l87 lab=J}
C {devices/lab_pin.sym} 520 530 0 0 {name=l88 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 580 500 0 0 {name=CCj_3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 470 0 0 {name=l89 lab=J}
C {devices/lab_pin.sym} 580 530 0 0 {name=l90 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 640 500 0 0 {name=CCj_4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 470 0 0 {name=l91 lab=J}
C {devices/lab_pin.sym} 640 530 0 0 {name=l92 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 700 500 0 0 {name=CCj_5 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 470 0 0 {name=l93 lab=J}
C {devices/lab_pin.sym} 700 530 0 0 {name=l94 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 760 500 0 0 {name=CCj_6 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 470 0 0 {name=l95 lab=J}
C {devices/lab_pin.sym} 760 530 0 0 {name=l96 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 820 500 0 0 {name=CCj_7 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l97 lab=J}
C {devices/lab_pin.sym} 820 530 0 0 {name=l98 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 880 500 0 0 {name=CCj_8 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 470 0 0 {name=l99 lab=J}
C {devices/lab_pin.sym} 880 530 0 0 {name=l100 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 940 500 0 0 {name=CCj_9 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 470 0 0 {name=l101 lab=J}
C {devices/lab_pin.sym} 940 530 0 0 {name=l102 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 0 {name=CCj_10 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l103 lab=J}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l104 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1060 500 0 0 {name=CCj_11 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l105 lab=J}
C {devices/lab_pin.sym} 1060 530 0 0 {name=l106 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1120 500 0 0 {name=CCj_12 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l107 lab=J}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l108 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1180 500 0 0 {name=CCj_13 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 470 0 0 {name=l109 lab=J}
C {devices/lab_pin.sym} 1180 530 0 0 {name=l110 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1240 500 0 0 {name=CCj_14 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 470 0 0 {name=l111 lab=J}
C {devices/lab_pin.sym} 1240 530 0 0 {name=l112 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1300 500 0 0 {name=CCj_15 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l113 lab=J}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l114 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1360 500 0 0 {name=CCj_16 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 470 0 0 {name=l115 lab=J}
C {devices/lab_pin.sym} 1360 530 0 0 {name=l116 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1420 500 0 0 {name=CCj_17 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l117 lab=J}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l118 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1480 500 0 0 {name=CCj_18 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 470 0 0 {name=l119 lab=J}
C {devices/lab_pin.sym} 1480 530 0 0 {name=l120 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1540 500 0 0 {name=CCj_trim model=cap_cmim w=17.757e-6 l=17.757e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 470 0 0 {name=l121 lab=J}
C {devices/lab_pin.sym} 1540 530 0 0 {name=l122 lab=vcm}
C {devices/capa.sym} 1600 500 0 0 {name=CwbCj m=1 value=119.4f}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l123 lab=vcm}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l124 lab=vss}
T {Cj 11.937 pF: 19 units + trim 17.757 um} 400 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 700 0 0 {name=CC2_0 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 670 0 0 {name=l125 lab=t}
C {devices/lab_pin.sym} 400 730 0 0 {name=l126 lab=g}
C {sg13g2_pr/cap_cmim.sym} 460 700 0 0 {name=CC2_1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 670 0 0 {name=l127 lab=t}
C {devices/lab_pin.sym} 460 730 0 0 {name=l128 lab=g}
C {sg13g2_pr/cap_cmim.sym} 520 700 0 0 {name=CC2_2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 0 {name=l129 lab=t}
C {devices/lab_pin.sym} 520 730 0 0 {name=l130 lab=g}
C {sg13g2_pr/cap_cmim.sym} 580 700 0 0 {name=CC2_3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 670 0 0 {name=l131 lab=t}
C {devices/lab_pin.sym} 580 730 0 0 {name=l132 lab=g}
C {sg13g2_pr/cap_cmim.sym} 640 700 0 0 {name=CC2_4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 670 0 0 {name=l133 lab=t}
C {devices/lab_pin.sym} 640 730 0 0 {name=l134 lab=g}
C {sg13g2_pr/cap_cmim.sym} 700 700 0 0 {name=CC2_5 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 670 0 0 {name=l135 lab=t}
C {devices/lab_pin.sym} 700 730 0 0 {name=l136 lab=g}
C {sg13g2_pr/cap_cmim.sym} 760 700 0 0 {name=CC2_6 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 670 0 0 {name=l137 lab=t}
C {devices/lab_pin.sym} 760 730 0 0 {name=l138 lab=g}
C {sg13g2_pr/cap_cmim.sym} 820 700 0 0 {name=CC2_7 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l139 lab=t}
C {devices/lab_pin.sym} 820 730 0 0 {name=l140 lab=g}
C {sg13g2_pr/cap_cmim.sym} 880 700 0 0 {name=CC2_8 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 670 0 0 {name=l141 lab=t}
C {devices/lab_pin.sym} 880 730 0 0 {name=l142 lab=g}
C {sg13g2_pr/cap_cmim.sym} 940 700 0 0 {name=CC2_9 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 670 0 0 {name=l143 lab=t}
C {devices/lab_pin.sym} 940 730 0 0 {name=l144 lab=g}
C {sg13g2_pr/cap_cmim.sym} 1000 700 0 0 {name=CC2_10 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l145 lab=t}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l146 lab=g}
C {sg13g2_pr/cap_cmim.sym} 1060 700 0 0 {name=CC2_11 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l147 lab=t}
C {devices/lab_pin.sym} 1060 730 0 0 {name=l148 lab=g}
C {sg13g2_pr/cap_cmim.sym} 1120 700 0 0 {name=CC2_12 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l149 lab=t}
C {devices/lab_pin.sym} 1120 730 0 0 {name=l150 lab=g}
C {sg13g2_pr/cap_cmim.sym} 1180 700 0 0 {name=CC2_13 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 670 0 0 {name=l151 lab=t}
C {devices/lab_pin.sym} 1180 730 0 0 {name=l152 lab=g}
C {sg13g2_pr/cap_cmim.sym} 1240 700 0 0 {name=CC2_14 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 670 0 0 {name=l153 lab=t}
C {devices/lab_pin.sym} 1240 730 0 0 {name=l154 lab=g}
C {sg13g2_pr/cap_cmim.sym} 1300 700 0 0 {name=CC2_15 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 670 0 0 {name=l155 lab=t}
C {devices/lab_pin.sym} 1300 730 0 0 {name=l156 lab=g}
C {sg13g2_pr/cap_cmim.sym} 1360 700 0 0 {name=CC2_16 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 670 0 0 {name=l157 lab=t}
C {devices/lab_pin.sym} 1360 730 0 0 {name=l158 lab=g}
C {sg13g2_pr/cap_cmim.sym} 1420 700 0 0 {name=CC2_17 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l159 lab=t}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l160 lab=g}
C {sg13g2_pr/cap_cmim.sym} 1480 700 0 0 {name=CC2_18 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 670 0 0 {name=l161 lab=t}
C {devices/lab_pin.sym} 1480 730 0 0 {name=l162 lab=g}
C {sg13g2_pr/cap_cmim.sym} 1540 700 0 0 {name=CC2_trim model=cap_cmim w=17.757e-6 l=17.757e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 670 0 0 {name=l163 lab=t}
C {devices/lab_pin.sym} 1540 730 0 0 {name=l164 lab=g}
C {devices/capa.sym} 1600 700 0 0 {name=CwbC2 m=1 value=119.4f}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l165 lab=g}
C {devices/lab_pin.sym} 1600 730 0 0 {name=l166 lab=vss}
T {C2 11.937 pF: 19 units + trim 17.757 um} 400 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=CChI_0 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 0 {name=l167 lab=hIt}
C {devices/lab_pin.sym} 400 930 0 0 {name=l168 lab=hIb}
C {sg13g2_pr/cap_cmim.sym} 460 900 0 0 {name=CChI_trim model=cap_cmim w=16.211e-6 l=16.211e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 870 0 0 {name=l169 lab=hIt}
C {devices/lab_pin.sym} 460 930 0 0 {name=l170 lab=hIb}
C {devices/capa.sym} 520 900 0 0 {name=CwbChI m=1 value=10.0f}
C {devices/lab_pin.sym} 520 870 0 0 {name=l171 lab=hIb}
C {devices/lab_pin.sym} 520 930 0 0 {name=l172 lab=vss}
T {ChI 1.000 pF: 1 units + trim 16.211 um} 400 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1100 0 0 {name=CCv_0 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l173 lab=vt}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l174 lab=vb}
C {sg13g2_pr/cap_cmim.sym} 460 1100 0 0 {name=CCv_trim model=cap_cmim w=16.211e-6 l=16.211e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1070 0 0 {name=l175 lab=vt}
C {devices/lab_pin.sym} 460 1130 0 0 {name=l176 lab=vb}
C {devices/capa.sym} 520 1100 0 0 {name=CwbCv m=1 value=10.0f}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l177 lab=vb}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l178 lab=vss}
T {Cv 1.000 pF: 1 units + trim 16.211 um} 400 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1300 0 0 {name=CChJ_0 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1270 0 0 {name=l179 lab=hJ}
C {devices/lab_pin.sym} 400 1330 0 0 {name=l180 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 460 1300 0 0 {name=CChJ_trim model=cap_cmim w=16.211e-6 l=16.211e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1270 0 0 {name=l181 lab=hJ}
C {devices/lab_pin.sym} 460 1330 0 0 {name=l182 lab=vcm}
C {devices/capa.sym} 520 1300 0 0 {name=CwbChJ m=1 value=10.0f}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l183 lab=vcm}
C {devices/lab_pin.sym} 520 1330 0 0 {name=l184 lab=vss}
T {ChJ 1.000 pF: 1 units + trim 16.211 um} 400 1230 0 0 0.2 0.2 {}
