beafil review_release: precharge released at the input peak, common mode 50 mV high
.include $ROOT/spice/beafil.spice
.include $ROOT/spice/beafil_ladder.spice
.model beafil_seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/beafil_seq.vvp"]

* SUPPLIES
vdd vdd 0 PWL(0 0 5u {vdd})
vddd vddd 0 PWL(0 0 5u {vddd})
vcm vcm 0 PWL(0 0 5u {vcm})
vss vss 0 0

* CLOCK AND ENABLE
* clk high from 1 us in every 2 us period, so precharge releases at 55 us
vclk clks 0 PULSE(0 {vddd} 1u 2n 2n 998n 2u)
rclk clks clk 100
ven ens 0 PWL(0 0 10u 0 10.002u {vddd})
ren ens en 100

* INPUT
* the tone runs from the start, 50 mV above vcm, and peaks at the release
.param t_rel=55u
bsrc src 0 V = {vcm} + 0.05 + 0.5*cos(2*pi*4e3*(time-t_rel))
rsrc src vin 1k
cpre vin 0 1.061n

* ADC
* the ADC tracks vout late in phase 2 of every clock period, where vout has
* settled, into its 5 pF sampling capacitor
vtrack track 0 PULSE(0 1 2.5u 2n 2n 446n 2u)
sadc vout adc track 0 adcsw
.model adcsw sw vt=0.5 vh=0.1 ron=1k roff=1e12
cadc adc 0 5p

xdut vin vout vcm clk en ready vdd vddd vss beafil

* the d_cosim device makes XSPICE lower the truncation tolerance to 1;
* xtrtol=7 restores ngspice's own default (150 us of the whole circuit at tt
* agreed within 0.1 mV at vout and ran 1.7 times faster)
.option method=gear reltol=1e-4 xtrtol=7
.control
set num_threads=1
* samples at 2.96 us + k 2 us, 250 of them from 1.0 ms; a 20 ns step limit
* stopped the run on a clock edge with "timestep too small"
tran 2u 1.49897m 0.50096m 10n
meas tran vout_early avg v(adc) from=0.6m to=0.85m
meas tran vout_late avg v(adc) from=1.24897m to=1.49897m
let drift_mv = 1e3*(vout_late - vout_early)
meas tran vcm_v avg v(vcm) from=1.24897m to=1.49897m
let offset_mv = 1e3*(vout_late - vcm_v) - 25
print drift_mv offset_mv
linearize v(vin) v(adc)
wrdata thd.txt v(vin) v(adc)
.endc
.end
