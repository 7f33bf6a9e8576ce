beafil power-good and level shifter across supply order and a core supply dip

* CASE A, VDD RAMPS WITH VDDD AT 0, VDDD ARRIVES AT 110 US
Vdd_a vdd_a 0 pwl(0 0 1u 0 11u {vdd})
Vddd_a vddd_a 0 pwl(0 0 110u 0 111u {vddd})
Vmeas_a vdd_a vdd_a_blocks 0
Xpg_a vddd_a force_a rstn_a vdd_a_blocks 0 beafil_pwrgood
Xls_a vddd_a force_a out_a outb_a vddd_a vdd_a_blocks 0 beafil_ls

* CASE B, VDDD DIPS TO 0.7 V FOR 20 US
Vdd_b vdd_b 0 pwl(0 0 1u 0 11u {vdd})
Vddd_b vddd_b 0 pwl(0 0 1u 0 11u {vddd} 60u {vddd} 60.1u 0.7 80u 0.7 80.1u {vddd})
Vmeas_pg_b vdd_b vdd_b_pg 0
Vmeasd_pg_b vddd_b vddd_b_pg 0
Vmeas_ls_b vdd_b vdd_b_ls 0
Vmeasd_ls_b vddd_b vddd_b_ls 0
Xpg_b vddd_b_pg force_b rstn_b vdd_b_pg 0 beafil_pwrgood
Xls_b vddd_b force_b out_b outb_b vddd_b_ls vdd_b_ls 0 beafil_ls

* CASE C, VDD RAMPS WITH VDDD ALREADY UP
Vdd_c vdd_c 0 pwl(0 0 20u 0 30u {vdd})
Vddd_c vddd_c 0 pwl(0 0 1u 0 2u {vddd})
Xpg_c vddd_c force_c rstn_c vdd_c 0 beafil_pwrgood
Xls_c vddd_c force_c out_c outb_c vddd_c vdd_c 0 beafil_ls

* CASE D, SLOW VDD RAMP WITH VDDD ALREADY UP
Vdd_d vdd_d 0 pwl(0 0 20u 0 1020u {vdd})
Vddd_d vddd_d 0 pwl(0 0 1u 0 2u {vddd})
Xpg_d vddd_d force_d rstn_d vdd_d 0 beafil_pwrgood
Xls_d vddd_d force_d out_d outb_d vddd_d vdd_d 0 beafil_ls

.option method=gear reltol=1e-4
.tran 10n 1100u

.control
set num_threads=1
run
let failed = 0

* CASE A
let force_vddd_off_v = -1
let ls_out_vddd_off_v = -1
let i_a = -1
meas tran force_vddd_off_v find v(force_a) at=100u
meas tran ls_out_vddd_off_v find v(out_a) at=100u
meas tran i_a avg i(Vmeas_a) from=90u to=100u
let failed = failed + (force_vddd_off_v lt 0) + (ls_out_vddd_off_v lt -0.5) + (i_a lt 0)
let idd_vddd_off_ua = i_a*1e6
let force_vddd_late_v = -1
let ls_out_vddd_late_v = -1
meas tran force_vddd_late_v find v(force_a) at=140u
meas tran ls_out_vddd_late_v find v(out_a) at=140u
let failed = failed + (force_vddd_late_v lt -0.5) + (ls_out_vddd_late_v lt -0.5)

* CASE B
let force_dip_v = -1
let rstn_dip_v = -1
let force_after_dip_v = -1
meas tran force_dip_v find v(force_b) at=78u
meas tran rstn_dip_v find v(rstn_b) at=78u
meas tran force_after_dip_v find v(force_b) at=140u
let failed = failed + (force_dip_v lt 0) + (rstn_dip_v lt -0.5) + (force_after_dip_v lt -0.5)
let i_pg = -1
let id_pg = -1
let i_ls = -1
let id_ls = -1
meas tran i_pg avg i(Vmeas_pg_b) from=40u to=50u
meas tran id_pg avg i(Vmeasd_pg_b) from=40u to=50u
meas tran i_ls avg i(Vmeas_ls_b) from=40u to=50u
meas tran id_ls avg i(Vmeasd_ls_b) from=40u to=50u
let failed = failed + (i_pg lt 0) + (id_pg lt -1e-9) + (i_ls lt -1e-9) + (id_ls lt -1e-9)
let idd_pwrgood_ua = (i_pg + id_pg)*1e6
let idd_ls_static_ua = (i_ls + id_ls)*1e6

* CASE C
let supply = vecmax(v(vdd_c))
let t90 = -1
let t_release = -1
meas tran t90 when v(vdd_c)=$&supply*0.9 rise=1
meas tran t_release when v(force_c)=$&supply*0.5 fall=1 from=20u
let failed = failed + (t90 lt 0) + (t_release lt 0)
let force_release_us = (t_release - t90)*1e6
* rstn must stay low from the end of the vddd ramp until force starts to fall
let t_start = -1
let rstn_early_max_v = -1
meas tran t_start when v(force_c)=$&supply*0.9 fall=1 from=20u
meas tran rstn_early_max_v max v(rstn_c) from=5u to=$&t_start
let failed = failed + (t_start lt 0) + (rstn_early_max_v lt -0.5)

* CASE D
let t_slow = -1
let t_slow_start = -1
let vdd_slow_release_v = -1
let rstn_slow_early_max_v = -1
* Below about 1 V the logic of the block is not defined, so the search starts there.
let t_slow_from = -1
meas tran t_slow_from when v(vdd_d)=1 rise=1
meas tran t_slow when v(force_d)=v(vdd_d)*0.5 fall=1 from=$&t_slow_from
meas tran t_slow_start when v(force_d)=v(vdd_d)*0.9 fall=1 from=$&t_slow_from
meas tran vdd_slow_release_v find v(vdd_d) at=$&t_slow
meas tran rstn_slow_early_max_v max v(rstn_d) from=5u to=$&t_slow_start
let failed = failed + (t_slow_from lt 0) + (t_slow lt 0) + (t_slow_start lt 0) + (vdd_slow_release_v lt 0) + (rstn_slow_early_max_v lt -0.5)

if failed > 0
  echo "error: $&failed measures found no point"
  quit 1
end
echo "force_vddd_off_v = $&force_vddd_off_v"
echo "ls_out_vddd_off_v = $&ls_out_vddd_off_v"
echo "idd_vddd_off_ua = $&idd_vddd_off_ua"
echo "force_vddd_late_v = $&force_vddd_late_v"
echo "ls_out_vddd_late_v = $&ls_out_vddd_late_v"
echo "idd_pwrgood_ua = $&idd_pwrgood_ua"
echo "idd_ls_static_ua = $&idd_ls_static_ua"
echo "force_dip_v = $&force_dip_v"
echo "rstn_dip_v = $&rstn_dip_v"
echo "force_after_dip_v = $&force_after_dip_v"
echo "force_release_us = $&force_release_us"
echo "rstn_early_max_v = $&rstn_early_max_v"
echo "vdd_slow_release_v = $&vdd_slow_release_v"
echo "rstn_slow_early_max_v = $&rstn_slow_early_max_v"
.endc
.end
