beafil power-good release and return points with the top level's four level shifters as load

* POWER-GOOD WITH ITS LOAD IN THE TOP LEVEL
* the four level shifters on force, inputs low, with their output wire estimates
.subckt pwrgood_loaded vddd force rstn vdd
Xpg vddd force rstn vdd 0 beafil_pwrgood
Xlclk 0 force clkh clkhb vddd vdd 0 beafil_ls
Xlrun 0 force runh runhb vddd vdd 0 beafil_ls
Xlpre 0 force pre_nh preh vddd vdd 0 beafil_ls
Xlbias 0 force ben benb vddd vdd 0 beafil_ls
Cw_clkh clkh 0 20f
Cw_clkhb clkhb 0 5f
Cw_runh runh 0 20f
Cw_runhb runhb 0 5f
Cw_pre_nh pre_nh 0 20f
Cw_preh preh 0 20f
Cw_ben ben 0 20f
Cw_benb benb 0 20f
.ends

* CASE R, VDD RAMPS UP TO 3.6 V AND BACK AT 1 V/MS, VDDD UP
* below 1.2 V the cell's logic is not yet defined, so the ramp starts there
Vdd_r vdd_r 0 pwl(0 0 10u 1.2 20u 1.2 2420u 3.6 2500u 3.6 4900u 1.2)
Vddd_r vddd_r 0 pwl(0 0 1u 0 2u {vddd})
Xcase_r vddd_r force_r rstn_r vdd_r pwrgood_loaded

* CASE H, VDD HELD AT THE CORNER'S SUPPLY
Vdd_h vdd_h 0 pwl(0 0 10u {vdd})
Vddd_h vddd_h 0 pwl(0 0 1u 0 2u {vddd})
Xcase_h vddd_h force_h rstn_h vdd_h pwrgood_loaded

.option method=gear reltol=1e-4
.tran 100n 4900u

.control
set num_threads=1
save v(vdd_r) v(force_r) v(rstn_r) v(vdd_h) v(force_h) v(rstn_h)
run
let failed = 0

* CASE R
let t_release = -1
let t_return = -1
meas tran t_release when v(force_r)=v(vdd_r)*0.5 fall=1 from=20u
meas tran t_return when v(force_r)=v(vdd_r)*0.5 rise=1 from=2500u
let failed = failed + (t_release le 0) + (t_return le 0)
let release_v = -1
let return_v = -1
meas tran release_v find v(vdd_r) at=$&t_release
meas tran return_v find v(vdd_r) at=$&t_return
let failed = failed + (release_v le -1) + (return_v le -1)
let hysteresis_mv = (release_v - return_v)*1e3

* CASE H
let force_held_v = -1
let rstn_held_v = -1
meas tran force_held_v find v(force_h) at=300u
meas tran rstn_held_v find v(rstn_h) at=300u
let failed = failed + (force_held_v le -1) + (rstn_held_v le -1)

if failed > 0
  echo "error: $&failed measures found no point"
  quit 1
end
echo "release_v = $&release_v"
echo "return_v = $&return_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "force_held_v = $&force_held_v"
echo "rstn_held_v = $&rstn_held_v"
.endc
.end
