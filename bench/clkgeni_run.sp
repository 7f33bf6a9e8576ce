beafil clock generator running at 500 kHz

.param duty=0.5

* SUPPLIES
* Both supplies ramp up in 0.5 us, because the operating point of the running loop does not converge.
Vdd vdd 0 pwl(0 0 0.5u {vdd})
Vddd vddd 0 pwl(0 0 0.5u {vddd})
Vls_supply vdd vdd_ls 0
Vgen_supply vdd vdd_gen 0

* CLOCK SOURCE
Vclk clk_src 0 pulse(0 {vddd} 1u 2n 2n {duty*2u-2n} 2u)
Rclk clk_src clk_core 100
Vforce force 0 0
Rrun vdd run 100

* BIAS
* The bias cell is enabled from power-up, and its other outputs feed diode loads like the amplifiers' inputs.
Xb vdd 0 ibfd2 ibfd4 ibout ibck vdd 0 beafil_bias
XMload2 ibfd2 ibfd2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMload4 ibfd4 ibfd4 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMloado ibout ibout 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Cw_ibck ibck 0 20f ; wire estimate

* DEVICE UNDER TEST
Xls clk_core force clk clk_n vddd vdd_ls 0 beafil_ls
Xgen clk run ibck p1 p1b p2 p2b g1a g1ab g1b g1bb g2b g2bb vdd_gen 0 beafil_clkgeni
Cw_clk clk 0 20f ; wire estimate
Cw_clk_n clk_n 0 5f ; unused stub

* LINE LOADS
* 300 um of Metal2 (about 53 Ohm and 36 fF) in three sections, with the switch gates spread along it
.subckt line_phase near far
R1 near n1 18
R2 n1 n2 18
R3 n2 far 18
C1 n1 0 679f
C2 n2 0 679f
C3 far 0 679f
.ends
.subckt line_gap near far
R1 near n1 18
R2 n1 n2 18
R3 n2 far 18
C1 n1 0 179f
C2 n2 0 179f
C3 far 0 179f
.ends
Xl_p1 p1 p1_far line_phase
Xl_p1b p1b p1b_far line_phase
Xl_p2 p2 p2_far line_phase
Xl_p2b p2b p2b_far line_phase
Xl_g1a g1a g1a_far line_gap
Xl_g1ab g1ab g1ab_far line_gap
Xl_g1b g1b g1b_far line_gap
Xl_g1bb g1bb g1bb_far line_gap
Xl_g2b g2b g2b_far line_gap
Xl_g2bb g2bb g2bb_far line_gap

.option method=gear reltol=1e-4
.save v(vdd) i(Vgen_supply) i(Vls_supply) v(p1) v(p1b) v(p2) v(p2b) v(g1a) v(g1ab) v(g1b) v(g1bb) v(g2b) v(g2bb)
+ v(p1_far) v(p1b_far) v(p2_far) v(p2b_far) v(g1a_far) v(g1ab_far) v(g1b_far) v(g1bb_far) v(g2b_far) v(g2bb_far)
.tran 0.5n 12u

.control
set num_threads=1
run

* THRESHOLDS
let supply = vecmax(v(vdd))
let lo = 0.1*supply
let mid = 0.5*supply
let hi = 0.9*supply
let failed = 0

* STEP WIDTHS
* Each step is timed at half the supply on the far end of its line, once in the period from 5 us.
foreach step p1 g1a g1b p2 g2b
  let up = -1
  let down = -1
  meas tran up when v({$step}_far)=$&mid rise=1 from=5u
  meas tran down when v({$step}_far)=$&mid fall=1 from=up
  let failed = failed + (up lt 0) + (down lt 0)
  let {$step}_width_ns = (down - up)*1e9
end
let p1_width_us = p1_width_ns/1000
let p2_width_us = p2_width_ns/1000
let g1a_width_us = g1a_width_ns/1000
* G1a in FDNR buffer time constants: 64 ns is 1/(2 pi 2.47 MHz), the unity-gain
* frequency of beafil_ampi in phase 1 at ss_cold (amp_loop, signoff sim of 0789899)
let g1a_tau = g1a_width_ns/64
let period_spare_ns = p1_width_ns + p2_width_ns - 1400

