beafil phase selector behind the running clock generator, then stopped

* SUPPLIES
* vdd ramps up from zero in 0.5 us, so both latches start unbiased as at power-up.
Vdd vdd 0 pwl(0 0 0.5u {vdd})
Vgen_supply vdd vdd_gen 0
Vphsel_supply vdd vdd_phsel 0

* CLOCK AND RUN
* The clock runs from 1 us. run falls at 21.5 us, inside the p1 of the eleventh period.
Vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
Rclk clk_src clk 100
Vrun run_src 0 pwl(0 0 0.5u {vdd} 21.5u {vdd} 21.502u 0)
Rrun run_src run 100

* DEVICES UNDER TEST
Xgen clk run p1 p1b p2 p2b vdd_gen 0 beafil_clkgen
Xphsel p1 p1b p2 p2b p1e p1eb p1o p1ob p2e p2eb p2o p2ob vdd_phsel 0 beafil_phsel

* LOADS
Cl_p1 p1 0 2p ; estimate of the other switch gates
Cl_p1b p1b 0 2p ; estimate of the other switch gates
Cl_p2 p2 0 2p ; estimate of the other switch gates
Cl_p2b p2b 0 2p ; estimate of the other switch gates
Cl_p1e p1e 0 0.5p ; estimate of switch gates and wire
Cl_p1eb p1eb 0 0.5p ; estimate of switch gates and wire
Cl_p1o p1o 0 0.5p ; estimate of switch gates and wire
Cl_p1ob p1ob 0 0.5p ; estimate of switch gates and wire
Cl_p2e p2e 0 0.5p ; estimate of switch gates and wire
Cl_p2eb p2eb 0 0.5p ; estimate of switch gates and wire
Cl_p2o p2o 0 0.5p ; estimate of switch gates and wire
Cl_p2ob p2ob 0 0.5p ; estimate of switch gates and wire

.option method=gear reltol=1e-4
.tran 0.2n 24u

.control
set num_threads=1
run

* THRESHOLDS
let supply = vecmax(v(vdd))
let lo = 0.1*supply
let mid = 0.5*supply
let hi = 0.9*supply
let failed = 0

* The last eight periods start at 5, 7, ... 19 us, with p1 in the first half.
let period = 2u
let first = 5u
let last = 21u

* PARITY SAMPLES
* A sample is +1 above 90%, -1 below 10% and 0 in between.
let p1e_on = vector(8)
let p1o_on = vector(8)
let p2e_on = vector(8)
let p2o_on = vector(8)
let k = 0
while k < 8
  let p1_middle = first + k*period + 0.25*period
  let p2_middle = first + k*period + 0.75*period
  foreach node p1e p1o p2e p2o
    let sample = -999
    meas tran sample find v($node) at=$&p1_middle
    let failed = failed + (sample eq -999)
    let {$node}_on[k] = (sample gt hi) - (sample lt lo)
  end
  foreach node p2e p2o
    let sample = -999
    meas tran sample find v($node) at=$&p2_middle
    let failed = failed + (sample eq -999)
    let {$node}_on[k] = (sample gt hi) - (sample lt lo)
  end
  let k = k + 1
end

* PULSE COUNT
* Rising crossings of mid inside the window, so an extra pulse shows as a count above four.
* The mean times the length is not an exact integer, so it is rounded.
let points = length(time)
let window = (time[1,points-1] ge first) * (time[1,points-1] lt last)
foreach node p1e p1o p2e p2o
  let high = v($node) gt mid
  let rises = high[1,points-1] * (1 - high[0,points-2]) * window
  let {$node}_pulses = floor(mean(rises)*length(rises) + 0.5)
end

* p1e and p1o alternate with exactly one of them high in each period, and so do p2e and p2o.
let pe_count_ok = 1
let p2_follow_ok = 1
let k = 0
while k < 8
  if p1e_on[k]*p1o_on[k] ne -1
    let pe_count_ok = 0
  end
  if k > 0
    if p1e_on[k] eq p1e_on[k-1]
      let pe_count_ok = 0
    end
  end
  if p2e_on[k] ne p1e_on[k]
    let p2_follow_ok = 0
  end
  if p2o_on[k] ne p1o_on[k]
    let p2_follow_ok = 0
  end
  let k = k + 1
end
if p1e_pulses ne 4 or p1o_pulses ne 4
  let pe_count_ok = 0
end
if p2e_pulses ne 4 or p2o_pulses ne 4
  let p2_follow_ok = 0
end

* GLITCHES
* Highest excursion of the outputs that a period does not own, from either rail (an idle complement counts from vdd).
let excursions = vector(32)
let k = 0
while k < 8
  let start = first + k*period
  let p1_end = start + period
  let p2_start = start + 0.25*period
  let p2_end = start + 1.25*period
  if p1e_on[k] > 0
    set idle1 = p1o
    set idle2 = p2o
  else
    set idle1 = p1e
    set idle2 = p2e
  end
  let idle1_max = -999
  let idle1b_min = -999
  let idle2_max = -999
  let idle2b_min = -999
  meas tran idle1_max max v($idle1) from=$&start to=$&p1_end
  meas tran idle1b_min min v({$idle1}b) from=$&start to=$&p1_end
  meas tran idle2_max max v($idle2) from=$&p2_start to=$&p2_end
  meas tran idle2b_min min v({$idle2}b) from=$&p2_start to=$&p2_end
  let failed = failed + (idle1_max eq -999) + (idle1b_min eq -999) + (idle2_max eq -999) + (idle2b_min eq -999)
  let excursions[4*k] = idle1_max
  let excursions[4*k+1] = supply - idle1b_min
  let excursions[4*k+2] = idle2_max
  let excursions[4*k+3] = supply - idle2b_min
  let k = k + 1
