beafil amp_loop: buffer loops broken at u by double injection, with the FDNR islands attached

* The loop is opened between the amplifier output a and the node u by a
* series voltage source and a shunt current source at b. Each loop is built
* twice, once for each injection, and T = (Tv Ti - 1)/(Tv + Ti + 2).

.func side(c) {sqrt(c/1.5e-15)*1e-6}
.param cadc=5p

* ISLANDS AND LOADS
* Arm 4 is the arm 2 array scaled by 0.8. Bottom plates are 1% of each
* capacitor and sit on u for C2 and CR. The islands have no DC path in the
* circuit, so 1 TOhm leaks to vcm give the operating point their voltage.
.subckt load_p1 u bin cm jlow scale=1
XC2 bin u cap_cmim w={side(14.5p*scale)} l={side(14.5p*scale)} m=1
XCJ bin jlow cap_cmim w={side(14.5p*scale)} l={side(14.5p*scale)} m=1
XCR ro u cap_cmim w={side(5.4p*scale)} l={side(5.4p*scale)} m=1
XCL ro cm cap_cmim w={side(30p)} l={side(30p)} m=1
XCH u cm cap_cmim w={side(1p)} l={side(1p)} m=1
Cbp2 u 0 {0.01*14.5p*scale}
CbpR u 0 {0.01*5.4p*scale}
Cwu u 0 100f
Cwbin bin 0 20f
Rleak bin cm 1T
Rleakro ro cm 1T
.ends

.subckt load_p2 u bin cm scale=1
XC2 cm u cap_cmim w={side(14.5p*scale)} l={side(14.5p*scale)} m=1
XCR bin u cap_cmim w={side(5.4p*scale)} l={side(5.4p*scale)} m=1
XCD bin cm cap_cmim w={side(14.5p*scale)} l={side(14.5p*scale)} m=1
XCH u cm cap_cmim w={side(1p)} l={side(1p)} m=1
Cbp2 u 0 {0.01*14.5p*scale}
CbpR u 0 {0.01*5.4p*scale}
Cwu u 0 100f
Cwbin bin 0 20f
Rleak bin cm 1T
.ends

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vamp vamp 0 {vdd}
Vampo vampo 0 {vdd}

* BIAS
* the product's bias cell, one output for each amplifier
xb1 vdd 0 ib_f2p1v ib_f2p1i ib_f2p2v ib_ck1 vdd 0 beafil_bias
xb2 vdd 0 ib_f2p2i ib_f4p1v ib_f4p1i ib_ck2 vdd 0 beafil_bias
xb3 vdd 0 ib_f4p2v ib_f4p2i ib_outv ib_ck3 vdd 0 beafil_bias
xb4 vdd 0 ib_outi ib_st ib_rng ib_ck4 vdd 0 beafil_bias
xb5 vdd 0 ib_rngo ib_spare1 ib_spare2 ib_ck5 vdd 0 beafil_bias
Rspare1 ib_spare1 0 100k
Rspare2 ib_spare2 0 100k
Rck1 ib_ck1 0 100k
Rck2 ib_ck2 0 100k
Rck3 ib_ck3 0 100k
Rck4 ib_ck4 0 100k
Rck5 ib_ck5 0 100k

* FDNR2 PHASE 1
xa_f2p1v bin_f2p1v u_f2p1v a_f2p1v ib_f2p1v vdd 0 beafil_ampi
Vinj_f2p1v b_f2p1v a_f2p1v dc 0 ac 1
Iinj_f2p1v 0 b_f2p1v dc 0 ac 0
Vsns_f2p1v b_f2p1v u_f2p1v 0
xl_f2p1v u_f2p1v bin_f2p1v cm cm load_p1 scale=1

xa_f2p1i bin_f2p1i u_f2p1i a_f2p1i ib_f2p1i vdd 0 beafil_ampi
Vinj_f2p1i b_f2p1i a_f2p1i dc 0 ac 0
Iinj_f2p1i 0 b_f2p1i dc 0 ac 1
Vsns_f2p1i b_f2p1i u_f2p1i 0
xl_f2p1i u_f2p1i bin_f2p1i cm cm load_p1 scale=1

