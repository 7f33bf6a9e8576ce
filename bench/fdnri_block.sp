beafil fdnri_block: the two-island FDNRs fitted with phases from sources
* The same fit as fdnri_fit, with the ten phase lines driven from sources
* through 100 Ohm with 2 ns edges. It runs the block in a few minutes where the
* clock chain takes over an hour. A first run of 16 us times beafil_clkgeni at
* the corner on the lines of clkgeni_run; the sources then take its widths and
* offsets, and the fit run leaves the clock chain out.
* The record holds p1, then node, buffer output and the charge the node gave,
* for each arm; bench/fdnri_fit.tcl reads node and buffer at the end of each p1
* and the meter after p1 falls.

* SUPPLIES
vdd vdd 0 PWL(0 0 5u {vdd})
vddd vddd 0 PWL(0 0 5u {vddd})
vcm vcm 0 PWL(0 0 5u {vcm})
vss vss 0 0

* BIAS
* enabled from power-up; the output buffer's input stands in as a diode load
xb vdd vss ib2 ib4 ibo ibck vdd vss beafil_bias
xmloado ibo ibo vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* SEQUENCE
* I is reset while the phases are stopped, J is tied to vcm in g2b while they
* run under precharge (beafil_fdnrctl), and precharge is released 32 clocks
* after the phases start
.param tp=2u ts=20u tr=2n
.param vh={vdd}
* offsets from the rise of p1 and widths at half the supply, beafil_clkgeni at
* tt until the first run replaces them
.param dg1a=802n dg1b=1083n dp2=1135n dg2b=1934n
.param wp1=788n wg1a=267n wg1b=38n wp2=785n wg2b=38n
vp1 p1s 0 PULSE(0 {vh} {ts+212n} {tr} {tr} {wp1-tr} {tp})
vp1b p1bs 0 PULSE({vh} 0 {ts+212n} {tr} {tr} {wp1-tr} {tp})
vg1a g1as 0 PULSE(0 {vh} {ts+212n+dg1a} {tr} {tr} {wg1a-tr} {tp})
vg1ab g1abs 0 PULSE({vh} 0 {ts+212n+dg1a} {tr} {tr} {wg1a-tr} {tp})
vg1b g1bs 0 PULSE(0 {vh} {ts+212n+dg1b} {tr} {tr} {wg1b-tr} {tp})
vg1bb g1bbs 0 PULSE({vh} 0 {ts+212n+dg1b} {tr} {tr} {wg1b-tr} {tp})
vp2 p2s 0 PULSE(0 {vh} {ts+212n+dp2} {tr} {tr} {wp2-tr} {tp})
vp2b p2bs 0 PULSE({vh} 0 {ts+212n+dp2} {tr} {tr} {wp2-tr} {tp})
vg2b g2bs 0 PULSE(0 {vh} {ts+212n+dg2b} {tr} {tr} {wg2b-tr} {tp})
vg2bb g2bbs 0 PULSE({vh} 0 {ts+212n+dg2b} {tr} {tr} {wg2b-tr} {tp})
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

* CLOCK LINES
* 300 um of Metal2 in three sections, with the switch gates spread along it,
* as in clkgeni_run
.subckt line_phase near far
r1 near n1 18
r2 n1 n2 18
r3 n2 far 18
c1 n1 0 679f
c2 n2 0 679f
c3 far 0 679f
.ends
.subckt line_gap near far
r1 near n1 18
r2 n1 n2 18
r3 n2 far 18
c1 n1 0 179f
c2 n2 0 179f
c3 far 0 179f
.ends

* CLOCK CHAIN
* Timed in a first run at the corner, then left out of the fit run, where it
* would double the run time; its bias is the bias cell's clock output, and a
* diode load stands in for it in the fit run.
.param clkon=1
.if (clkon == 1)
vclk clk_src 0 PULSE(0 {vddd} 1u 2n 2n {1u-2n} 2u)
rclk clk_src clk_core 100
vforce force 0 0
rrun vdd run 100
xls clk_core force clk clk_n vddd vdd vss beafil_ls
xgen clk run ibck c_p1 c_p1b c_p2 c_p2b c_g1a c_g1ab c_g1b c_g1bb c_g2b c_g2bb vdd vss beafil_clkgeni
cw_clk clk vss 20f
cw_clk_n clk_n vss 5f

xl_p1 c_p1 c_p1_far line_phase
xl_p1b c_p1b c_p1b_far line_phase
xl_p2 c_p2 c_p2_far line_phase
xl_p2b c_p2b c_p2b_far line_phase
xl_g1a c_g1a c_g1a_far line_gap
xl_g1ab c_g1ab c_g1ab_far line_gap
xl_g1b c_g1b c_g1b_far line_gap
xl_g1bb c_g1bb c_g1bb_far line_gap
xl_g2b c_g2b c_g2b_far line_gap
xl_g2bb c_g2bb c_g2bb_far line_gap
.else
xmloadc ibck ibck vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
.endif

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

* CLOCK TIMING AT THE CORNER
* each step once, at half the supply on the far end of its line, in the period
* from the first rise of p1 after 10 us
tran 0.5n 16u
let mid = 0.5*vecmax(v(vdd))
let failed = 0
let ref = -1
meas tran ref when v(c_p1_far)=$&mid rise=1 from=10u
let p1_end = -1
meas tran p1_end when v(c_p1_far)=$&mid fall=1 from=ref
let failed = failed + (ref lt 0) + (p1_end lt 0)
let wp1 = p1_end - ref
foreach step g1a g1b p2 g2b
  let up = -1
  let down = -1
  meas tran up when v(c_{$step}_far)=$&mid rise=1 from=$&ref
  meas tran down when v(c_{$step}_far)=$&mid fall=1 from=up
  let failed = failed + (up lt 0) + (down lt 0)
  let d{$step} = up - ref
  let w{$step} = down - up
end
if failed > 0
  echo "error: $&failed clock measures found no point"
  quit 1
end
let p1_ns = wp1*1e9
let g1a_ns = wg1a*1e9
let g1b_ns = wg1b*1e9
let p2_ns = wp2*1e9
let g2b_ns = wg2b*1e9
set timing = "p1 $&p1_ns g1a $&g1a_ns g1b $&g1b_ns p2 $&p2_ns g2b $&g2b_ns"
alterparam dg1a = $&dg1a
alterparam dg1b = $&dg1b
alterparam dp2 = $&dp2
alterparam dg2b = $&dg2b
alterparam wp1 = $&wp1
alterparam wg1a = $&wg1a
alterparam wg1b = $&wg1b
alterparam wp2 = $&wp2
alterparam wg2b = $&wg2b
alterparam clkon = 0
reset

* FIT RECORD
tran 10n 700u 0 10n
echo "phase widths (ns): $timing"
let q2 = 10p*v(qm2)
let q4 = 10p*v(qm4)
linearize v(p1) v(n2) v(x2.u) q2 v(n4) v(x4.u) q4
wrdata fdnri_fit.txt v(p1) v(n2) v(x2.u) q2 v(n4) v(x4.u) q4
.endc
.end
