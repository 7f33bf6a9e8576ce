v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TWO-ISLAND FDNR: SWITCHES AND BUFFER} -1100 -760 0 0 0.4 0.4 {}
T {The capacitor arrays sit outside this cell: CR rb-u (bottom on u), Cd I-vcm, Cj J-vcm, C2 t-g (bottom on g), ChI hIt-hIb, Cv vt-vb, ChJ hJ-vcm.} -1100 -710 0 0 0.2 0.2 {}
T {Order in a period: p1, g1a, g1b, p2, g2b. u follows bin; bin sits on J in p1 and on I in p2, and is precharged before each join.} -1100 -685 0 0 0.2 0.2 {}
C {devices/iopin.sym} -1100 -600 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} -1100 -570 0 0 {name=p2 lab=p1}
C {devices/iopin.sym} -1100 -540 0 0 {name=p3 lab=p1b}
C {devices/iopin.sym} -1100 -510 0 0 {name=p4 lab=p2}
C {devices/iopin.sym} -1100 -480 0 0 {name=p5 lab=p2b}
C {devices/iopin.sym} -1100 -450 0 0 {name=p6 lab=g1a}
C {devices/iopin.sym} -1100 -420 0 0 {name=p7 lab=g1ab}
C {devices/iopin.sym} -1100 -390 0 0 {name=p8 lab=g1b}
C {devices/iopin.sym} -1100 -360 0 0 {name=p9 lab=g1bb}
C {devices/iopin.sym} -1100 -330 0 0 {name=p10 lab=g2b}
C {devices/iopin.sym} -1100 -300 0 0 {name=p11 lab=g2bb}
C {devices/iopin.sym} -1100 -270 0 0 {name=p12 lab=irs}
C {devices/iopin.sym} -1100 -240 0 0 {name=p13 lab=irsb}
C {devices/iopin.sym} -1100 -210 0 0 {name=p14 lab=jrs}
C {devices/iopin.sym} -1100 -180 0 0 {name=p15 lab=jrsb}
C {devices/iopin.sym} -1100 -150 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} -1100 -120 0 0 {name=p17 lab=vss}

T {BUFFER} -620 -460 0 0 0.3 0.3 {}
C {beafil_ampi.sym} -500 -300 0 0 {name=XA}
T {unity gain: inn on u} -420 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -480 -380 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -520 -380 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -520 -220 0 0 {name=l3 lab=vss}
N -580 -340 -700 -340 {lab=bin}
N -700 -340 -700 350 {lab=bin}
N -580 -260 -640 -260 {lab=u}
N -640 -260 -640 230 {lab=u}
N -400 -300 -400 230 {lab=u}

T {RAILS} -980 120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -800 150 0 0 {name=p18 lab=node}
C {devices/iopin.sym} -800 190 0 0 {name=p19 lab=rb}
C {devices/iopin.sym} -800 230 0 0 {name=p20 lab=u}
C {devices/iopin.sym} -800 270 0 0 {name=p21 lab=I}
C {devices/iopin.sym} -800 310 0 0 {name=p22 lab=J}
C {devices/lab_pin.sym} -800 350 0 0 {name=l4 lab=bin}
C {devices/iopin.sym} -800 390 0 0 {name=p23 lab=t}
C {devices/iopin.sym} -800 430 0 0 {name=p24 lab=g}
C {devices/iopin.sym} -800 470 0 0 {name=p25 lab=hIt}
C {devices/iopin.sym} -800 510 0 0 {name=p26 lab=hIb}
C {devices/iopin.sym} -800 550 0 0 {name=p27 lab=vt}
C {devices/iopin.sym} -800 590 0 0 {name=p28 lab=vb}
C {devices/iopin.sym} -800 630 0 0 {name=p29 lab=hJ}
C {devices/iopin.sym} -800 670 0 0 {name=p30 lab=vcm}
N -800 150 3900 150 {lab=node}
N -800 190 3900 190 {lab=rb}
N -800 230 3900 230 {lab=u}
N -800 270 3900 270 {lab=I}
N -800 310 3900 310 {lab=J}
N -800 350 3900 350 {lab=bin}
N -800 390 3900 390 {lab=t}
N -800 430 3900 430 {lab=g}
N -800 470 3900 470 {lab=hIt}
N -800 510 3900 510 {lab=hIb}
N -800 550 3900 550 {lab=vt}
N -800 590 3900 590 {lab=vb}
N -800 630 3900 630 {lab=hJ}
N -800 670 3900 670 {lab=vcm}