* FDNR2 PHASE 2
* the amplifier's own supply current is read here
xa_f2p2v bin_f2p2v u_f2p2v a_f2p2v ib_f2p2v vamp 0 beafil_ampi
Vinj_f2p2v b_f2p2v a_f2p2v dc 0 ac 1
Iinj_f2p2v 0 b_f2p2v dc 0 ac 0
Vsns_f2p2v b_f2p2v u_f2p2v 0
xl_f2p2v u_f2p2v bin_f2p2v cm load_p2 scale=1

xa_f2p2i bin_f2p2i u_f2p2i a_f2p2i ib_f2p2i vdd 0 beafil_ampi
Vinj_f2p2i b_f2p2i a_f2p2i dc 0 ac 0
Iinj_f2p2i 0 b_f2p2i dc 0 ac 1
Vsns_f2p2i b_f2p2i u_f2p2i 0
xl_f2p2i u_f2p2i bin_f2p2i cm load_p2 scale=1

* FDNR4 PHASE 1
xa_f4p1v bin_f4p1v u_f4p1v a_f4p1v ib_f4p1v vdd 0 beafil_ampi
Vinj_f4p1v b_f4p1v a_f4p1v dc 0 ac 1
Iinj_f4p1v 0 b_f4p1v dc 0 ac 0
Vsns_f4p1v b_f4p1v u_f4p1v 0
xl_f4p1v u_f4p1v bin_f4p1v cm cm load_p1 scale=0.8

xa_f4p1i bin_f4p1i u_f4p1i a_f4p1i ib_f4p1i vdd 0 beafil_ampi
Vinj_f4p1i b_f4p1i a_f4p1i dc 0 ac 0
Iinj_f4p1i 0 b_f4p1i dc 0 ac 1
Vsns_f4p1i b_f4p1i u_f4p1i 0
xl_f4p1i u_f4p1i bin_f4p1i cm cm load_p1 scale=0.8

* FDNR4 PHASE 2
xa_f4p2v bin_f4p2v u_f4p2v a_f4p2v ib_f4p2v vdd 0 beafil_ampi
Vinj_f4p2v b_f4p2v a_f4p2v dc 0 ac 1
Iinj_f4p2v 0 b_f4p2v dc 0 ac 0
Vsns_f4p2v b_f4p2v u_f4p2v 0
xl_f4p2v u_f4p2v bin_f4p2v cm load_p2 scale=0.8

xa_f4p2i bin_f4p2i u_f4p2i a_f4p2i ib_f4p2i vdd 0 beafil_ampi
Vinj_f4p2i b_f4p2i a_f4p2i dc 0 ac 0
Iinj_f4p2i 0 b_f4p2i dc 0 ac 1
Vsns_f4p2i b_f4p2i u_f4p2i 0
xl_f4p2i u_f4p2i bin_f4p2i cm load_p2 scale=0.8

* OUTPUT BUFFER
* input from the ladder's node D, taken as 1 kOhm from vcm
Rd_outv cm bin_outv 1k
xa_outv bin_outv u_outv a_outv ib_outv vampo 0 beafil_ampouti
Vinj_outv b_outv a_outv dc 0 ac 1
Iinj_outv 0 b_outv dc 0 ac 0
Vsns_outv b_outv u_outv 0
XCadc_outv u_outv 0 cap_cmim w={side(cadc)} l={side(cadc)} m=1
Cw_outv u_outv 0 0.5p

Rd_outi cm bin_outi 1k
xa_outi bin_outi u_outi a_outi ib_outi vdd 0 beafil_ampouti
Vinj_outi b_outi a_outi dc 0 ac 0
Iinj_outi 0 b_outi dc 0 ac 1
Vsns_outi b_outi u_outi 0
XCadc_outi u_outi 0 cap_cmim w={side(cadc)} l={side(cadc)} m=1
Cw_outi u_outi 0 0.5p

* INPUT RANGE
* both followers swept in DC together, the FDNR buffer with a hold as its
* load and the output buffer with the ADC's
Vrng rngdrv 0 {vcm}
Rrng rngdrv bin_rng 1k
xa_rng bin_rng u_rng u_rng ib_rng vdd 0 beafil_ampi
XCrng u_rng cm cap_cmim w={side(1p)} l={side(1p)} m=1
Rrngo rngdrv bin_rngo 1k
xa_rngo bin_rngo u_rngo u_rngo ib_rngo vdd 0 beafil_ampouti
XCrngo u_rngo 0 cap_cmim w={side(cadc)} l={side(cadc)} m=1

