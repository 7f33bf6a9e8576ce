beafil clock generator held by run with the clock stopped

* SUPPLIES
* vdd ramps up in 0.5 us, because the operating point with the bias cell and the delay ramps does not converge.
Vdd vdd 0 pwl(0 0 0.5u {vdd})

* STIMULUS
* clk runs at 500 kHz until 8 us, stops high from 9 us and low from 20 us.
Vclk clk_src 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0 3u 0 3.002u {vdd} 4u {vdd} 4.002u 0
+ 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0 7u 0 7.002u {vdd} 8u {vdd} 8.002u 0
+ 9u 0 9.002u {vdd} 20u {vdd} 20.002u 0)
Rclk clk_src clk 100
* run is high until 11 us, low to 28 us, high to 30 us, then low.
Vrun run_src 0 pwl(0 0 0.5u 0 0.502u {vdd} 11u {vdd} 11.002u 0 28u 0 28.002u {vdd} 30u {vdd} 30.002u 0)
Rrun run_src run 100

* BIAS
Xb vdd 0 ibfd2 ibfd4 ibout ibck vdd 0 beafil_bias
XMload2 ibfd2 ibfd2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMload4 ibfd4 ibfd4 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMloado ibout ibout 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
Cw_ibck ibck 0 20f ; wire estimate

* DEVICE UNDER TEST
Xgen clk run ibck p1 p1b p2 p2b g1a g1ab g1b g1bb g2b g2bb vdd 0 beafil_clkgeni

* LOADS
* switch gates and wire, lumped at the driver
Cl_p1 p1 0 2.04p
Cl_p1b p1b 0 2.04p
Cl_p2 p2 0 2.04p
Cl_p2b p2b 0 2.04p
Cl_g1a g1a 0 0.54p
Cl_g1ab g1ab 0 0.54p
Cl_g1b g1b 0 0.54p
Cl_g1bb g1bb 0 0.54p
Cl_g2b g2b 0 0.54p
Cl_g2bb g2bb 0 0.54p

.option method=gear reltol=1e-4
.tran 0.5n 40u

.control
set num_threads=1
run

* SAMPLES
* run high, clk stopped high (10.9 us) and low (29.9 us); run low, clk high (18.9 us);
* run low, clk low after run fell with p1 off (27.9 us) and with p2 on (39.9 us)
let failed = 0
foreach node p1 p1b p2 p2b g1a g1ab g1b g1bb g2b g2bb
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

* RUN LOW
* Each step line must be low and each complement high, with clk stopped high and stopped low.
let on_hi = vector(5)
let off_hi = vector(5)
let on_lo = vector(5)
let off_lo = vector(5)
let k = 0
foreach step p1 p2 g1a g1b g2b
  let on_hi[k] = {$step}_18.9u
  let off_hi[k] = {$step}b_18.9u
  let on_lo[k] = ({$step}_27.9u + {$step}_39.9u + abs({$step}_27.9u - {$step}_39.9u))/2
  let off_lo[k] = ({$step}b_27.9u + {$step}b_39.9u - abs({$step}b_27.9u - {$step}b_39.9u))/2
  let k = k + 1
end
let step_stop_hi_v = vecmax(on_hi)
let comp_stop_hi_v = vecmin(off_hi)
let step_stop_lo_v = vecmax(on_lo)
let comp_stop_lo_v = vecmin(off_lo)
echo "step_stop_hi_v = $&step_stop_hi_v"
echo "comp_stop_hi_v = $&comp_stop_hi_v"
echo "step_stop_lo_v = $&step_stop_lo_v"
echo "comp_stop_lo_v = $&comp_stop_lo_v"

* RUN HIGH
* With clk stopped high p1 stays on, and with clk stopped low p2 stays on.
echo "p1_run_clk_hi_v = $&p1_10.9u"
echo "p2_run_clk_hi_v = $&p2_10.9u"
echo "p1_run_clk_lo_v = $&p1_29.9u"
echo "p2_run_clk_lo_v = $&p2_29.9u"
.endc
.end