T {PHASE 1} -100 -160 0 0 0.3 0.3 {}
T {CR charges from the node against u = VJ; min switches, 39 ns with 5.8 pF at ss_cold} -100 -130 0 0 0.18 0.18 {}
C {beafil_tg.sym} 0 0 0 0 {name=XS1}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l5 lab=p1}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l6 lab=p1b}
C {devices/lab_pin.sym} -20 50 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 50 0 0 {name=l8 lab=vss}
N -60 0 -60 190 {lab=rb}
N 60 0 60 150 {lab=node}
C {beafil_tg.sym} 200 0 0 0 {name=XS3}
T {gate only: smallest} 150 -100 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l9 lab=p1}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l10 lab=p1b}
C {devices/lab_pin.sym} 180 50 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 50 0 0 {name=l12 lab=vss}
N 140 0 140 350 {lab=bin}
N 260 0 260 310 {lab=J}
C {beafil_tg.sym} 400 0 0 0 {name=XS4}
T {C2 empties into J: two in parallel} 350 -100 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l13 lab=p1}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l14 lab=p1b}
C {devices/lab_pin.sym} 380 50 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 420 50 0 0 {name=l16 lab=vss}
N 340 0 340 390 {lab=t}
N 460 0 460 310 {lab=J}
N 340 390 340 800 {lab=t}
N 460 310 460 800 {lab=J}
C {beafil_tg.sym} 400 800 0 0 {name=XS4B}
C {devices/lab_pin.sym} 380 750 0 0 {name=l13b lab=p1}
C {devices/lab_pin.sym} 420 750 0 0 {name=l14b lab=p1b}
C {devices/lab_pin.sym} 380 850 0 0 {name=l15b lab=vdd}
C {devices/lab_pin.sym} 420 850 0 0 {name=l16b lab=vss}
T {S4's second half: one alone leaves 1e-3 of the step at the end of p1 at ss_cold, a wide one puts the loss at ff_hot over 0.2 %} 250 900 0 0 0.18 0.18 {}
C {beafil_tgw.sym} 600 0 0 0 {name=XS5}
T {g meets driven nodes only: wide} 550 -100 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l17 lab=p1}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l18 lab=p1b}
C {devices/lab_pin.sym} 580 50 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 620 50 0 0 {name=l20 lab=vss}
N 540 0 540 430 {lab=g}
N 660 0 660 230 {lab=u}
C {beafil_tg.sym} 800 0 0 0 {name=XQ9}
T {ChJ samples VJ} 760 -100 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l21 lab=p1}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l22 lab=p1b}
C {devices/lab_pin.sym} 780 50 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 820 50 0 0 {name=l24 lab=vss}
N 740 0 740 630 {lab=hJ}
N 860 0 860 230 {lab=u}

