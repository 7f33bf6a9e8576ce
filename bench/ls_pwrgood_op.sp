beafil level shifter and power-good, operating points for the schematics

* SUPPLIES, VDDD PRESENT
Vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
Vddd vddd 0 pwl(0 0 1u 0 2u {vddd})
Vmeas_pg vdd vdd_pg 0
Vmeas_ls vdd vdd_ls 0
Vmeasd_ls vddd vddd_ls 0

* BLOCKS
Xpg vddd force rstn vdd_pg 0 beafil_pwrgood
Xls in force out outb vddd_ls vdd_ls 0 beafil_ls
Vin in_src 0 pwl(0 0 30u 0 30.002u {vddd} 50u {vddd} 50.002u 0)
Rin in_src in 1k
* wire estimates as in the top level
Cout out 0 20f
Coutb outb 0 20f

* POWER-GOOD WITH VDDD ABSENT
Vdd_off vdd_off 0 pwl(0 0 1u 0 11u {vdd})
Xpg_off 0 force_off rstn_off vdd_off 0 beafil_pwrgood

.option method=gear reltol=1e-4
.tran 2n 70u

.control
set num_threads=1
save v(vdd) v(vddd) v(in) v(out) v(outb) v(force) v(rstn) v(force_off)
+ v(xls.latch) v(xls.latchb) v(xls.foot) v(xls.inb) v(xls.forceb)
+ v(xpg.tap) v(xpg.lower) v(xpg.vdd_low) v(xpg.vddd_low) v(xpg.release) v(xpg.fault)
+ v(xpg_off.tap) v(xpg_off.vdd_low) v(xpg_off.vddd_low)
+ i(Vmeas_pg) i(Vmeas_ls) i(Vmeasd_ls) i(Vdd_off)
+ @n.xpg.xmpdet.nsg13_hv_pmos[ids] @n.xpg.xmpddd.nsg13_hv_pmos[ids]
run
let failed = 0

* LEVEL SHIFTER
let vdd_level = vecmax(v(vdd))
let vddd_level = vecmax(v(vddd))
let t_in_rise = -1
let t_in_fall = -1
let t_out_rise = -1
let t_out_fall = -1
let out_rise_ns = -1
let out_fall_ns = -1
meas tran t_in_rise when v(in)=$&vddd_level*0.5 rise=1
meas tran t_in_fall when v(in)=$&vddd_level*0.5 fall=1
meas tran t_out_rise when v(out)=$&vdd_level*0.5 rise=1 from=20u
meas tran t_out_fall when v(out)=$&vdd_level*0.5 fall=1 from=20u
meas tran out_rise_ns trig v(out) val=$&vdd_level*0.1 rise=1 targ v(out) val=$&vdd_level*0.9 rise=1 from=20u
meas tran out_fall_ns trig v(out) val=$&vdd_level*0.9 fall=1 targ v(out) val=$&vdd_level*0.1 fall=1 from=20u
let failed = failed + (t_in_rise lt 0) + (t_in_fall lt 0) + (t_out_rise lt 0) + (t_out_fall lt 0)
let failed = failed + (out_rise_ns lt 0) + (out_fall_ns lt 0)
let ls_delay_rise_ns = (t_out_rise - t_in_rise)*1e9
let ls_delay_fall_ns = (t_out_fall - t_in_fall)*1e9
let ls_out_rise_ns = out_rise_ns*1e9
let ls_out_fall_ns = out_fall_ns*1e9
let i_hi = -1
let id_hi = -1
let i_lo = -1
let id_lo = -1
meas tran i_hi avg i(Vmeas_ls) from=40u to=48u
meas tran id_hi avg i(Vmeasd_ls) from=40u to=48u
meas tran i_lo avg i(Vmeas_ls) from=60u to=68u
meas tran id_lo avg i(Vmeasd_ls) from=60u to=68u
let failed = failed + (i_hi le -1) + (id_hi le -1) + (i_lo le -1) + (id_lo le -1)
let ls_idd_in_high_pa = (i_hi + id_hi)*1e12
let ls_idd_in_low_pa = (i_lo + id_lo)*1e12
let q = -1
meas tran q integ i(Vmeas_ls) from=29.9u to=30.5u
let failed = failed + (q le -1)
let ls_charge_in_rise_fc = q*1e15
let ls_latch_in_high_v = -1
let ls_latchb_in_high_v = -1
let ls_foot_in_high_v = -1
let ls_latch_in_low_v = -1
let ls_latchb_in_low_v = -1
let ls_foot_in_low_v = -1
meas tran ls_latch_in_high_v find v(xls.latch) at=45u
meas tran ls_latchb_in_high_v find v(xls.latchb) at=45u
meas tran ls_foot_in_high_v find v(xls.foot) at=45u
meas tran ls_latch_in_low_v find v(xls.latch) at=65u
meas tran ls_latchb_in_low_v find v(xls.latchb) at=65u
meas tran ls_foot_in_low_v find v(xls.foot) at=65u
let failed = failed + (ls_latch_in_high_v le -1) + (ls_latchb_in_high_v le -1) + (ls_foot_in_high_v le -1)
let failed = failed + (ls_latch_in_low_v le -1) + (ls_latchb_in_low_v le -1) + (ls_foot_in_low_v le -1)