end
let glitch_max_mv = vecmax(excursions)*1e3

* NON-OVERLAP
* An output is off once it falls below 10% and its complement rises above 90%, and on from the first of the two.
let gaps = vector(16)
let k = 0
while k < 8
  let start = first + k*period
  if p1e_on[k] > 0
    set one = p1e
    set two = p2e
    set next = p1o
  else
    set one = p1o
    set two = p2o
    set next = p1e
  end
  let second_half = start + 0.5*period
  let next_start = start + 0.75*period
  let one_fall = -1
  let oneb_rise = -1
  let two_rise = -1
  let twob_fall = -1
  let two_fall = -1
  let twob_rise = -1
  let next_rise = -1
  let nextb_fall = -1
  meas tran one_fall when v($one)=$&lo fall=1 from=$&start
  meas tran oneb_rise when v({$one}b)=$&hi rise=1 from=$&start
  meas tran two_rise when v($two)=$&lo rise=1 from=$&start
  meas tran twob_fall when v({$two}b)=$&hi fall=1 from=$&start
  meas tran two_fall when v($two)=$&lo fall=1 from=$&second_half
  meas tran twob_rise when v({$two}b)=$&hi rise=1 from=$&second_half
  meas tran next_rise when v($next)=$&lo rise=1 from=$&next_start
  meas tran nextb_fall when v({$next}b)=$&hi fall=1 from=$&next_start
  let failed = failed + (one_fall lt 0) + (oneb_rise lt 0) + (two_rise lt 0) + (twob_fall lt 0)
  let failed = failed + (two_fall lt 0) + (twob_rise lt 0) + (next_rise lt 0) + (nextb_fall lt 0)
  let one_off = (one_fall + oneb_rise + abs(one_fall - oneb_rise))/2
  let two_on = (two_rise + twob_fall - abs(two_rise - twob_fall))/2
  let two_off = (two_fall + twob_rise + abs(two_fall - twob_rise))/2
  let next_on = (next_rise + nextb_fall - abs(next_rise - nextb_fall))/2
  let gaps[2*k] = two_on - one_off
  let gaps[2*k+1] = next_on - two_off
  let k = k + 1
end
let nonoverlap_min_ns = vecmin(gaps)*1e9

* EDGES AND COMPLEMENT SKEW
* 10 to 90% edges of every output, and the time between an output and its complement crossing mid.
let edges = vector(16)
let skews = vector(8)
let k = 0
foreach node p1e p1o p2e p2o p1eb p1ob p2eb p2ob
  let r10 = -1
  let r90 = -1
  let f90 = -1
  let f10 = -1
  meas tran r10 when v($node)=$&lo rise=1 from=$&first
  meas tran r90 when v($node)=$&hi rise=1 from=$&first
  meas tran f90 when v($node)=$&hi fall=1 from=$&first
  meas tran f10 when v($node)=$&lo fall=1 from=$&first
  let failed = failed + (r10 lt 0) + (r90 lt 0) + (f90 lt 0) + (f10 lt 0)
  let edges[k] = r90 - r10
  let edges[k+1] = f10 - f90
  let k = k + 2
end
let edge_max_ns = vecmax(edges)*1e9
let k = 0
foreach node p1e p1o p2e p2o
  let true_rise = -1
  let true_fall = -1
  let comp_fall = -1
  let comp_rise = -1
  meas tran true_rise when v($node)=$&mid rise=1 from=$&first
  meas tran comp_fall when v({$node}b)=$&mid fall=1 from=$&first
  meas tran true_fall when v($node)=$&mid fall=1 from=$&first
  meas tran comp_rise when v({$node}b)=$&mid rise=1 from=$&first
  let failed = failed + (true_rise lt 0) + (comp_fall lt 0) + (true_fall lt 0) + (comp_rise lt 0)
  let skews[k] = abs(true_rise - comp_fall)
  let skews[k+1] = abs(true_fall - comp_rise)
  let k = k + 2
end
let skew_max_ns = vecmax(skews)*1e9

* SUPPLY CURRENT
let i_run = -999
let i_stop = -999
meas tran i_run avg i(Vphsel_supply) from=$&first to=$&last
meas tran i_stop avg i(Vphsel_supply) from=23u to=24u
let failed = failed + (i_run eq -999) + (i_stop eq -999)
let idd_phsel_ua = i_run*1e6
let idd_stop_na = i_stop*1e9

* CLOCK STOPPED
let stop_outputs = vector(4)
let stop_complements = vector(4)
let k = 0
foreach node p1e p1o p2e p2o
  let true_level = -999
  let comp_level = -999
  meas tran true_level find v($node) at=23.9u
  meas tran comp_level find v({$node}b) at=23.9u
  let failed = failed + (true_level eq -999) + (comp_level eq -999)
  let stop_outputs[k] = true_level
  let stop_complements[k] = comp_level
  let k = k + 1
end
let stop_max_v = vecmax(stop_outputs)
let stopb_min_v = vecmin(stop_complements)

* A measure that finds no point keeps its sentinel, so leave the figures out then.
if failed > 0
  echo "error: $&failed measures found no point"
  quit 1
end
echo "pe_count_ok = $&pe_count_ok"
echo "p2_follow_ok = $&p2_follow_ok"
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "glitch_max_mv = $&glitch_max_mv"
echo "idd_phsel_ua = $&idd_phsel_ua"
echo "idd_stop_na = $&idd_stop_na"
echo "stop_max_v = $&stop_max_v"
echo "stopb_min_v = $&stopb_min_v"
.endc
.end
