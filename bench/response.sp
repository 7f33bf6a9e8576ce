beafil response: 2, 18 and 32 kHz tones through the whole circuit
.include $ROOT/spice/beafil.spice
.include $ROOT/spice/beafil_ladder.spice
.model beafil_seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/beafil_seq.vvp"]

* SUPPLIES
vdd vdd 0 PWL(0 0 5u {vdd})
vddd vddd 0 PWL(0 0 5u {vddd})
vcm vcm 0 PWL(0 0 5u {vcm})
vss vss 0 0

* CLOCK AND ENABLE
* clk high from 1 us in every 2 us period; the power-on reset releases near
* 8.4 us, so precharge releases at 57 us
vclk clks 0 PULSE(0 {vddd} 1u 2n 2n 998n 2u)
rclk clks clk 100
ven ens 0 PWL(0 0 10u 0 10.002u {vddd})
ren ens en 100

* INPUT
* three tones of 0.25 Vpp from precharge release, through the source
* resistance and the 150 kHz prefilter; a cosine start leaves the bleed mode
* unexcited
.param t_rel=57u
bsrc src 0 V = {vcm} + (time > t_rel ? 0.125*(cos(2*pi*2e3*(time-t_rel))
+ + cos(2*pi*18e3*(time-t_rel)) + cos(2*pi*32e3*(time-t_rel))) : 0)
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
* samples at 2.96 us + k 2 us, 250 of them from 0.5 ms, 0.44 ms after release
save v(vin) v(adc) v(ready) i(vdd) i(vddd)
tran 2u 0.99897m 0.50096m
meas tran idd_vdd avg i(vdd) from=0.501m to=0.9989m
meas tran idd_vddd avg i(vddd) from=0.501m to=0.9989m
meas tran ready_v find v(ready) at=0.99m
let idd_ua = -(idd_vdd + idd_vddd)*1e6
print idd_ua
print ready_v
linearize v(vin) v(adc)
wrdata response.txt v(vin) v(adc)
.endc
.end
