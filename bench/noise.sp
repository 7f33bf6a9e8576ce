beafil noise: the amplifiers' own noise, for the dynamic-range estimate
* The FDNR buffer drives one store capacitor through its switch, as at the end
* of phase 1; the output buffer drives the ADC's 5 pF and 0.5 pF of wire.
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 DC {vcm} AC 1
i2 vdd ib2 5u
io vdd ibo 5u
xa in u u ib2 vdd vss beafil_amp
xsw u st vdd vss vdd vss beafil_tgw
xst st vcm cap_cmim w=20e-6 l=20e-6 m=1
xst2 st vcm cap_cmim w=20e-6 l=20e-6 m=1
vcmr vcm 0 {vcm}
xo in vout vout ibo vdd vss beafil_ampout
cload vout 0 5.5p
.control
noise v(u) vin dec 20 10 100meg
setplot noise2
let vn_fdnr_amp_uv = sqrt(onoise_total^2)*1e6
print vn_fdnr_amp_uv
noise v(vout) vin dec 20 10 100meg
setplot noise4
let vn_ampout_total_uv = onoise_total*1e6
print vn_ampout_total_uv
noise v(vout) vin dec 20 20 20k
setplot noise6
let vn_ampout_inband_uv = onoise_total*1e6
print vn_ampout_inband_uv
.endc
.end