* PHASE 1 STEP
* A 0.5 V step on the far plate of Cj moves island J, and the buffer has to
* bring u after it against the k = 0.5 return through C2. Up at 0.2 us, down
* at 2.2 us, each judged 0.7 us after its start against the level at 1.9 us
* and 3.9 us.
Vstep jdrv 0 PWL(0 {vcm-0.25} 0.2u {vcm-0.25} 0.202u {vcm+0.25} 2.2u {vcm+0.25} 2.202u {vcm-0.25})
Rstep jdrv jlow 100
xa_st bin_st u_st u_st ib_st vdd 0 beafil_ampi
xl_st u_st bin_st cm jlow load_p1 scale=1

.control
set num_threads=1
set failed = 0

* OPERATING POINT
op
let idd_amp_ua = -i(vamp)*1e6
let idd_ampout_ua = -i(vampo)*1e6
let offset_mv = (v(u_rng) - v(bin_rng))*1e3
print idd_amp_ua idd_ampout_ua offset_mv
if idd_amp_ua < 20
  echo "error: the FDNR buffer is not biased"
  set failed = 1
end
if idd_ampout_ua < 20
  echo "error: the output buffer is not biased"
  set failed = 1
end

* INPUT RANGE
* The range ends where the follower's error moves 2 mV from its value at vcm.
dc vrng 0 3.6 5m
let err = v(u_rng) - v(bin_rng)
let erro = v(u_rngo) - v(bin_rngo)
let errmid = -1
let errmido = -1
meas dc errmid find err at=1.9 > /dev/null
meas dc errmido find erro at=1.9 > /dev/null
let bad = abs(err - errmid) - 2m
let bado = abs(erro - errmido) - 2m
let range_lo_v = -1
let range_hi_v = -1
let range_out_lo_v = -1
let range_out_hi_v = -1
meas dc range_lo_v when bad=0 fall=1 > /dev/null
meas dc range_hi_v when bad=0 rise=last > /dev/null
meas dc range_out_lo_v when bado=0 fall=1 > /dev/null
meas dc range_out_hi_v when bado=0 rise=last > /dev/null
if errmid = -1 | errmido = -1 | range_lo_v < 0 | range_hi_v < 0 | range_out_lo_v < 0 | range_out_hi_v < 0
  echo "error: a range end was not found"
  quit 1
end
print range_lo_v range_hi_v range_out_lo_v range_out_hi_v

* LOOP GAINS
ac dec 40 1 1G
foreach loop f2p1 f2p2 f4p1 f4p2 out
  let tv = -v(a_{$loop}v)/v(b_{$loop}v)
  let ti = i(vinj_{$loop}i)/i(vsns_{$loop}i)
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(loopgain)
  let phase = 180/pi*cph(loopgain)
  let ugf = -1
  let phu = -999
  meas ac ugf when mag=0 cross=last > /dev/null
  meas ac phu find phase when mag=0 cross=last > /dev/null
  if ugf < 0
    echo "error: no unity-gain crossing in loop $loop"
    set failed = 1
  end
  if phu < -900
    echo "error: no phase at the crossing in loop $loop"
    set failed = 1
  end
  if abs(phase[0]) > 2
    echo "error: loop $loop is not flat at the lowest frequency"
    set failed = 1
  end
  let ugf_{$loop} = ugf
  let pm_{$loop} = 180 + phu
  let dc_{$loop} = mag[0]
end

* The amplifier's own gain with its load is T/(1 - k), where k = v(bin)/v(u)
* is the island divider's return. The gain-bandwidth is |A| f at 100 kHz with
* the phase-2 load, and ugf_amp is where that |A| crosses 1.
foreach loop f2p2 f4p2
  let tv = -v(a_{$loop}v)/v(b_{$loop}v)
  let ti = i(vinj_{$loop}i)/i(vsns_{$loop}i)
  let amp = (tv*ti - 1)/(tv + ti + 2)/(1 - v(bin_{$loop}v)/v(u_{$loop}v))
  let ampdb = db(amp)
  let gbw = -1
  meas ac gbw when ampdb=0 cross=last > /dev/null
  if gbw < 0
    echo "error: no gain-bandwidth found in loop $loop"
    set failed = 1
  end
  let gbw_{$loop} = gbw
  let ampmag = mag(amp)
  let gbwp = -1
  meas ac gbwp find ampmag at=100k > /dev/null
  if gbwp < 0
    echo "error: no gain at 100 kHz in loop $loop"
    set failed = 1
  end
  let gbwp_{$loop} = gbwp*0.1
  let adc_{$loop} = ampdb[0]
