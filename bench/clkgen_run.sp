beafil clock generator running at 500 kHz

* SUPPLIES
* Both supplies ramp up in 0.5 us, because the operating point of the running loop does not converge.
Vdd vdd 0 pwl(0 0 0.5u {vdd})
Vddd vddd 0 pwl(0 0 0.5u {vddd})
Vls_supply vdd vdd_ls 0
Vgen_supply vdd vdd_gen 0

* CLOCK SOURCE
Vclk clk_src 0 pulse(0 {vddd} 1u 2n 2n 998n 2u)
Rclk clk_src clk_core 100
Vforce force 0 0
Rrun vdd run 100

* DEVICE UNDER TEST
Xls clk_core force clk clk_n vddd vdd_ls 0 beafil_ls
Xgen clk run p1 p1b p2 p2b vdd_gen 0 beafil_clkgen

* LOADS
Cl_p1 p1 0 2p ; estimate of the switch gates
Cl_p1b p1b 0 2p ; estimate of the switch gates
Cl_p2 p2 0 2p ; estimate of the switch gates
Cl_p2b p2b 0 2p ; estimate of the switch gates
Cw_clk_n clk_n 0 10f ; wire estimate

.option method=gear reltol=1e-4
.tran 0.1n 12u

.control
set num_threads=1
run

* THRESHOLDS
let supply = vecmax(v(vdd))
let lo = 0.1*supply
let mid = 0.5*supply
let hi = 0.9*supply
let failed = 0

* NON-OVERLAP
* A phase is off once p falls below 10% and pb rises above 90%, and on from the first of the two.
let no = vector(4)
let k = 0
foreach order 12 21
  if $order = 12
    set first = p1
    set second = p2
  else
    set first = p2
    set second = p1
  end
  foreach edge 1 2
    let a_fall = -1
    let a_rise = -1
    let b_rise = -1
    let b_fall = -1
    meas tran a_fall when v($first)=$&lo fall=$edge from=5u
    meas tran a_rise when v({$first}b)=$&hi rise=$edge from=5u
    meas tran b_rise when v($second)=$&lo rise=$edge from=5u
    meas tran b_fall when v({$second}b)=$&hi fall=$edge from=5u
    let failed = failed + (a_fall lt 0) + (a_rise lt 0) + (b_rise lt 0) + (b_fall lt 0)
    let off_time = (a_fall + a_rise + abs(a_fall - a_rise))/2
    let on_time = (b_rise + b_fall - abs(b_rise - b_fall))/2
    let no[k] = on_time - off_time
    let k = k + 1
  end
end
let nonoverlap_min_ns = vecmin(no)*1e9
let nonoverlap_max_ns = vecmax(no)*1e9

* PHASE WIDTHS
let p1_up = -1
let p1_down = -1
let p2_up = -1
let p2_down = -1
meas tran p1_up when v(p1)=$&mid rise=1 from=5u
meas tran p1_down when v(p1)=$&mid fall=1 from=p1_up
meas tran p2_up when v(p2)=$&mid rise=1 from=5u
meas tran p2_down when v(p2)=$&mid fall=1 from=p2_up
let failed = failed + (p1_up lt 0) + (p1_down lt 0) + (p2_up lt 0) + (p2_down lt 0)
let p1_width_us = (p1_down - p1_up)*1e6
let p2_width_us = (p2_down - p2_up)*1e6

* EDGES
let edges = vector(8)
let k = 0
foreach node p1 p1b p2 p2b
  let r10 = -1
  let r90 = -1
  let f90 = -1
  let f10 = -1
  meas tran r10 when v($node)=$&lo rise=1 from=5u
  meas tran r90 when v($node)=$&hi rise=1 from=5u
  meas tran f90 when v($node)=$&hi fall=1 from=5u
  meas tran f10 when v($node)=$&lo fall=1 from=5u
  let failed = failed + (r10 lt 0) + (r90 lt 0) + (f90 lt 0) + (f10 lt 0)
  let edges[k] = r90 - r10
  let edges[k+1] = f10 - f90
  let k = k + 2
end
let edge_max_ns = vecmax(edges)*1e9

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
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "p1_width_us = $&p1_width_us"
echo "p2_width_us = $&p2_width_us"
echo "edge_max_ns = $&edge_max_ns"
echo "idd_clk_ua = $&idd_clk_ua"
echo "idd_ls_ua = $&idd_ls_ua"
.endc
.end
