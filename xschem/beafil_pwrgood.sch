v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {POWER-GOOD, VDD DOMAIN} -700 -560 0 0 0.4 0.4 {}
T {force is high while vdd is below its trip or vddd is low; rstn is the complement of force, shifted down to vddd.
rppd above rhigh makes the divider ratio follow the NMOS threshold over temperature and corner.
rstn is driven from ready, the complement of force, so it stays low while vdd is absent.} -700 -520 0 0 0.2 0.2 {}
T {OPERATING POINT, tt (vdd 3.3 V, vddd 1.2 V, 27 C), bench ls_pwrgood_op
vddd present: 1.09 uA from vdd, of which divider 0.49 uA, MPdet 0.30 uA, MPddd 0.30 uA
top 3.297 V, upper 1.477 V, tap 0.806 V, lower 0.049 V
vdd_low 0.01 V, vddd_low 0.05 V, release 3.3 V, force 0 V, rstn 1.2 V
vddd at 0: 1.5 pA from vdd; top and tap 0 V, vdd_low and vddd_low 3.3 V, force 3.3 V} -700 460 0 0 0.2 0.2 {}
C {devices/iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 400 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -700 340 0 0 {name=p3 lab=vddd}
C {devices/iopin.sym} 820 -340 0 0 {name=p4 lab=force}
C {devices/iopin.sym} 1300 -180 0 0 {name=p5 lab=rstn}
N -700 -400 920 -400 {lab=vdd}
N -700 400 1220 400 {lab=vss}
N -700 340 -200 340 {lab=vddd}
N -200 340 -200 260 {}
N -200 260 -160 260 {}

T {DIVIDER} -700 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 -330 0 0 {name=MPen l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {devices/lab_pin.sym} -640 -330 0 0 {name=l1 lab=vddd_low}
T {MPen: opens the divider and so idles
the vdd detector while vddd is low, when
force is high anyway; 1 um by 0.5 um
drops 2.7 mV at tt} -560 -350 0 0 0.2 0.2 {}
N -600 -330 -600 -360 {}
N -600 -360 -600 -400 {}
C {sg13g2_pr/rppd.sym} -600 -240 0 0 {name=R1 w=0.5e-6 l=7259.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R1: 3.7 MOhm} -580 -250 0 0 0.2 0.2 {}
N -600 -300 -600 -270 {}
C {sg13g2_pr/rhigh.sym} -600 -140 0 0 {name=R2 w=0.5e-6 l=419.41e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {R2: 1.2 MOhm} -580 -150 0 0 0.2 0.2 {}
N -600 -210 -600 -170 {}
N -600 -110 -600 -60 {}
N -600 -60 -600 -10 {}
C {sg13g2_pr/rhigh.sym} -600 20 0 0 {name=R3 w=0.5e-6 l=473.53e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {R3: 1.4 MOhm, trip near 2.6 V} -580 10 0 0 0.2 0.2 {}
N -600 50 -600 80 {}
N -600 80 -600 110 {}
C {sg13g2_pr/rhigh.sym} -600 140 0 0 {name=R4 w=0.5e-6 l=30.44e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {R4: 90 kOhm, shorted while
force is high, for hysteresis} -690 200 0 0 0.2 0.2 {}
N -600 170 -600 400 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -480 110 0 0 {name=MNhys l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {devices/lab_pin.sym} -500 110 0 0 {name=l2 lab=force}
T {MNhys: small switch,
shorts R4 while force is high} -440 130 0 0 0.2 0.2 {}
N -600 80 -460 80 {}
N -460 110 -460 140 {}
N -460 140 -460 400 {}
C {devices/lab_wire.sym} -520 -60 0 0 {name=l3 lab=tap}
C {devices/lab_wire.sym} -600 -190 0 0 {name=l4 lab=upper}
C {devices/lab_wire.sym} -530 80 0 0 {name=l5 lab=lower}
C {devices/lab_wire.sym} -600 -285 0 0 {name=l6 lab=top}

T {VDD DETECTOR} -400 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -300 0 0 {name=MPdet l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} -400 -300 0 0 {name=l7 lab=vss}
T {MPdet: 0.3 um by 100 um,
0.30 uA pull-up at tt} -340 -320 0 0 0.2 0.2 {}
N -360 -300 -360 -330 {}
N -360 -330 -360 -400 {}
N -360 -270 -360 -210 {}
N -360 -210 -360 -150 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 -120 0 0 {name=MNdet l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
T {MNdet: 1 um by 1 um,
trips at its threshold} -340 -90 0 0 0.2 0.2 {}
N -600 -60 -420 -60 {}
N -420 -60 -420 -120 {}
N -420 -120 -400 -120 {}
N -360 -120 -360 -90 {}
N -360 -90 -360 400 {}
C {devices/lab_wire.sym} -320 -210 0 0 {name=l8 lab=vdd_low}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 -260 0 0 {name=MPvddok l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.228p ad=0.228p ps=1.96u pd=1.96u}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 -160 0 0 {name=MNvddok l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
N -280 -260 -280 -160 {}
N -360 -210 -280 -210 {}
N -240 -230 -240 -210 {}
N -240 -210 -240 -190 {}
N -240 -260 -240 -290 {}
N -240 -290 -240 -400 {}
N -240 -160 -240 -130 {}
N -240 -130 -240 400 {}
C {devices/lab_wire.sym} -200 -210 0 0 {name=l9 lab=vdd_ok}
N -240 -210 280 -210 {}

T {VDDD DETECTOR} -200 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 80 0 0 {name=MPddd l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {devices/lab_pin.sym} -160 80 0 0 {name=l10 lab=vss}
T {MPddd: 0.3 um by 100 um,
0.30 uA pull-up at tt} -300 110 0 0 0.2 0.2 {}
N -120 80 -120 50 {}
N -120 50 -120 -400 {}
N -120 110 -120 170 {}
N -120 170 -120 230 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 80 0 0 {name=MPhys l=130u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
T {MPhys: 130 um long,
adds hysteresis} -10 110 0 0 0.2 0.2 {}
N 0 80 0 50 {}
N 0 50 0 -400 {}
N 0 110 0 170 {}
N 0 170 -120 170 {}
N -40 80 -40 10 {}
N -40 10 180 10 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 260 0 0 {name=MNddd l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
T {MNddd: 4 um long puts the trip
between the 0.7 V dip and 1.08 V} -100 280 0 0 0.2 0.2 {}
N -120 260 -120 290 {}
N -120 290 -120 400 {}
C {devices/lab_wire.sym} 40 170 0 0 {name=l11 lab=vddd_low}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 60 0 0 {name=MPvdddok l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.228p ad=0.228p ps=1.96u pd=1.96u}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 260 0 0 {name=MNvdddok l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
N 100 60 100 260 {}
N 0 170 100 170 {}
N 140 90 140 170 {}
N 140 170 140 230 {}
N 140 60 140 30 {}
N 140 30 140 -400 {}
N 140 260 140 290 {}
N 140 290 140 400 {}
N 140 170 180 170 {}
N 180 10 180 170 {}
N 180 20 280 20 {}
C {devices/lab_wire.sym} 230 20 0 0 {name=l12 lab=vddd_ok}
T {small inverters into the NAND} -200 -40 0 0 0.2 0.2 {}

T {NAND OF BOTH DETECTORS} 260 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -260 0 0 {name=MPq1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -260 0 0 {name=MPq2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MNq1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 20 0 0 {name=MNq2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
T {small gate, drives
MPdly and MNdly} 340 60 0 0 0.2 0.2 {}
N 280 -260 280 -100 {}
N 320 -260 320 -290 {}
N 320 -290 320 -400 {}
N 440 -260 440 -290 {}
N 440 -290 440 -400 {}
N 320 -230 320 -180 {}
N 440 -230 440 -180 {}
N 440 -180 320 -180 {}
N 320 -180 320 -130 {}
N 320 -70 320 -10 {}
N 320 -100 360 -100 {}
N 360 -100 360 400 {}
N 320 20 320 50 {}
N 320 50 320 400 {}
N 260 20 260 -160 {}
N 260 -160 380 -160 {}
N 380 -160 380 -260 {}
N 380 -260 400 -260 {}
C {devices/lab_wire.sym} 490 -180 0 0 {name=l13 lab=fault}
C {devices/lab_wire.sym} 320 -40 0 0 {name=l14 lab=stack}

T {RELEASE DELAY} 540 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -260 0 0 {name=MPdly l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -100 0 0 {name=MNdly l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/cap_cmim.sym} 660 -120 0 0 {name=Cdly model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {MPdly: 100 um long, charges Cdly slowly,
so force falls 3.4 us after vdd reaches
90% at tt (supply_order_blocks);
MNdly: 1 um, fast discharge;
Cdly: 20 um square, 0.6 pF,
bottom plate on vss} 600 -40 0 0 0.2 0.2 {}
N 540 -260 540 -100 {}
N 440 -180 540 -180 {}
N 580 -260 580 -290 {}
N 580 -290 580 -400 {}
N 580 -230 580 -180 {}
N 580 -180 580 -130 {}
N 580 -100 580 -70 {}
N 580 -70 580 400 {}
N 580 -180 660 -180 {}
N 660 -180 660 -150 {}
N 660 -90 660 400 {}
C {devices/lab_wire.sym} 620 -180 0 0 {name=l15 lab=release}

T {OUTPUTS} 740 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -260 0 0 {name=MPforce l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -100 0 0 {name=MNforce l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
T {MPforce 2 um, MNforce 1 um: force
drives the four level shifters' force
inputs, MNhys and the ready inverter} 700 140 0 0 0.2 0.2 {}
N 740 -260 740 -100 {}
N 660 -180 740 -180 {}
N 780 -260 780 -290 {}
N 780 -290 780 -400 {}
N 780 -230 780 -180 {}
N 780 -180 780 -130 {}
N 780 -100 780 -70 {}
N 780 -70 780 400 {}
N 820 -180 820 -340 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -260 0 0 {name=MPready l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=MNready l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
N 880 -260 880 -100 {}
N 780 -180 880 -180 {}
N 920 -260 920 -290 {}
N 920 -290 920 -400 {}
N 920 -230 920 -180 {}
N 920 -180 920 -130 {}
N 920 -100 920 -70 {}
N 920 -70 920 400 {}
C {devices/lab_wire.sym} 990 -180 0 0 {name=l16 lab=ready}

N 1000 -340 1220 -340 {}
C {devices/lab_pin.sym} 1000 -340 0 0 {name=l17 lab=vddd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -260 0 0 {name=MPrstnpre l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -100 0 0 {name=MNrstnpre l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
N 1020 -260 1020 -100 {}
N 920 -180 1020 -180 {}
N 1060 -260 1060 -290 {}
N 1060 -290 1060 -340 {}
N 1060 -230 1060 -180 {}
N 1060 -180 1060 -130 {}
N 1060 -100 1060 -70 {}
N 1060 -70 1060 400 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 60 0 1 {name=MNkeep l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
N 960 -180 960 30 {}
N 1000 60 1120 60 {}
N 1120 60 1120 -180 {}
N 1060 -180 1120 -180 {}
N 960 60 960 90 {}
N 960 90 960 400 {}
C {devices/lab_wire.sym} 1140 -180 0 0 {name=l18 lab=rstn_pre}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -260 0 0 {name=MPrstn l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=MNrstn l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
N 1180 -260 1180 -100 {}
N 1120 -180 1180 -180 {}
N 1220 -260 1220 -290 {}
N 1220 -290 1220 -340 {}
N 1220 -230 1220 -180 {}
N 1220 -180 1220 -130 {}
N 1220 -100 1220 -70 {}
N 1220 -70 1220 400 {}
N 1220 -180 1300 -180 {}
T {rstnpre and rstn run on vddd and are skewed:
MPrstnpre and MNrstn are 2 um, MNrstnpre and
MPrstn 0.3 um, so rstn stays low until ready is
well above the inverters' middle.
MNkeep: 0.3 um by 2 um, holds ready low while
vdd is absent} 900 140 0 0 0.2 0.2 {}
