beafil fdnr_fit: the recursion of FDNR2 and FDNR4 fitted from a transistor run
* Each arm's ladder node is driven by three tones through 100 Ohm; the phases
* come from bench sources with 2 ns edges. Node and hold voltages are read at
* the end of every phase 1, the charge drawn by each arm over every period.
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
i2 vdd ib2 5u
i4 vdd ib4 5u

* PHASES
.param tr=2n pw=0.976u
vp1 p1s 0 PULSE(0 {vdd} 20n {tr} {tr} {pw} 2u)
vp1b p1bs 0 PULSE({vdd} 0 20n {tr} {tr} {pw} 2u)
vp2 p2s 0 PULSE(0 {vdd} 1.02u {tr} {tr} {pw} 2u)
vp2b p2bs 0 PULSE({vdd} 0 1.02u {tr} {tr} {pw} 2u)
vp1e p1es 0 PULSE(0 {vdd} 20n {tr} {tr} {pw} 4u)
vp1eb p1ebs 0 PULSE({vdd} 0 20n {tr} {tr} {pw} 4u)
vp1o p1os 0 PULSE(0 {vdd} 2.02u {tr} {tr} {pw} 4u)
vp1ob p1obs 0 PULSE({vdd} 0 2.02u {tr} {tr} {pw} 4u)
vp2e p2es 0 PULSE(0 {vdd} 1.02u {tr} {tr} {pw} 4u)
vp2eb p2ebs 0 PULSE({vdd} 0 1.02u {tr} {tr} {pw} 4u)
vp2o p2os 0 PULSE(0 {vdd} 3.02u {tr} {tr} {pw} 4u)
vp2ob p2obs 0 PULSE({vdd} 0 3.02u {tr} {tr} {pw} 4u)
vpre pres 0 PWL(0 {vdd} 39.9u {vdd} 39.902u 0)
vpreb prebs 0 PWL(0 0 39.9u 0 39.902u {vdd})
rp1 p1s p1 100
rp1b p1bs p1b 100
rp2 p2s p2 100
rp2b p2bs p2b 100
rp1e p1es p1e 100
rp1eb p1ebs p1eb 100
rp1o p1os p1o 100
rp1ob p1obs p1ob 100
rp2e p2es p2e 100
rp2eb p2ebs p2eb 100
rp2o p2os p2o 100
rp2ob p2obs p2ob 100
rpre pres pre 100
rpreb prebs preb 100

* DRIVE
* 0.5, 1.0 and 1.3 times the 19.8 kHz edge, from precharge release; the fit is
* of the recursion, so it holds between the tones, and no tone sits on an arm
* resonance, where the hold node would leave its range
.param t0=40u
bsrc src 0 V = {vcm} + (time > t0 ? 0.06*(sin(2*pi*9.9e3*(time-t0))
+ + sin(2*pi*19.8e3*(time-t0)) + sin(2*pi*25.74e3*(time-t0))) : 0)
vm2 src n2m 0
vm4 src n4m 0
r2 n2m n2 100
r4 n4m n4 100
x2 n2 ib2 p1 p1b p2 p2b p1e p1eb p1o p1ob p2e p2eb p2o p2ob pre preb vcm vdd vss beafil_fdnr2
x4 n4 ib4 p1 p1b p2 p2b p1e p1eb p1o p1ob p2e p2eb p2o p2ob pre preb vcm vdd vss beafil_fdnr4

.control
set num_threads=1
tran 10n 700u 0 10n
* charge drawn by each arm, running integral of the meter currents
let q2 = integ(i(vm2))
let q4 = integ(i(vm4))
linearize v(n2) v(x2.x) q2 v(n4) v(x4.x) q4
* the end of phase 1 is 0.996 us into every 2 us period
let tl = length(time)
wrdata fdnr_fit.txt v(n2) v(x2.x) q2 v(n4) v(x4.x) q4
.endc
.end
