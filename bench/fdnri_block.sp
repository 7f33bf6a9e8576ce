beafil fdnri_block: the two-island FDNRs fitted with phases from sources
* The same fit as fdnri_fit, with the ten phase lines driven from sources
* through 100 Ohm with 2 ns edges, timed as beafil_clkgeni times them at tt
* (p1 0.788, g1a 0.267, g1b 0.038, p2 0.785 and g2b 0.038 us, 14 ns apart).
* It runs the block in a few minutes where the clock chain takes over an hour.
* The record holds p1, then node, buffer output and the charge the node gave,
* for each arm; bench/fdnri_fit.tcl reads each period 20 ns before p1 falls.

* SUPPLIES
vdd vdd 0 PWL(0 0 5u {vdd})
vddd vddd 0 PWL(0 0 5u {vddd})
vcm vcm 0 PWL(0 0 5u {vcm})
vss vss 0 0

* BIAS
* enabled from power-up; the output buffer's and the clock generator's inputs
* stand in as diode loads
xb vdd vss ib2 ib4 ibo ibck vdd vss beafil_bias
xmloado ibo ibo vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmloadc ibck ibck vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* SEQUENCE
* I is reset while the phases are stopped, J is tied to vcm in g2b while they
* run under precharge (beafil_fdnrctl), and precharge is released 32 clocks
* after the phases start
.param tp=2u ts=20u tr=2n
.param vh={vdd}
vp1 p1s 0 PULSE(0 {vh} {ts+212n} {tr} {tr} {788n-tr} {tp})
vp1b p1bs 0 PULSE({vh} 0 {ts+212n} {tr} {tr} {788n-tr} {tp})
vg1a g1as 0 PULSE(0 {vh} {ts+1014n} {tr} {tr} {267n-tr} {tp})
vg1ab g1abs 0 PULSE({vh} 0 {ts+1014n} {tr} {tr} {267n-tr} {tp})
vg1b g1bs 0 PULSE(0 {vh} {ts+1295n} {tr} {tr} {38n-tr} {tp})
vg1bb g1bbs 0 PULSE({vh} 0 {ts+1295n} {tr} {tr} {38n-tr} {tp})
vp2 p2s 0 PULSE(0 {vh} {ts+1347n} {tr} {tr} {785n-tr} {tp})
vp2b p2bs 0 PULSE({vh} 0 {ts+1347n} {tr} {tr} {785n-tr} {tp})
vg2b g2bs 0 PULSE(0 {vh} {ts+2146n} {tr} {tr} {38n-tr} {tp})
vg2bb g2bbs 0 PULSE({vh} 0 {ts+2146n} {tr} {tr} {38n-tr} {tp})
rp1 p1s p1 100
rp1b p1bs p1b 100
rg1a g1as g1a 100
rg1ab g1abs g1ab 100
rg1b g1bs g1b 100
rg1bb g1bbs g1bb 100
rp2 p2s p2 100
rp2b p2bs p2b 100
rg2b g2bs g2b 100
rg2bb g2bbs g2bb 100
vpre pres 0 PWL(0 {vh} 84u {vh} 84.002u 0)
rpre pres preh 100
vrunb runbs 0 PWL(0 {vh} 20u {vh} 20.002u 0)
rrunb runbs runhb 100
xctl preh runhb g2b irs irsb jrs jrsb vdd vss beafil_fdnrctl

* PHASE LINES
* 300 um of Metal2 each, lumped at the far end; the switch gates of both arms
* are the rest of the load
cwp1 p1 vss 36f
cwp1b p1b vss 36f
cwp2 p2 vss 36f
cwp2b p2b vss 36f
cwg1a g1a vss 36f
cwg1ab g1ab vss 36f
cwg1b g1b vss 36f
cwg1bb g1bb vss 36f
cwg2b g2b vss 36f
cwg2bb g2bb vss 36f

* DRIVE
* 1.5 kHz and 0.5, 1.0 and 1.3 times the 19.8 kHz edge from precharge
* release; no tone sits on an arm resonance
.param t0=84u
bsrc src 0 V = {vcm} + (time > t0 ? 0.05*(sin(2*pi*1.5e3*(time-t0)) + sin(2*pi*9.9e3*(time-t0))
+ + sin(2*pi*19.8e3*(time-t0)) + sin(2*pi*25.74e3*(time-t0))) : 0)
vm2 src n2m 0
vm4 src n4m 0
r2 n2m n2 100
r4 n4m n4 100

* CHARGE METERS
* Each meter current is integrated by the simulator on a 10 pF capacitor.
* integ() over the saved points missed about 2 % of the charge at the switch
* edges, which read as several tenths of a percent of loss on the arm.
* A switch holds each meter at zero through the operating point and opens at
* 10 ns; a resistor there would hold the meter at the operating point's
* current times its value, which stopped the run at its first step.
fq2 0 qm2 vm2 1
cq2 qm2 0 10p
sq2 qm2 0 qrst 0 swqrst
fq4 0 qm4 vm4 1
cq4 qm4 0 10p
sq4 qm4 0 qrst 0 swqrst
vqrst qrst 0 PWL(0 1 10n 1 11n 0)
.model swqrst sw vt=0.5 vh=0 ron=1 roff=1e15

x2 n2 ib2 vcm p1 p1b p2 p2b g1a g1ab g1b g1bb g2b g2bb irs irsb jrs jrsb vdd vss beafil_fdnr2i
x4 n4 ib4 vcm p1 p1b p2 p2b g1a g1ab g1b g1bb g2b g2bb irs irsb jrs jrsb vdd vss beafil_fdnr4i

.control
set num_threads=1
tran 10n 700u 0 10n
let q2 = 10p*v(qm2)
let q4 = 10p*v(qm4)
linearize v(p1) v(n2) v(x2.u) q2 v(n4) v(x4.u) q4
wrdata fdnri_fit.txt v(p1) v(n2) v(x2.u) q2 v(n4) v(x4.u) q4
.endc
.end