T {GAP AFTER PHASE 1} 900 -160 0 0 0.3 0.3 {}
T {g1a: bin to vcm, Cv stores the offset; g1b: ChI stacked on Cv precharges bin to VI} 900 -130 0 0 0.18 0.18 {}
C {beafil_tg.sym} 1000 0 0 0 {name=XQ3}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l25 lab=g1a}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l26 lab=g1ab}
C {devices/lab_pin.sym} 980 50 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l28 lab=vss}
N 940 0 940 350 {lab=bin}
N 1060 0 1060 670 {lab=vcm}
C {beafil_tg.sym} 1200 0 0 0 {name=XQ4}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l29 lab=g1a}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l30 lab=g1ab}
C {devices/lab_pin.sym} 1180 50 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l32 lab=vss}
N 1140 0 1140 550 {lab=vt}
N 1260 0 1260 230 {lab=u}
C {beafil_tg.sym} 1400 0 0 0 {name=XQ5}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l33 lab=g1a}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l34 lab=g1ab}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l36 lab=vss}
N 1340 0 1340 590 {lab=vb}
N 1460 0 1460 670 {lab=vcm}
C {beafil_tg.sym} 1600 0 0 0 {name=XQ6}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l37 lab=g1b}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=l38 lab=g1bb}
C {devices/lab_pin.sym} 1580 50 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1620 50 0 0 {name=l40 lab=vss}
N 1540 0 1540 550 {lab=vt}
N 1660 0 1660 670 {lab=vcm}
C {beafil_tg.sym} 1800 0 0 0 {name=XQ7}
C {devices/lab_pin.sym} 1780 -50 0 0 {name=l41 lab=g1b}
C {devices/lab_pin.sym} 1820 -50 0 0 {name=l42 lab=g1bb}
C {devices/lab_pin.sym} 1780 50 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1820 50 0 0 {name=l44 lab=vss}
N 1740 0 1740 590 {lab=vb}
N 1860 0 1860 510 {lab=hIb}
C {beafil_tg.sym} 2000 0 0 0 {name=XQ8}
T {bin moves 24 fF only: 0.2 ns} 1950 -100 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=l45 lab=g1b}
C {devices/lab_pin.sym} 2020 -50 0 0 {name=l46 lab=g1bb}
C {devices/lab_pin.sym} 1980 50 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2020 50 0 0 {name=l48 lab=vss}
N 1940 0 1940 470 {lab=hIt}
N 2060 0 2060 350 {lab=bin}

T {PHASE 2} 2100 -160 0 0 0.3 0.3 {}
T {CR empties into I; C2 samples u against vcm; S8 wide, C2 14.5 pF through S8 and S9 in 67 ns at ss_cold} 2100 -130 0 0 0.18 0.18 {}
C {beafil_tg.sym} 2200 0 0 0 {name=XS6}
T {rb stray costs loss: small} 2150 -100 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 2180 -50 0 0 {name=l49 lab=p2}
C {devices/lab_pin.sym} 2220 -50 0 0 {name=l50 lab=p2b}
C {devices/lab_pin.sym} 2180 50 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 2220 50 0 0 {name=l52 lab=vss}
N 2140 0 2140 190 {lab=rb}
N 2260 0 2260 270 {lab=I}
C {beafil_tg.sym} 2400 0 0 0 {name=XS7}
C {devices/lab_pin.sym} 2380 -50 0 0 {name=l53 lab=p2}
C {devices/lab_pin.sym} 2420 -50 0 0 {name=l54 lab=p2b}
C {devices/lab_pin.sym} 2380 50 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2420 50 0 0 {name=l56 lab=vss}
N 2340 0 2340 350 {lab=bin}
N 2460 0 2460 270 {lab=I}
C {beafil_tgw.sym} 2600 0 0 0 {name=XS8}
C {devices/lab_pin.sym} 2580 -50 0 0 {name=l57 lab=p2}
C {devices/lab_pin.sym} 2620 -50 0 0 {name=l58 lab=p2b}
C {devices/lab_pin.sym} 2580 50 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2620 50 0 0 {name=l60 lab=vss}
N 2540 0 2540 390 {lab=t}
N 2660 0 2660 230 {lab=u}
C {beafil_tgw.sym} 2800 0 0 0 {name=XS9}
C {devices/lab_pin.sym} 2780 -50 0 0 {name=l61 lab=p2}
C {devices/lab_pin.sym} 2820 -50 0 0 {name=l62 lab=p2b}
C {devices/lab_pin.sym} 2780 50 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2820 50 0 0 {name=l64 lab=vss}
N 2740 0 2740 430 {lab=g}
N 2860 0 2860 670 {lab=vcm}
C {beafil_tg.sym} 3000 0 0 0 {name=XQ1}
T {ChI samples VI + vos} 2950 -100 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 2980 -50 0 0 {name=l65 lab=p2}
C {devices/lab_pin.sym} 3020 -50 0 0 {name=l66 lab=p2b}
C {devices/lab_pin.sym} 2980 50 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 3020 50 0 0 {name=l68 lab=vss}
N 2940 0 2940 470 {lab=hIt}
N 3060 0 3060 230 {lab=u}
C {beafil_tg.sym} 3200 0 0 0 {name=XQ2}
C {devices/lab_pin.sym} 3180 -50 0 0 {name=l69 lab=p2}
C {devices/lab_pin.sym} 3220 -50 0 0 {name=l70 lab=p2b}
C {devices/lab_pin.sym} 3180 50 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 3220 50 0 0 {name=l72 lab=vss}
N 3140 0 3140 510 {lab=hIb}
N 3260 0 3260 670 {lab=vcm}

