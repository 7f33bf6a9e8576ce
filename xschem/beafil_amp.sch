v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {takes the 5 uA from the bias block} 60 280 0 0 0.2 0.2 {}
T {10 uA at 2x the diode, about 0.4 V of drain left at 1.25 V in (ss_cold)} 360 280 0 0 0.2 0.2 {}
T {weak inversion for gm/Id near 20, long for gain} 260 80 0 0 0.2 0.2 {}
T {matches MINN} 460 80 0 0 0.2 0.2 {}
T {same current density as MDRIVE to avoid systematic offset} 260 -120 0 0 0.2 0.2 {}
T {matches MLOADA} 460 -120 0 0 0.2 0.2 {}
T {50 uA, wide to keep 1/gm near the 1.5k of the load} 860 -120 0 0 0.2 0.2 {}
T {10x the diode, sets the falling slew into 31 pF} 860 280 0 0 0.2 0.2 {}
T {about 4k, puts the zero just past crossover} 660 20 0 0 0.2 0.2 {}
T {1.35 pF for about 6 MHz crossover} 660 180 0 0 0.2 0.2 {}
T {bottom plate estimate} 1160 -120 0 0 0.2 0.2 {}
T {wire estimate} 1160 80 0 0 0.2 0.2 {}
T {wire estimate} 1160 280 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 20 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} -300 60 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MBIAS l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.8p ad=3.8p ps=20.76u pd=20.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MTAIL l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.6p ad=7.6p ps=41.52u pd=41.52u}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MINN l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=15.2p ad=15.2p ps=83.04u pd=83.04u}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MINP l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=15.2p ad=15.2p ps=83.04u pd=83.04u}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MLOADA l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.6p ad=7.6p ps=41.52u pd=41.52u}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MLOADB l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.6p ad=7.6p ps=41.52u pd=41.52u}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=MDRIVE l=0.5u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=76p ad=76p ps=407.6u pd=407.6u}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MSINK l=2u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=38p ad=38p ps=207.6u pd=207.6u}
C {sg13g2_pr/rppd.sym} 600 40 0 0 {name=RZERO w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CCOMP model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/capa.sym} 1100 -100 0 0 {name=CwCOMP m=1 value=30f}
C {devices/capa.sym} 1100 100 0 0 {name=CwFIRST m=1 value=10f}
C {devices/capa.sym} 1100 300 0 0 {name=CwOUT m=1 value=50f}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 320 270 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 280 300 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 320 330 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 220 70 0 0 {name=l9 lab=mirror}
C {devices/lab_pin.sym} 180 100 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 220 130 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 220 100 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 420 70 0 0 {name=l13 lab=first}
C {devices/lab_pin.sym} 380 100 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 420 130 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 420 100 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l18 lab=mirror}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l19 lab=mirror}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l22 lab=first}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l23 lab=mirror}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l26 lab=out}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l27 lab=first}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 820 270 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 780 300 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 820 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 600 10 0 0 {name=l33 lab=first}
C {devices/lab_pin.sym} 600 70 0 0 {name=l34 lab=zero}
C {devices/lab_pin.sym} 600 170 0 0 {name=l35 lab=zero}
C {devices/lab_pin.sym} 600 230 0 0 {name=l36 lab=out}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=l37 lab=out}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l39 lab=first}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l41 lab=out}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l42 lab=vss}
