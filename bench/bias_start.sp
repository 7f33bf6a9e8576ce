* beafil_bias start-up from zero current

.option method=gear reltol=1e-4

* SUPPLY AND ENABLE
vsup vdd 0 pwl(0 0 10u {vdd})
ven en_drive 0 pwl(0 0 20u 0 20.002u {vdd})
venb enb_drive 0 pwl(0 0 10u {vdd} 20u {vdd} 20.002u 0)
ren en_drive en 1k
renb enb_drive enb 1k

xdut en enb ibfd2 ibfd4 ibout ibck vdd 0 beafil_bias

* AMPLIFIER AND CLOCK GENERATOR BIAS INPUTS
vmeas_fd2 ibfd2 load_fd2 0
vmeas_fd4 ibfd4 load_fd4 0
vmeas_out ibout load_out 0
vmeas_ck ibck load_ck 0
xload_fd2 load_fd2 load_fd2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xload_fd4 load_fd4 load_fd4 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xload_out load_out load_out 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xload_ck load_ck load_ck 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

.control
set num_threads=1
tran 5n 100u 0 20n

* FINAL VALUES
meas tran final_fd2 avg i(vmeas_fd2) from=95u to=100u
meas tran final_fd4 avg i(vmeas_fd4) from=95u to=100u
meas tran final_out avg i(vmeas_out) from=95u to=100u
meas tran final_ck avg i(vmeas_ck) from=95u to=100u
meas tran idd_run avg i(vsup) from=95u to=100u
meas tran idd_off avg i(vsup) from=17u to=19.9u

* SETTLING
* Every sample outside the 2% band marks its time; start-up ends at the first sample after the last mark.
* An output that never came up reads below 1 uA and is marked everywhere, so startup_us becomes about 1e9.
let outside = (abs(i(vmeas_fd2) - final_fd2) gt 0.02 * abs(final_fd2)) or (final_fd2 lt 1u)
let outside = outside or (abs(i(vmeas_fd4) - final_fd4) gt 0.02 * abs(final_fd4)) or (final_fd4 lt 1u)
let outside = outside or (abs(i(vmeas_out) - final_out) gt 0.02 * abs(final_out)) or (final_out lt 1u)
let outside = outside or (abs(i(vmeas_ck) - final_ck) gt 0.02 * abs(final_ck)) or (final_ck lt 1u)
let last_outside = vecmax(time * outside)
let after = time + 1e3 * (time le last_outside)
let startup_us = (vecmin(after) - 20u) * 1e6

* The final value holds only if the run after the edge is at least three times the start-up.
if startup_us * 3 gt 80
  let startup_us = 1e9
end

let ibias_ua = final_fd2 * 1e6
let ibfd4_ua = final_fd4 * 1e6
let ibout_ua = final_out * 1e6
let ibck_ua = final_ck * 1e6
let idd_bias_ua = -idd_run * 1e6
let idd_off_ua = -idd_off * 1e6
let startup_node_v = v(xdut.x)[length(time) - 1]
print startup_us ibias_ua ibfd4_ua ibout_ua ibck_ua idd_bias_ua idd_off_ua startup_node_v
.endc

.end