* POWER-GOOD, VDDD PRESENT
let i_pg = -1
let i_det = -1
let i_ddd = -1
meas tran i_pg avg i(Vmeas_pg) from=60u to=68u
meas tran i_det avg @n.xpg.xmpdet.nsg13_hv_pmos[ids] from=60u to=68u
meas tran i_ddd avg @n.xpg.xmpddd.nsg13_hv_pmos[ids] from=60u to=68u
let failed = failed + (i_pg le -1) + (i_det le -1) + (i_ddd le -1)
let pg_idd_ua = i_pg*1e6
let pg_mpdet_ua = abs(i_det)*1e6
let pg_mpddd_ua = abs(i_ddd)*1e6
let pg_tap_v = -1
let pg_lower_v = -1
let pg_vdd_low_v = -1
let pg_vddd_low_v = -1
let pg_release_v = -1
let pg_force_v = -1
let pg_rstn_v = -1
meas tran pg_tap_v find v(xpg.tap) at=65u
meas tran pg_lower_v find v(xpg.lower) at=65u
meas tran pg_vdd_low_v find v(xpg.vdd_low) at=65u
meas tran pg_vddd_low_v find v(xpg.vddd_low) at=65u
meas tran pg_release_v find v(xpg.release) at=65u
meas tran pg_force_v find v(force) at=65u
meas tran pg_rstn_v find v(rstn) at=65u
let failed = failed + (pg_tap_v le -1) + (pg_lower_v le -1)
let failed = failed + (pg_vdd_low_v le -1) + (pg_vddd_low_v le -1) + (pg_release_v le -1)
let failed = failed + (pg_force_v le -1) + (pg_rstn_v le -1)
* the rest of the block is static CMOS and draws leakage only
let pg_divider_ua = pg_idd_ua - pg_mpdet_ua - pg_mpddd_ua

* POWER-GOOD, VDDD ABSENT
let i_off = -1
meas tran i_off avg i(Vdd_off) from=60u to=68u
let failed = failed + (i_off le -1)
let pg_off_idd_pa = -i_off*1e12
let pg_off_tap_v = -1
let pg_off_vdd_low_v = -1
let pg_off_vddd_low_v = -1
let pg_off_force_v = -1
meas tran pg_off_tap_v find v(xpg_off.tap) at=65u
meas tran pg_off_vdd_low_v find v(xpg_off.vdd_low) at=65u
meas tran pg_off_vddd_low_v find v(xpg_off.vddd_low) at=65u
meas tran pg_off_force_v find v(force_off) at=65u
let failed = failed + (pg_off_tap_v le -1) + (pg_off_vdd_low_v le -1)
let failed = failed + (pg_off_vddd_low_v le -1) + (pg_off_force_v le -1)

if failed > 0
  echo "error: $&failed measures found no point"
  quit 1
end
echo "ls_delay_rise_ns = $&ls_delay_rise_ns"
echo "ls_delay_fall_ns = $&ls_delay_fall_ns"
echo "ls_out_rise_ns = $&ls_out_rise_ns"
echo "ls_out_fall_ns = $&ls_out_fall_ns"
echo "ls_idd_in_high_pa = $&ls_idd_in_high_pa"
echo "ls_idd_in_low_pa = $&ls_idd_in_low_pa"
echo "ls_charge_in_rise_fc = $&ls_charge_in_rise_fc"
echo "ls_latch_in_high_v = $&ls_latch_in_high_v"
echo "ls_latchb_in_high_v = $&ls_latchb_in_high_v"
echo "ls_foot_in_high_v = $&ls_foot_in_high_v"
echo "ls_latch_in_low_v = $&ls_latch_in_low_v"
echo "ls_latchb_in_low_v = $&ls_latchb_in_low_v"
echo "ls_foot_in_low_v = $&ls_foot_in_low_v"
echo "pg_idd_ua = $&pg_idd_ua"
echo "pg_mpdet_ua = $&pg_mpdet_ua"
echo "pg_mpddd_ua = $&pg_mpddd_ua"
echo "pg_divider_ua = $&pg_divider_ua"
echo "pg_tap_v = $&pg_tap_v"
echo "pg_lower_v = $&pg_lower_v"
echo "pg_vdd_low_v = $&pg_vdd_low_v"
echo "pg_vddd_low_v = $&pg_vddd_low_v"
echo "pg_release_v = $&pg_release_v"
echo "pg_force_v = $&pg_force_v"
echo "pg_rstn_v = $&pg_rstn_v"
echo "pg_off_idd_pa = $&pg_off_idd_pa"
echo "pg_off_tap_v = $&pg_off_tap_v"
echo "pg_off_vdd_low_v = $&pg_off_vdd_low_v"
echo "pg_off_vddd_low_v = $&pg_off_vddd_low_v"
echo "pg_off_force_v = $&pg_off_force_v"
.endc
.end
