beafil loops: each amplifier's loop broken at its inverting input, with its real load

* ADC LOAD
.param cadc=5p

* BIAS AND LOOP BREAK
.param ibias=5u
.param lbreak=1T cbreak=1

* KIT DEVICE SIZES
* The cap_cmim sides are drawn for the nominal 1.5 fF/um2, so the load follows the cap corner.
.func side(c) {sqrt(c/1.5e-15)*1e-6}

* COMMON
Vcm cm 0 {vcm}
Vtest test 0 dc 0 ac 1

* FDNR BUFFERS
* The store that rests in a phase would float at DC, so both stores take their
* vcm switch in both phases here: one store more load than the circuit has.
* The hold node x, the buffer's input, is held at vcm (1 kOhm, 1 uF). In phase 2 the
* bootstrapped capacitors also feed the output back to x; that path is held
* too, so only the negative loop is measured, with the capacitors as its load.

* FDNR2 BUFFER, PHASE 1
* arm, K and one store charging from the output
Vsup_f2a vdd_f2a 0 {vdd}
Ibias_f2a vdd_f2a ib_f2a {ibias}
xa_f2a x_f2a inn_f2a out_f2a ib_f2a vdd_f2a 0 beafil_amp
Lbrk_f2a out_f2a inn_f2a {lbreak}
Cbrk_f2a inn_f2a test {cbreak}
xn_f2a cm x_f2a out_f2a vdd_f2a 0 0 vdd_f2a vdd_f2a 0 vdd_f2a 0 0 vdd_f2a 0 vdd_f2a 0 vdd_f2a cm vdd_f2a 0 beafil_fdnr2_sc
Rx_f2a x_f2a cm 1k
Cx_f2a x_f2a cm 1u

* FDNR2 BUFFER, PHASE 2
* arm, K and the old store bootstrapped onto the hold node
Vsup_f2b vdd_f2b 0 {vdd}
Ibias_f2b vdd_f2b ib_f2b {ibias}
xa_f2b x_f2b inn_f2b out_f2b ib_f2b vdd_f2b 0 beafil_amp
Lbrk_f2b out_f2b inn_f2b {lbreak}
Cbrk_f2b inn_f2b test {cbreak}
xn_f2b cm x_f2b out_f2b 0 vdd_f2b vdd_f2b 0 0 vdd_f2b vdd_f2b 0 0 vdd_f2b vdd_f2b 0 0 vdd_f2b cm vdd_f2b 0 beafil_fdnr2_sc
Rx_f2b x_f2b cm 1k
Cx_f2b x_f2b cm 1u

* FDNR4 BUFFER, PHASE 1
* arm, K and one store charging from the output
Vsup_f4a vdd_f4a 0 {vdd}
Ibias_f4a vdd_f4a ib_f4a {ibias}
xa_f4a x_f4a inn_f4a out_f4a ib_f4a vdd_f4a 0 beafil_amp
Lbrk_f4a out_f4a inn_f4a {lbreak}
Cbrk_f4a inn_f4a test {cbreak}
xn_f4a cm x_f4a out_f4a vdd_f4a 0 0 vdd_f4a vdd_f4a 0 vdd_f4a 0 0 vdd_f4a 0 vdd_f4a 0 vdd_f4a cm vdd_f4a 0 beafil_fdnr4_sc
Rx_f4a x_f4a cm 1k
Cx_f4a x_f4a cm 1u

* FDNR4 BUFFER, PHASE 2
* arm, K and the old store bootstrapped onto the hold node
Vsup_f4b vdd_f4b 0 {vdd}
Ibias_f4b vdd_f4b ib_f4b {ibias}
xa_f4b x_f4b inn_f4b out_f4b ib_f4b vdd_f4b 0 beafil_amp
Lbrk_f4b out_f4b inn_f4b {lbreak}
Cbrk_f4b inn_f4b test {cbreak}
xn_f4b cm x_f4b out_f4b 0 vdd_f4b vdd_f4b 0 0 vdd_f4b vdd_f4b 0 0 vdd_f4b vdd_f4b 0 0 vdd_f4b cm vdd_f4b 0 beafil_fdnr4_sc
Rx_f4b x_f4b cm 1k
Cx_f4b x_f4b cm 1u

* OUTPUT BUFFER
Vsup_out vdd_out 0 {vdd}
Ibias_out vdd_out ib_out {ibias}
Rcm_out cm inp_out 1k
xout inp_out inn_out out_out ib_out vdd_out 0 beafil_ampout
Lbrk_out out_out inn_out {lbreak}
Cbrk_out inn_out test {cbreak}
XCadc out_out 0 cap_cmim w={side(cadc)} l={side(cadc)} m=1
Cwadc out_out 0 0.5p ; wire estimate


.control
set num_threads=1

* SUPPLY CURRENT
op
let idd_amp_ua = -i(vsup_f2b)*1e6
let idd_ampout_ua = -i(vsup_out)*1e6
print idd_amp_ua idd_ampout_ua

* LOOP GAINS
ac dec 40 0.01 1G
set failed = 0
foreach loop f2a f2b f4a f4b out
  let gain = -v(out_$loop)/v(inn_$loop)
  let mag = db(gain)
  let phase = 180/pi*cph(gain)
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
  * The lowest point must still be on the flat part, or it is no DC gain.
  if abs(phase[0]) > 1
    echo "error: loop $loop is not flat at the lowest frequency"
    set failed = 1
  end
  let ugf_$loop = ugf
  let pm_$loop = 180 + phu
  let dc_$loop = mag[0]
end
if $failed > 0
  quit 1
end

* FIGURES
let pm_fdnr2_deg = (pm_f2a + pm_f2b - abs(pm_f2a - pm_f2b))/2
let pm_fdnr4_deg = (pm_f4a + pm_f4b - abs(pm_f4a - pm_f4b))/2
let pm_out_deg = pm_out
let gain_fdnr2_db = (dc_f2a + dc_f2b - abs(dc_f2a - dc_f2b))/2
let gain_fdnr4_db = (dc_f4a + dc_f4b - abs(dc_f4a - dc_f4b))/2
let gain_out_db = dc_out
let ugf_fdnr2_mhz = (ugf_f2a + ugf_f2b - abs(ugf_f2a - ugf_f2b))/2e6
let ugf_out_mhz = ugf_out/1e6
print pm_fdnr2_deg pm_fdnr4_deg pm_out_deg
print gain_fdnr2_db gain_fdnr4_db gain_out_db
print ugf_fdnr2_mhz ugf_out_mhz
.endc
.end
