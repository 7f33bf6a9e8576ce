v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -150 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 250 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 0 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} 340 -40 0 0 {name=p4 lab=clk}
C {devices/iopin.sym} 340 -20 0 0 {name=p5 lab=run}
N 0 -150 5300 -150 {}
N 0 250 5300 250 {}
N 80 200 4820 200 {}
T {BIAS INPUT} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 60 0 0 {name=MNdio l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.52p ad=1.52p ps=8.76u pd=8.76u}
T {same as every ramp source, 1:1} 40 300 0 0 0.2 0.2 {}
N 0 0 80 0 {}
N 80 0 120 0 {}
N 120 0 120 30 {}
N 80 0 80 60 {}
N 80 60 80 200 {}
N 120 90 120 250 {}
N 120 60 150 60 {}
N 150 60 150 250 {}
N 120 0 250 0 {}
N 250 0 250 30 {}
N 250 90 250 250 {}
C {sg13g2_pr/cap_cmim.sym} 250 60 0 0 {name=Cnb model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pF, holds nbias while nine ramps switch} 40 325 0 0 0.2 0.2 {}
T {LATE CLOCK EDGE} 420 -260 0 0 0.3 0.3 {}
C {beafil_clkdelay.sym} 500 0 0 0 {name=Xlate}
N 500 -80 500 -150 {}
N 540 80 540 250 {}
N 420 40 420 200 {}
C {sg13g2_pr/cap_cmim.sym} 500 140 0 0 {name=Clate model=cap_cmim w=16.8u l=16.8u m=1 spiceprefix=X}
N 500 80 500 110 {}
N 500 170 500 250 {}
N 340 -40 420 -40 {}
N 340 -20 420 -20 {}
T {sets the p2 to p1 change about G1a/2 after clk rises, so that p1 and p2 stay equal as G1a moves} 380 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -40 0 1 {name=l1 lab=w1}
T {RUN WINDOW OF PHASE 2} 680 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -90 0 0 {name=MPw2a l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -90 0 0 {name=MPw2b l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 10 0 0 {name=MNw2a l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MNw2b l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
N 720 -60 720 -40 {}
N 820 -60 820 -40 {}
N 720 -40 820 -40 {}
N 720 -40 720 -20 {}
N 720 -120 720 -150 {}
N 820 -120 820 -150 {}
N 720 -90 750 -90 {}
N 750 -90 750 -150 {}
N 820 -90 850 -90 {}
N 850 -90 850 -150 {}
N 720 40 720 70 {}
N 720 130 720 250 {}
N 720 10 760 10 {}
N 760 10 760 250 {}
N 720 100 760 100 {}
N 680 -90 680 10 {}
N 580 -20 680 -20 {}
N 680 100 640 100 {}
C {devices/lab_pin.sym} 640 100 0 0 {name=l2 lab=run}
C {devices/lab_pin.sym} 780 -90 0 0 {name=l3 lab=run}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -90 0 0 {name=MPw2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 10 0 0 {name=MNw2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
N 900 -90 900 10 {}
N 820 -40 900 -40 {}
N 940 -60 940 -20 {}
N 940 -120 940 -150 {}
N 940 -90 970 -90 {}
N 970 -90 970 -150 {}
N 940 40 940 250 {}
N 940 10 970 10 {}
N 970 10 970 250 {}
N 940 -40 1120 -40 {}
C {devices/lab_wire.sym} 1050 -40 0 0 {name=l100 lab=w2}
T {GAP AFTER PHASE 1} 1120 -260 0 0 0.3 0.3 {}
C {beafil_clkdelay.sym} 1200 0 0 0 {name=Xp1off}
N 1200 -80 1200 -150 {}
N 1240 80 1240 250 {}
N 1120 40 1120 200 {}
C {sg13g2_pr/cap_cmim.sym} 1200 140 0 0 {name=Cp1off model=cap_cmim w=4.8u l=4.8u m=1 spiceprefix=X}
N 1200 80 1200 110 {}
N 1200 170 1200 250 {}
C {devices/lab_pin.sym} 1120 -20 0 0 {name=l4 lab=p1b}
T {non-overlap, 14 ns at tt} 1120 300 0 0 0.2 0.2 {}
C {beafil_clkdelay.sym} 1500 0 0 0 {name=Xg1atime}
N 1500 -80 1500 -150 {}
N 1540 80 1540 250 {}
N 1420 40 1420 200 {}
C {sg13g2_pr/cap_cmim.sym} 1500 140 0 0 {name=Cg1a model=cap_cmim w=22.9u l=22.9u m=1 spiceprefix=X}
N 1500 80 1500 110 {}
N 1500 170 1500 250 {}
N 1280 -40 1420 -40 {}
N 1420 -40 1420 -20 {}
C {devices/lab_pin.sym} 1280 -40 0 1 {name=l5 lab=s1}
T {G1a, 0.36 us at ss_cold (6.2 buffer time constants)} 1420 330 0 0 0.2 0.2 {}
C {beafil_clkdrive_gap.sym} 1800 0 0 0 {name=Xg1a}
N 1800 -80 1800 -150 {}
N 1840 80 1840 250 {}
N 1580 -20 1720 -20 {}
C {devices/lab_pin.sym} 1720 -40 0 0 {name=l6 lab=s1}
C {devices/lab_pin.sym} 1580 -40 0 1 {name=l7 lab=ta}
N 1880 -40 1940 -40 {}
N 1880 -20 1940 -20 {}
C {devices/iopin.sym} 1940 -40 0 0 {name=p6 lab=g1a}
C {devices/iopin.sym} 1940 -20 0 0 {name=p7 lab=g1ab}
C {beafil_clkdelay.sym} 2200 0 0 0 {name=Xg1aoff}
N 2200 -80 2200 -150 {}
N 2240 80 2240 250 {}
N 2120 40 2120 200 {}
C {sg13g2_pr/cap_cmim.sym} 2200 140 0 0 {name=Cg1aoff model=cap_cmim w=4.8u l=4.8u m=1 spiceprefix=X}
N 2200 80 2200 110 {}
N 2200 170 2200 250 {}
C {devices/lab_pin.sym} 2120 -40 0 0 {name=l8 lab=ta}
C {devices/lab_pin.sym} 2120 -20 0 0 {name=l9 lab=g1ab}
C {beafil_clkdelay.sym} 2500 0 0 0 {name=Xg1btime}
N 2500 -80 2500 -150 {}
N 2540 80 2540 250 {}
N 2420 40 2420 200 {}
C {sg13g2_pr/cap_cmim.sym} 2500 140 0 0 {name=Cg1b model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
N 2500 80 2500 110 {}
N 2500 170 2500 250 {}
N 2280 -40 2420 -40 {}
N 2420 -40 2420 -20 {}
C {devices/lab_pin.sym} 2280 -40 0 1 {name=l10 lab=s2}
T {G1b and G2b, 50 ns at ss_cold} 2420 330 0 0 0.2 0.2 {}
C {beafil_clkdrive_gap.sym} 2800 0 0 0 {name=Xg1b}
N 2800 -80 2800 -150 {}
N 2840 80 2840 250 {}
N 2580 -20 2720 -20 {}
C {devices/lab_pin.sym} 2720 -40 0 0 {name=l11 lab=s2}
C {devices/lab_pin.sym} 2580 -40 0 1 {name=l12 lab=tb}
N 2880 -40 2940 -40 {}
N 2880 -20 2940 -20 {}
C {devices/iopin.sym} 2940 -40 0 0 {name=p8 lab=g1b}
C {devices/iopin.sym} 2940 -20 0 0 {name=p9 lab=g1bb}
C {beafil_clkdelay.sym} 3200 0 0 0 {name=Xg1boff}
N 3200 -80 3200 -150 {}
N 3240 80 3240 250 {}
N 3120 40 3120 200 {}
C {sg13g2_pr/cap_cmim.sym} 3200 140 0 0 {name=Cg1boff model=cap_cmim w=4.8u l=4.8u m=1 spiceprefix=X}
N 3200 80 3200 110 {}
N 3200 170 3200 250 {}
C {devices/lab_pin.sym} 3120 -40 0 0 {name=l13 lab=tb}
C {devices/lab_pin.sym} 3120 -20 0 0 {name=l14 lab=g1bb}
T {PHASE 2} 3420 -260 0 0 0.3 0.3 {}
C {beafil_clkdrive.sym} 3500 0 0 0 {name=Xp2}
N 3500 -80 3500 -150 {}
N 3540 80 3540 250 {}
N 3280 -40 3420 -40 {}
C {devices/lab_pin.sym} 3420 -20 0 0 {name=l15 lab=w2}
N 3580 -40 3640 -40 {}
N 3580 -20 3640 -20 {}
C {devices/iopin.sym} 3640 -40 0 0 {name=p10 lab=p2}
C {devices/iopin.sym} 3640 -20 0 0 {name=p11 lab=p2b}
T {GAP AFTER PHASE 2} 3820 -260 0 0 0.3 0.3 {}
C {beafil_clkdelay.sym} 3900 0 0 0 {name=Xp2off}
N 3900 -80 3900 -150 {}
N 3940 80 3940 250 {}
N 3820 40 3820 200 {}
C {sg13g2_pr/cap_cmim.sym} 3900 140 0 0 {name=Cp2off model=cap_cmim w=4.8u l=4.8u m=1 spiceprefix=X}
N 3900 80 3900 110 {}
N 3900 170 3900 250 {}
C {devices/lab_pin.sym} 3820 -40 0 0 {name=l16 lab=w1}
C {devices/lab_pin.sym} 3820 -20 0 0 {name=l17 lab=p2b}
C {beafil_clkdelay.sym} 4200 0 0 0 {name=Xg2btime}
N 4200 -80 4200 -150 {}
N 4240 80 4240 250 {}
N 4120 40 4120 200 {}
C {sg13g2_pr/cap_cmim.sym} 4200 140 0 0 {name=Cg2b model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
N 4200 80 4200 110 {}
N 4200 170 4200 250 {}
N 3980 -40 4120 -40 {}
N 4120 -40 4120 -20 {}
C {devices/lab_pin.sym} 3980 -40 0 1 {name=l18 lab=s4}
C {beafil_clkdrive_gap.sym} 4500 0 0 0 {name=Xg2b}
N 4500 -80 4500 -150 {}
N 4540 80 4540 250 {}
N 4280 -20 4420 -20 {}
C {devices/lab_pin.sym} 4420 -40 0 0 {name=l19 lab=s4}
C {devices/lab_pin.sym} 4280 -40 0 1 {name=l20 lab=t4}
N 4580 -40 4640 -40 {}
N 4580 -20 4640 -20 {}
C {devices/iopin.sym} 4640 -40 0 0 {name=p12 lab=g2b}
C {devices/iopin.sym} 4640 -20 0 0 {name=p13 lab=g2bb}
C {beafil_clkdelay.sym} 4900 0 0 0 {name=Xg2boff}
N 4900 -80 4900 -150 {}
N 4940 80 4940 250 {}
N 4820 40 4820 200 {}
C {sg13g2_pr/cap_cmim.sym} 4900 140 0 0 {name=Cg2boff model=cap_cmim w=4.8u l=4.8u m=1 spiceprefix=X}
N 4900 80 4900 110 {}
N 4900 170 4900 250 {}
C {devices/lab_pin.sym} 4820 -40 0 0 {name=l21 lab=t4}
C {devices/lab_pin.sym} 4820 -20 0 0 {name=l22 lab=g2bb}
T {PHASE 1} 5120 -260 0 0 0.3 0.3 {}
C {beafil_clkdrive.sym} 5200 0 0 0 {name=Xp1}
N 5200 -80 5200 -150 {}
N 5240 80 5240 250 {}
N 4980 -40 5120 -40 {}
C {devices/lab_pin.sym} 5120 -20 0 0 {name=l23 lab=w1}
N 5280 -40 5340 -40 {}
N 5280 -20 5340 -20 {}
C {devices/iopin.sym} 5340 -40 0 0 {name=p14 lab=p1}
C {devices/iopin.sym} 5340 -20 0 0 {name=p15 lab=p1b}
T {OPERATING POINT, TT} 0 420 0 0 0.3 0.3 {}
T {ibias 5.05 uA into MNdio, nbias 0.82 V; each ramp sinks 5 uA only while its inputs are both high} 0 460 0 0 0.2 0.2 {}
T {31.8 uA average from vdd with the phase and gap lines loaded (2 pF and 0.5 pF each, plus wire)} 0 485 0 0 0.2 0.2 {}
T {Every step after the first in each half period starts from a ramp that waits for the previous line's complement, so no two steps can overlap whatever the corner.} 0 520 0 0 0.2 0.2 {}
