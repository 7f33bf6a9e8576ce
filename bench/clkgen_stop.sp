beafil clock generator held by run with the clock stopped

* SUPPLIES
Vdd vdd 0 {vdd}

* STIMULUS
* clk runs at 500 kHz until 8 us, stops high from 9 us and low from 20 us.
Vclk clk_src 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0 3u 0 3.002u {vdd} 4u {vdd} 4.002u 0
+ 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0 7u 0 7.002u {vdd} 8u {vdd} 8.002u 0
+ 9u 0 9.002u {vdd} 20u {vdd} 20.002u 0)
Rclk clk_src clk 100
* run is high until 11 us, low to 28 us, high to 30 us, then low.
Vrun run_src 0 pwl(0 0 0.5u 0 0.502u {vdd} 11u {vdd} 11.002u 0 28u 0 28.002u {vdd} 30u {vdd} 30.002u 0)
Rrun run_src run 100

* DEVICE UNDER TEST
Xgen clk run p1 p1b p2 p2b vdd 0 beafil_clkgen

* LOADS
Cl_p1 p1 0 2p ; estimate of the switch gates
Cl_p1b p1b 0 2p ; estimate of the switch gates
Cl_p2 p2 0 2p ; estimate of the switch gates
Cl_p2b p2b 0 2p ; estimate of the switch gates

.option method=gear reltol=1e-4
.tran 0.2n 40u

.control
set num_threads=1
run

* SAMPLES
* run high, clk stopped high (10.9 us) and low (29.9 us); run low, clk high (18.9 us);
* run low, clk low after run fell with p1 off (27.9 us) and with p2 on (39.9 us)
let failed = 0
foreach node p1 p1b p2 p2b
  foreach at 10.9u 18.9u 27.9u 29.9u 39.9u
    let sample = -1
    meas tran sample find v($node) at=$at
    let failed = failed + (sample lt 0)
    let {$node}_$at = sample
  end
end

if failed > 0
  echo "error: $&failed measures found no point"
  quit 1
end

let p1_stop_hi_v = p1_18.9u
let p2_stop_hi_v = p2_18.9u
let p1b_stop_hi_v = p1b_18.9u
let p2b_stop_hi_v = p2b_18.9u
let p1_stop_lo_v = (p1_27.9u + p1_39.9u + abs(p1_27.9u - p1_39.9u))/2
let p2_stop_lo_v = (p2_27.9u + p2_39.9u + abs(p2_27.9u - p2_39.9u))/2
let p1b_stop_lo_v = (p1b_27.9u + p1b_39.9u - abs(p1b_27.9u - p1b_39.9u))/2
let p2b_stop_lo_v = (p2b_27.9u + p2b_39.9u - abs(p2b_27.9u - p2b_39.9u))/2
echo "p1_stop_hi_v = $&p1_stop_hi_v"
echo "p2_stop_hi_v = $&p2_stop_hi_v"
echo "p1b_stop_hi_v = $&p1b_stop_hi_v"
echo "p2b_stop_hi_v = $&p2b_stop_hi_v"
echo "p1_stop_lo_v = $&p1_stop_lo_v"
echo "p2_stop_lo_v = $&p2_stop_lo_v"
echo "p1b_stop_lo_v = $&p1b_stop_lo_v"
echo "p2b_stop_lo_v = $&p2b_stop_lo_v"
echo "p1_run_clk_hi_v = $&p1_10.9u"
echo "p2_run_clk_hi_v = $&p2_10.9u"
echo "p1_run_clk_lo_v = $&p1_29.9u"
echo "p2_run_clk_lo_v = $&p2_29.9u"
.endc
.end
