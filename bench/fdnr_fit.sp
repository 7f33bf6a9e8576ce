beafil fdnr_fit: the recursion of FDNR2 and FDNR4 fitted from a transistor run
* Each arm's ladder node is driven by three tones through 100 Ohm; the phases
* and the bias come from the product's own cells, as in the whole circuit, so
* that the fit holds their edges, skews and currents. Node and hold voltages
* are read at the end of every phase 1, the charge drawn by each arm over
* every period.
* SUPPLIES
* ramped from zero as in the whole circuit, so the clock generator and the
* phase selector start from a defined state
vdd vdd 0 PWL(0 0 5u {vdd})
vddd vddd 0 PWL(0 0 5u {vddd})
vcm vcm 0 PWL(0 0 5u {vcm})
vss vss 0 0

* BIAS
* the product's bias cell, enabled from power-up: en follows vdd, so no sharp
* enable edge arrives while the clock chain starts
xb vdd vss ib2 ib4 ibo ibck vdd vss beafil_bias
cwibck ibck vss 5f ; the clock output, unused here
rbo ibo vss 100k ; stands in for the output buffer's bias input

* PHASES
* the product's level shifter, clock generator and phase selector, as in the
* whole circuit; clk rises at the start of every 2 us period from 6 us, so
* phase 1 ends about 30 ns after 1 us into each period
vclk clks 0 PULSE(0 {vddd} 6u 2n 2n 998n 2u)
rclk clks clk 100
xlclk clk vss clkh clkhb vddd vdd vss beafil_ls
cwclkh clkh vss 20f ; the wire estimate of the top level
xck clkh vdd p1 p1b p2 p2b vdd vss beafil_clkgen
xps p1 p1b p2 p2b p1e p1eb p1o p1ob p2e p2eb p2o p2ob vdd vss beafil_phsel
vpre pres 0 PWL(0 {vdd} 39.9u {vdd} 39.902u 0)
vpreb prebs 0 PWL(0 0 39.9u 0 39.902u {vdd})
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

x2 n2 ib2 p1 p1b p2 p2b p1e p1eb p1o p1ob p2e p2eb p2o p2ob pre preb vcm vdd vss beafil_fdnr2
x4 n4 ib4 p1 p1b p2 p2b p1e p1eb p1o p1ob p2e p2eb p2o p2ob pre preb vcm vdd vss beafil_fdnr4

.control
set num_threads=1
tran 10n 700u 0 10n
let q2 = 10p*v(qm2)
let q4 = 10p*v(qm4)
linearize v(n2) v(x2.x) q2 v(n4) v(x4.x) q4
* bench/fdnr_fit.tcl reads each period at 0.99 us, late in phase 1
wrdata fdnr_fit.txt v(n2) v(x2.x) q2 v(n4) v(x4.x) q4
.endc
.end
