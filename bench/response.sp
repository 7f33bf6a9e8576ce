beafil response: 2, 18 and 32 kHz tones and stopband tones at 40 and 100 kHz through the whole circuit
.include $ROOT/spice/beafil.spice
.include $ROOT/spice/beafil_ladder.spice
.model beafil_seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/beafil_seq.vvp"]

* SUPPLIES
vdd vdd 0 PWL(0 0 5u {vdd})
vddd vddd 0 PWL(0 0 5u {vddd})
vcm vcm 0 PWL(0 0 5u {vcm})
vss vss 0 0

* CLOCK AND ENABLE
* clk high from 1 us in every 2 us period; at tt the power-on reset releases
* near 8.4 us and precharge near 57 us
vclk clks 0 PULSE(0 {vddd} 1u 2n 2n 998n 2u)
rclk clks clk 100
ven ens 0 PWL(0 0 10u 0 10.002u {vddd})
ren ens en 100

* RELEASE CAPTURE
* trel integrates 1 V per 100 us while pre_nh is low, so it holds the time of
* this run's precharge release; the record carries it for the post script,
* which fails the run if trel still moves during the record
brel 0 trel I = (time > 0 && v(xdut.pre_nh) < {vdd/2}) ? 10u : 0
crel trel 0 1n
rrel trel 0 1e12

* INPUT
* from the release, three tones of 0.25 Vpp and two stopband tones of
* 0.125 Vpp, 1.0 Vpp at most, through the source resistance and the 150 kHz
* prefilter; a cosine start leaves the bleed mode unexcited
bsrc src 0 V = {vcm} + (v(xdut.pre_nh) > {vdd/2} ?
+ 0.125*(cos(2*pi*2e3*(time-1e-4*v(trel))) + cos(2*pi*18e3*(time-1e-4*v(trel)))
+ + cos(2*pi*32e3*(time-1e-4*v(trel))))
+ + 0.0625*(cos(2*pi*40e3*(time-1e-4*v(trel))) + cos(2*pi*100e3*(time-1e-4*v(trel))))
+ : 0)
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
* samples at 2.96 us + k 2 us, 250 of them from 0.50096 ms, 444 us after
* release at tt; the post script needs at least 430 us (5.5 of the slowest
* 78 us time constant) and whole periods of every tone in the 0.5 ms
save v(vin) v(adc) v(trel) v(ready) i(vdd) i(vddd)
tran 2u 0.99897m 0.50096m
meas tran idd_vdd avg i(vdd) from=0.501m to=0.9989m
meas tran idd_vddd avg i(vddd) from=0.501m to=0.9989m
meas tran ready_v find v(ready) at=0.99m
let idd_ua = -(idd_vdd + idd_vddd)*1e6
print idd_ua
print ready_v
linearize v(vin) v(adc) v(trel)
wrdata response.txt v(vin) v(adc) v(trel)
.endc
.end