T {GAP AFTER PHASE 2} 3300 -160 0 0 0.3 0.3 {}
C {beafil_tg.sym} 3400 0 0 0 {name=XQ10}
T {bin to VJ from ChJ} 3350 -100 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 3380 -50 0 0 {name=l73 lab=g2b}
C {devices/lab_pin.sym} 3420 -50 0 0 {name=l74 lab=g2bb}
C {devices/lab_pin.sym} 3380 50 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 3420 50 0 0 {name=l76 lab=vss}
N 3340 0 3340 630 {lab=hJ}
N 3460 0 3460 350 {lab=bin}

T {PRECHARGE} 3500 -160 0 0 0.3 0.3 {}
T {irs: I to vcm while the phases are stopped; jrs: J to vcm in g2b while they run, so I settles at the offset state} 3500 -130 0 0 0.18 0.18 {}
C {beafil_tg.sym} 3600 0 0 0 {name=XR1}
C {devices/lab_pin.sym} 3580 -50 0 0 {name=l77 lab=irs}
C {devices/lab_pin.sym} 3620 -50 0 0 {name=l78 lab=irsb}
C {devices/lab_pin.sym} 3580 50 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 3620 50 0 0 {name=l80 lab=vss}
N 3540 0 3540 270 {lab=I}
N 3660 0 3660 670 {lab=vcm}
C {beafil_tg.sym} 3800 0 0 0 {name=XD1}
C {devices/lab_pin.sym} 3780 -50 0 0 {name=l81 lab=jrs}
C {devices/lab_pin.sym} 3820 -50 0 0 {name=l82 lab=jrsb}
C {devices/lab_pin.sym} 3780 50 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 3820 50 0 0 {name=l84 lab=vss}
N 3740 0 3740 310 {lab=J}
N 3860 0 3860 670 {lab=vcm}

T {WIRE ESTIMATES} 3950 120 0 0 0.3 0.3 {}
C {devices/capa.sym} 4100 380 0 0 {name=Cwbin m=1 value=5f}
T {gate wire} 4130 370 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 4100 350 0 0 {name=l85 lab=bin}
C {devices/lab_pin.sym} 4100 410 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 4300 380 0 0 {name=Cwt m=1 value=2f}
T {top plate of C2} 4330 370 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 4300 350 0 0 {name=l87 lab=t}
C {devices/lab_pin.sym} 4300 410 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 4500 380 0 0 {name=Cwrb m=1 value=2f}
T {top plate of CR} 4530 370 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 4500 350 0 0 {name=l89 lab=rb}
C {devices/lab_pin.sym} 4500 410 0 0 {name=l90 lab=vss}
C {devices/capa.sym} 4700 380 0 0 {name=Cwu m=1 value=20f}
T {buffer output runs to every array} 4730 370 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 4700 350 0 0 {name=l91 lab=u}
C {devices/lab_pin.sym} 4700 410 0 0 {name=l92 lab=vss}
C {devices/capa.sym} 4900 380 0 0 {name=CwI m=1 value=10f}
C {devices/lab_pin.sym} 4900 350 0 0 {name=l93 lab=I}
C {devices/lab_pin.sym} 4900 410 0 0 {name=l94 lab=vss}
C {devices/capa.sym} 5100 380 0 0 {name=CwJ m=1 value=10f}
C {devices/lab_pin.sym} 5100 350 0 0 {name=l95 lab=J}
C {devices/lab_pin.sym} 5100 410 0 0 {name=l96 lab=vss}