end
if $failed > 0
  quit 1
end
let pm_fdnr2_p1_deg = pm_f2p1
let pm_fdnr2_p2_deg = pm_f2p2
let pm_fdnr4_p1_deg = pm_f4p1
let pm_fdnr4_p2_deg = pm_f4p2
let pm_out_deg = pm_out
let ugf_fdnr2_p1_mhz = ugf_f2p1/1e6
let ugf_fdnr2_p2_mhz = ugf_f2p2/1e6
let ugf_fdnr4_p1_mhz = ugf_f4p1/1e6
let ugf_fdnr4_p2_mhz = ugf_f4p2/1e6
let ugf_out_mhz = ugf_out/1e6
let ugf_amp_mhz = (gbw_f2p2 + gbw_f4p2 - abs(gbw_f2p2 - gbw_f4p2))/2e6
let gbw_mhz = (gbwp_f2p2 + gbwp_f4p2 - abs(gbwp_f2p2 - gbwp_f4p2))/2
let dc_gain_db = (adc_f2p2 + adc_f4p2 - abs(adc_f2p2 - adc_f4p2))/2
let dc_gain_out_db = dc_out
print pm_fdnr2_p1_deg pm_fdnr2_p2_deg pm_fdnr4_p1_deg pm_fdnr4_p2_deg pm_out_deg
print ugf_fdnr2_p1_mhz ugf_fdnr2_p2_mhz ugf_fdnr4_p1_mhz ugf_fdnr4_p2_mhz ugf_out_mhz
print gbw_mhz ugf_amp_mhz dc_gain_db dc_gain_out_db

* NOISE
* output noise of the closed loop at u, integrated to well past its bandwidth
noise v(u_f2p1v) vinj_f2p1v dec 20 10 1G
setplot noise2
let vn_fdnr2_p1_uv = onoise_total*1e6
print vn_fdnr2_p1_uv
noise v(u_f2p2v) vinj_f2p2v dec 20 10 1G
setplot noise4
let vn_fdnr2_p2_uv = onoise_total*1e6
print vn_fdnr2_p2_uv
noise v(u_f4p1v) vinj_f4p1v dec 20 10 1G
setplot noise6
let vn_fdnr4_p1_uv = onoise_total*1e6
print vn_fdnr4_p1_uv
noise v(u_f4p2v) vinj_f4p2v dec 20 10 1G
setplot noise8
let vn_fdnr4_p2_uv = onoise_total*1e6
print vn_fdnr4_p2_uv
noise v(u_outv) vinj_outv dec 20 10 1G
setplot noise10
let vn_out_uv = onoise_total*1e6
print vn_out_uv
noise v(u_outv) vinj_outv dec 20 20 20k
setplot noise12
let vn_out_inband_uv = onoise_total*1e6
print vn_out_inband_uv

* PHASE 1 SETTLING
option noinit
tran 2n 4u
let vstart = -1
let vup = -1
let vupend = -1
let vdown = -1
let vdownend = -1
meas tran vstart find v(u_st) at=0.19u > /dev/null
meas tran vup find v(u_st) at=0.9u > /dev/null
meas tran vupend find v(u_st) at=1.9u > /dev/null
meas tran vdown find v(u_st) at=2.9u > /dev/null
meas tran vdownend find v(u_st) at=3.9u > /dev/null
if vstart < 0 | vup < 0 | vupend < 0 | vdown < 0 | vdownend < 0
  echo "error: the settling points were not found"
  set failed = 1
end
let stepup = vupend - vstart
let stepdown = vupend - vdownend
if abs(stepup) < 0.4 | abs(stepdown) < 0.4
  echo "error: the step at u is not about 0.5 V"
  set failed = 1
end
let settle_up_ppm = abs(vup - vupend)/abs(stepup)*1e6
let settle_down_ppm = abs(vdown - vdownend)/abs(stepdown)*1e6
if $failed > 0
  quit 1
end
let settle_p1_ppm = (settle_up_ppm + settle_down_ppm + abs(settle_up_ppm - settle_down_ppm))/2
print settle_up_ppm settle_down_ppm
print settle_p1_ppm
.endc
.end
