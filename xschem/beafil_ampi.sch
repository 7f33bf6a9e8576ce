v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 180 -260 280 -260 {lab=vdd}
N 280 -260 420 -260 {lab=vdd}
N 420 -260 660 -260 {lab=vdd}
N 280 -260 280 -230 {lab=vdd}
N 280 -230 280 -200 {lab=vdd}
N 420 -260 420 -230 {lab=vdd}
N 420 -230 420 -200 {lab=vdd}
N 660 -260 660 -230 {lab=vdd}
N 660 -230 660 -200 {lab=vdd}
N 320 -200 380 -200 {lab=mirror}
N 320 -150 320 -200 {lab=mirror}
N 280 -150 320 -150 {lab=mirror}
N 280 -170 280 -150 {lab=mirror}
N 280 -150 280 -30 {lab=mirror}
N 420 -170 420 -100 {lab=first}
N 420 -100 420 -30 {lab=first}
N 420 -100 520 -100 {lab=first}
N 520 -100 560 -100 {lab=first}
N 520 -100 520 -60 {lab=first}
N 560 -100 560 -200 {lab=first}
N 560 -200 620 -200 {lab=first}
N 560 -100 560 -60 {lab=first}
N 520 0 520 60 {lab=zero}
N 520 120 660 120 {lab=out}
N 660 -170 660 50 {lab=out}
N 660 50 660 120 {lab=out}
N 660 50 760 50 {lab=out}
N 760 50 840 50 {lab=out}
N 840 50 920 50 {lab=out}
N 760 50 760 80 {lab=out}
N 840 50 840 80 {lab=out}
N 280 30 280 60 {lab=tail}
N 280 60 350 60 {lab=tail}
N 350 60 420 60 {lab=tail}
N 420 60 420 30 {lab=tail}
N 350 60 350 120 {lab=tail}
N 180 0 240 0 {lab=inn}
N 460 0 460 100 {lab=inp}
N 0 40 80 40 {lab=ibias}
N 80 40 160 40 {lab=ibias}
N 160 40 160 70 {lab=ibias}
N 80 100 80 40 {lab=ibias}
N 80 100 80 120 {lab=ibias}
N 40 100 80 100 {lab=ibias}
N 40 150 40 100 {lab=ibias}
N 160 130 160 150 {lab=nbias}
N 160 150 200 150 {lab=nbias}
N 200 150 310 150 {lab=nbias}
N 200 150 200 200 {lab=nbias}
N 200 200 200 220 {lab=nbias}
N 200 200 600 200 {lab=nbias}
N 600 200 600 150 {lab=nbias}
N 600 150 620 150 {lab=nbias}
N 0 380 80 380 {lab=vss}
N 80 380 200 380 {lab=vss}
N 200 380 350 380 {lab=vss}
N 350 380 660 380 {lab=vss}
N 80 150 80 180 {lab=vss}
N 80 180 80 380 {lab=vss}
N 200 280 200 380 {lab=vss}
N 350 150 350 180 {lab=vss}
N 350 180 350 380 {lab=vss}
N 660 150 660 180 {lab=vss}
N 660 180 660 380 {lab=vss}
C {devices/iopin.sym} 460 100 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 180 0 0 1 {name=p2 lab=inn}
C {devices/iopin.sym} 920 50 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 0 40 0 1 {name=p4 lab=ibias}
C {devices/iopin.sym} 180 -260 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 380 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 150 0 0 {name=MBIAS l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.52p ad=1.52p ps=8.76u pd=8.76u}
C {sg13g2_pr/rhigh.sym} 160 100 0 0 {name=RFILT w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 200 250 0 0 {name=CFILT model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 150 0 0 {name=MTAIL l=2u w=28u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.64p ad=10.64p ps=61.32u pd=61.32u}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MINN l=0.5u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=11.4p ad=11.4p ps=62.28u pd=62.28u}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 0 0 1 {name=MINP l=0.5u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=11.4p ad=11.4p ps=62.28u pd=62.28u}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 1 {name=MLOADA l=4u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=24.32p ad=24.32p ps=134.08u pd=134.08u}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MLOADB l=4u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=24.32p ad=24.32p ps=134.08u pd=134.08u}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -200 0 0 {name=MDRIVE l=1u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=18.24p ad=18.24p ps=100.56u pd=100.56u}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 150 0 0 {name=MSINK l=2u w=48u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=18.24p ad=18.24p ps=105.12u pd=105.12u}
C {sg13g2_pr/rppd.sym} 520 -30 0 0 {name=RZERO w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 520 90 0 0 {name=CCOMP model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {devices/capa.sym} 560 -30 0 0 {name=CWFIRST m=1 value=10f}
C {devices/capa.sym} 760 110 0 0 {name=CWOUT m=1 value=50f}
C {devices/capa.sym} 840 110 0 0 {name=CBPCOMP m=1 value=80f}
C {devices/lab_pin.sym} 280 0 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 560 0 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 760 140 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 840 140 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l6 lab=mirror}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l7 lab=first}
C {devices/lab_pin.sym} 520 60 0 1 {name=l8 lab=zero}
C {devices/lab_pin.sym} 350 60 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 600 150 0 1 {name=l10 lab=nbias}
T {diode for the 5 uA of beafil_bias, unit of the tail and sink} -120 200 0 0 0.2 0.2 {}
T {100 kOhm and 5 pF (320 kHz) keep the bias cell's and the diode's noise,
mirrored 12 times, off out. R is kept low so that the kick of a 0.5 V step at out
through the sink's Cgd is gone within phase 1.} -120 420 0 0 0.2 0.2 {}
T {7 units, 35 uA, same L as the diode} 360 220 0 0 0.2 0.2 {}
T {moderate inversion (Vgs - Vth 44 mV), gm1 = 0.35 mS at 17.7 uA;
15 um2 each: gate-bulk 5.6 fF and gate-drain overlap 9.0 fF
at the op point, inside the plan's 10 to 30 fF on the buffer
input (120 by 1.5 um put about 227 fF there, arm loss 2 %);
its offset is left to the offset null} 100 -90 0 0 0.2 0.2 {}
T {long mirror, gm = 0.12 mS, a third of gm1,
so its mismatch and noise count a third} 100 -340 0 0 0.2 0.2 {}
T {W/L 48 at 62.5 uA against the mirror's 16 at 17.7 uA:
the mirror's gate voltage, so first sits at the mirror's
voltage and the follower's gain is 1 within 1e-5 at every
corner (160 by 0.5 um left first 0.24 V high, gain 1.0003);
gm2 = 0.40 mS, p2 = gm2/2 pi CL about 3.2 MHz with the
20 pF of phase 2, taken by the zero of RZERO} 680 -300 0 0 0.2 0.2 {}
T {12 units, 62.5 uA, slews the 13 pF
of phase 1 at 4.8 V/us} 680 170 0 0 0.2 0.2 {}
T {5.2 kOhm, below (1 + CL/Cc)/gm2 of both phases
(6.6k at 13 pF in phase 1, 8.8k at 20 pF in phase 2,
gm2 0.40 mS at tt). With the 160 by 0.5 um driver
(gm2 0.85 mS) 5.2k put the zero inside the phase-1 loop.} 560 -20 0 0 0.2 0.2 {}
T {8.0 pF, one cap_cmim, bottom plate on out; sets the
sampled noise at u; crossover gm1/2 pi Cc = 6.9 MHz} 290 90 0 0 0.2 0.2 {}
T {bottom plate of CCOMP} 860 100 0 0 0.2 0.2 {}
T {wire} 780 100 0 0 0.2 0.2 {}
T {wire} 580 -40 0 0 0.2 0.2 {}
T {OPERATING POINT, tt, follower at 1.9 V
tail 35.4 uA, 17.7 uA each side, output stage 62.5 uA, 97.9 uA from vdd
ibias 0.82 V, tail 1.04 V, mirror 2.369 V, first 2.373 V, out 1.9001 V} -120 -460 0 0 0.25 0.25 {}