* NON-OVERLAP
* A step is off once its line is below 10% and its complement above 90%, and the next
* is on from the first of its two crossings; the five pairs are taken twice, in order.
let no = vector(10)
let k = 0
set first = p1
foreach second g1a g1b p2 g2b p1
  foreach edge 1 2
    let a_fall = -1
    let a_rise = -1
    let b_rise = -1
    let b_fall = -1
    meas tran a_fall when v({$first}_far)=$&lo fall=$edge from=5u
    meas tran a_rise when v({$first}b_far)=$&hi rise=$edge from=5u
    meas tran b_rise when v({$second}_far)=$&lo rise=1 from=a_fall
    meas tran b_fall when v({$second}b_far)=$&hi fall=1 from=a_fall
    let failed = failed + (a_fall lt 0) + (a_rise lt 0) + (b_rise lt 0) + (b_fall lt 0)
    let off_time = (a_fall + a_rise + abs(a_fall - a_rise))/2
    let on_time = (b_rise + b_fall - abs(b_rise - b_fall))/2
    let no[k] = (on_time - off_time)*1e9
    let k = k + 1
  end
  set first = $second
end
let nonoverlap_min_ns = vecmin(no)
let nonoverlap_max_ns = vecmax(no)

* EDGES
* 10% to 90% on the far end of every line, one rise and one fall each
let edges = vector(20)
let k = 0
foreach node p1 p1b p2 p2b g1a g1ab g1b g1bb g2b g2bb
  let r10 = -1
  let r90 = -1
  let f90 = -1
  let f10 = -1
  meas tran r10 when v({$node}_far)=$&lo rise=1 from=5u
  meas tran r90 when v({$node}_far)=$&hi rise=1 from=r10
  meas tran f90 when v({$node}_far)=$&hi fall=1 from=5u
  meas tran f10 when v({$node}_far)=$&lo fall=1 from=f90
  let failed = failed + (r10 lt 0) + (r90 lt 0) + (f90 lt 0) + (f10 lt 0)
  let edges[k] = (r90 - r10)*1e9
  let edges[k+1] = (f10 - f90)*1e9
  let k = k + 2
end
let edge_max_ns = vecmax(edges)
let edge_min_ns = vecmin(edges)

* OVERSHOOT
* Largest excursion of any driver output beyond either rail over two periods
let over = vector(20)
let k = 0
foreach node p1 p1b p2 p2b g1a g1ab g1b g1bb g2b g2bb
  let top = 0
  let bottom = 0
  meas tran top max v($node) from=6u to=10u
  meas tran bottom min v($node) from=6u to=10u
  let over[k] = top - supply
  let over[k+1] = -bottom
  let k = k + 2
end
let overshoot_mv = vecmax(over)*1000

* CURRENT OVER TWO PERIODS
let i_gen = 0
let i_ls = 0
meas tran i_gen avg i(Vgen_supply) from=6u to=10u
meas tran i_ls avg i(Vls_supply) from=6u to=10u
let idd_clk_ua = i_gen*1e6
let idd_ls_ua = i_ls*1e6

* A measure that finds no point keeps its sentinel, so leave the figures out then.
if failed > 0
  echo "error: $&failed measures found no point"
  quit 1
end
echo "p1_width_us = $&p1_width_us"
echo "p2_width_us = $&p2_width_us"
echo "g1a_width_us = $&g1a_width_us"
echo "g1a_tau = $&g1a_tau"
echo "g1b_width_ns = $&g1b_width_ns"
echo "g2b_width_ns = $&g2b_width_ns"
echo "period_spare_ns = $&period_spare_ns"
let no_p1_g1a = no[0]
let no_g1a_g1b = no[2]
let no_g1b_p2 = no[4]
let no_p2_g2b = no[6]
let no_g2b_p1 = no[8]
echo "nonoverlap_p1_g1a_ns = $&no_p1_g1a"
echo "nonoverlap_g1a_g1b_ns = $&no_g1a_g1b"
echo "nonoverlap_g1b_p2_ns = $&no_g1b_p2"
echo "nonoverlap_p2_g2b_ns = $&no_p2_g2b"
echo "nonoverlap_g2b_p1_ns = $&no_g2b_p1"
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "edge_min_ns = $&edge_min_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "overshoot_mv = $&overshoot_mv"
echo "idd_clk_ua = $&idd_clk_ua"
echo "idd_ls_ua = $&idd_ls_ua"
.endc
.end
