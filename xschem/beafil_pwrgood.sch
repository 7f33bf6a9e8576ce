v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {POWER-GOOD} -80 -560 0 0 0.4 0.4 {}
T {force holds bias off, the phases off and precharge on while vdd is below its release point or vddd is low.
rstn is driven from ready, the complement of force, so it stays low while vdd is absent.} -80 -520 0 0 0.2 0.2 {}
T {VDD DETECTOR} -80 -400 0 0 0.3 0.3 {}
T {VDDD DETECTOR} 540 -400 0 0 0.3 0.3 {}
T {NAND AND RELEASE DELAY} 920 -400 0 0 0.3 0.3 {}
T {OUTPUTS} 1420 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -80 380 0 0 {name=p1 lab=vddd}
T {RELEASE, bench pwrgood_release, vdd ramped at 1 V/ms, bench/pwrgood_grid.toml
force falls at 2.34 V at tt and 27 C, 2.79 V with ss MOS at -40 C and 1.81 V with ff MOS at 85 C,
within 5 mV at any resistor corner and either end of vddd; it rises again 0.14 to 0.18 V lower} -240 440 0 0 0.2 0.2 {}
C {devices/iopin.sym} 1500 0 0 0 {name=p2 lab=force}
C {devices/iopin.sym} 1920 0 0 0 {name=p3 lab=rstn}
C {devices/iopin.sym} -240 -300 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -80 300 0 0 {name=p5 lab=vss}
N -240 -300 1640 -300 {lab=vdd}
N -80 300 1900 300 {lab=vss}
C {sg13g2_pr/rhigh.sym} -200 -270 0 0 {name=R1 w=0.5e-6 l=825.29e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -200 -200 0 0 {name=R2 w=0.5e-6 l=825.29e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -200 -130 0 0 {name=R3 w=0.5e-6 l=825.29e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R4 w=0.5e-6 l=838.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R5 w=0.5e-6 l=67.65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {2.44 MOhm each} -360 -210 0 0 0.2 0.2 {}
T {2.48 MOhm, tap at 0.253 of vdd while force is high} 20 -20 0 0 0.2 0.2 {}
T {0.2 MOhm, lifts the tap by 6 % once released} 20 180 0 0 0.2 0.2 {}
T {near-equal segments of one resistor type, so the ratio
is the same at every resistor corner} -360 -60 0 0 0.2 0.2 {}
N -200 -240 -200 -230 {}
N -200 -170 -200 -160 {}
N -200 -100 0 -100 {lab=tap}
N 0 -100 0 -30 {lab=tap}
N 0 30 0 100 {lab=lower}
N 0 100 0 170 {lab=lower}
N 0 230 0 300 {lab=vss}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l1 lab=tap}
C {devices/lab_pin.sym} 0 100 0 0 {name=l2 lab=lower}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 130 0 0 {name=MNhys l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
T {shorts R5 while force is high} 60 240 0 0 0.2 0.2 {}
N 0 100 140 100 {lab=lower}
N 140 160 140 300 {lab=vss}
N 140 130 160 130 {lab=vss}
N 160 130 160 300 {lab=vss}
C {devices/lab_pin.sym} 100 130 0 0 {name=l3 lab=force}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 130 0 0 {name=MNdet l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
T {trips near its threshold; a longer
channel spreads the release more
over temperature} 300 180 0 0 0.2 0.2 {}
N 0 -100 220 -100 {lab=tap}
N 220 -100 220 130 {lab=tap}
N 220 130 240 130 {lab=tap}
N 280 160 280 300 {lab=vss}
N 280 130 300 130 {lab=vss}
N 300 130 300 300 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -140 0 0 {name=MPdet l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
T {about 0.3 uA pull-up} 300 -200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 240 -140 0 0 {name=l4 lab=vss}
N 280 -300 280 -170 {lab=vdd}
N 280 -140 300 -140 {lab=vdd}
N 300 -140 300 -300 {lab=vdd}
N 280 -110 280 0 {lab=vdd_low}
N 280 0 280 100 {lab=vdd_low}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=vdd_low}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 130 0 0 {name=MNvddok l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -140 0 0 {name=MPvddok l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.228p ad=0.228p ps=1.96u pd=1.96u}
N 280 0 380 0 {lab=vdd_low}
N 380 -140 380 0 {lab=vdd_low}
N 380 0 380 130 {lab=vdd_low}
N 420 -110 420 0 {lab=vdd_ok}
N 420 0 420 100 {lab=vdd_ok}
N 420 0 470 0 {lab=vdd_ok}
C {devices/lab_pin.sym} 470 0 0 1 {name=l6 lab=vdd_ok}
N 420 -300 420 -170 {lab=vdd}
N 420 -140 440 -140 {lab=vdd}
N 440 -140 440 -300 {lab=vdd}
N 420 160 420 300 {lab=vss}
N 420 130 440 130 {lab=vss}
N 440 130 440 300 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 130 0 0 {name=MNddd l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
T {long L puts the trip near 0.9 V} 600 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 130 0 0 {name=l7 lab=vddd}
N 580 160 580 300 {lab=vss}
N 580 130 600 130 {lab=vss}
N 600 130 600 300 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -140 0 0 {name=MPddd l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
T {about 0.3 uA pull-up} 480 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 -140 0 0 {name=l8 lab=vss}
N 580 -300 580 -170 {lab=vdd}
N 580 -140 600 -140 {lab=vdd}
N 600 -140 600 -300 {lab=vdd}
N 580 -110 580 0 {lab=vddd_low}
N 580 0 580 100 {lab=vddd_low}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -140 0 0 {name=MPhys l=130u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
T {adds 80 mV of hysteresis} 640 -200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 -140 0 0 {name=l9 lab=vddd_ok}
N 700 -300 700 -170 {lab=vdd}
N 700 -140 720 -140 {lab=vdd}
N 720 -140 720 -300 {lab=vdd}
N 700 -110 700 0 {lab=vddd_low}
N 580 0 700 0 {lab=vddd_low}
N 700 0 800 0 {lab=vddd_low}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=vddd_low}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 130 0 0 {name=MNvdddok l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -140 0 0 {name=MPvdddok l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.228p ad=0.228p ps=1.96u pd=1.96u}
N 800 -140 800 0 {lab=vddd_low}
N 800 0 800 130 {lab=vddd_low}
N 840 -110 840 0 {lab=vddd_ok}
N 840 0 840 100 {lab=vddd_ok}
N 840 0 880 0 {lab=vddd_ok}
C {devices/lab_pin.sym} 880 0 0 1 {name=l11 lab=vddd_ok}
N 840 -300 840 -170 {lab=vdd}
N 840 -140 860 -140 {lab=vdd}
N 860 -140 860 -300 {lab=vdd}
N 840 160 840 300 {lab=vss}
N 840 130 860 130 {lab=vss}
N 860 130 860 300 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 100 0 0 {name=MNq1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=MNq2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -140 0 0 {name=MPq1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -140 0 0 {name=MPq2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
T {NAND of both detectors} 1020 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 940 -140 0 0 {name=l12 lab=vdd_ok}
N 940 -140 940 100 {lab=vdd_ok}
C {devices/lab_pin.sym} 940 200 0 0 {name=l13 lab=vddd_ok}
C {devices/lab_pin.sym} 1060 -140 0 0 {name=l14 lab=vddd_ok}
N 980 130 980 150 {lab=stack}
N 980 150 980 170 {lab=stack}
C {devices/lab_pin.sym} 980 150 0 1 {name=l15 lab=stack}
N 980 -110 980 0 {lab=fault}
N 980 0 980 70 {lab=fault}
N 1100 -110 1100 0 {lab=fault}
N 980 0 1100 0 {lab=fault}
N 1100 0 1180 0 {lab=fault}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=fault}
N 980 -300 980 -170 {lab=vdd}
N 980 -140 1000 -140 {lab=vdd}
N 1000 -140 1000 -300 {lab=vdd}
N 1100 -300 1100 -170 {lab=vdd}
N 1100 -140 1120 -140 {lab=vdd}
N 1120 -140 1120 -300 {lab=vdd}
N 980 100 1000 100 {lab=vss}
N 1000 100 1000 200 {lab=vss}
N 1000 200 1000 300 {lab=vss}
N 980 200 1000 200 {lab=vss}
N 980 230 980 300 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -140 0 0 {name=MPdly l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
T {slow charge, a few us of release delay} 1240 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 130 0 0 {name=MNdly l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
T {fast discharge} 1140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 130 0 0 {name=Cdly model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF, bottom plate on vss} 1260 200 0 0 0.2 0.2 {}
N 1180 -140 1180 0 {lab=fault}
N 1180 0 1180 130 {lab=fault}
N 1220 -110 1220 0 {lab=release}
N 1220 0 1220 100 {lab=release}
N 1220 0 1320 0 {lab=release}
N 1320 0 1320 100 {lab=release}
N 1320 0 1420 0 {lab=release}
N 1320 160 1320 300 {lab=vss}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l17 lab=release}
N 1220 -300 1220 -170 {lab=vdd}
N 1220 -140 1240 -140 {lab=vdd}
N 1240 -140 1240 -300 {lab=vdd}
N 1220 160 1220 300 {lab=vss}
N 1220 130 1240 130 {lab=vss}
N 1240 130 1240 300 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 130 0 0 {name=MNforce l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -140 0 0 {name=MPforce l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
N 1420 -140 1420 0 {lab=release}
N 1420 0 1420 130 {lab=release}
N 1460 -110 1460 0 {lab=force}
N 1460 0 1460 100 {lab=force}
N 1460 0 1500 0 {lab=force}
N 1500 0 1540 0 {lab=force}
N 1460 -300 1460 -170 {lab=vdd}
N 1460 -140 1480 -140 {lab=vdd}
N 1480 -140 1480 -300 {lab=vdd}
N 1460 160 1460 300 {lab=vss}
N 1460 130 1480 130 {lab=vss}
N 1480 130 1480 300 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 130 0 0 {name=MNready l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.19p ad=0.19p ps=1.76u pd=1.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -140 0 0 {name=MPready l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.38p ad=0.38p ps=2.76u pd=2.76u}
N 1540 -140 1540 0 {lab=force}
N 1540 0 1540 130 {lab=force}
N 1580 -110 1580 0 {lab=ready}
N 1580 0 1580 100 {lab=ready}
N 1580 0 1640 0 {lab=ready}
N 1640 0 1680 0 {lab=ready}
C {devices/lab_pin.sym} 1640 0 0 0 {name=l18 lab=ready}
N 1580 -300 1580 -170 {lab=vdd}
N 1580 -140 1600 -140 {lab=vdd}
N 1600 -140 1600 -300 {lab=vdd}
N 1580 160 1580 300 {lab=vss}
N 1580 130 1600 130 {lab=vss}
N 1600 130 1600 300 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 130 0 0 {name=MNrstnpre l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -140 0 0 {name=MPrstnpre l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
T {strong, so rstn_pre rises on vddd alone while vdd is absent} 1700 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 230 0 0 {name=MNkeep l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
T {holds ready low with vdd absent} 1560 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l19 lab=rstn_pre}
N 1640 0 1640 180 {lab=ready}
N 1640 180 1660 180 {lab=ready}
N 1660 180 1660 200 {lab=ready}
N 1660 260 1660 300 {lab=vss}
N 1660 230 1680 230 {lab=vss}
N 1680 230 1680 300 {lab=vss}
N 1680 -140 1680 0 {lab=ready}
N 1680 0 1680 130 {lab=ready}
N 1720 -110 1720 0 {lab=rstn_pre}
N 1720 0 1720 100 {lab=rstn_pre}
N 1720 0 1820 0 {lab=rstn_pre}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l20 lab=rstn_pre}
N 1720 -200 1880 -200 {lab=vddd}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l21 lab=vddd}
N 1720 -200 1720 -170 {lab=vddd}
N 1720 -140 1740 -140 {lab=vddd}
N 1740 -140 1740 -200 {lab=vddd}
N 1720 160 1720 300 {lab=vss}
N 1720 130 1740 130 {lab=vss}
N 1740 130 1740 300 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 130 0 0 {name=MNrstn l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.76p ad=0.76p ps=4.76u pd=4.76u}
T {strong, so rstn is held low from vddd while vdd is absent} 1780 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -140 0 0 {name=MPrstn l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.114p ad=0.114p ps=1.36u pd=1.36u}
N 1820 -140 1820 0 {lab=rstn_pre}
N 1820 0 1820 130 {lab=rstn_pre}
N 1860 -110 1860 0 {lab=rstn}
N 1860 0 1860 100 {lab=rstn}
N 1860 0 1920 0 {lab=rstn}
N 1860 -200 1860 -170 {lab=vddd}
N 1860 -140 1880 -140 {lab=vddd}
N 1880 -140 1880 -200 {lab=vddd}
N 1860 160 1860 300 {lab=vss}
N 1860 130 1880 130 {lab=vss}
N 1880 130 1880 300 {lab=vss}
