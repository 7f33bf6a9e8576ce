Known answer of the two-island FDNR fit: the product's capacitor arrays
* The arrays of beafil_fdnr2i and beafil_fdnr4i (build/netlist, without their
* estimated strays, which tests/fdnri_fit_test.tcl drops) around an arm of
* ideal switches and an ideal follower, driven and metered as bench/fdnri_block.sp
* drives and meters the product's. Its terms are the charge equations'
* (synth/fdnr_arm.tcl) for the first-cut values and a follower gain of
* 1e5/(1 + 1e5); tests/fdnri_fit_test.tcl runs it and compares.

.lib cornerCAP.lib cap_typ
.include arrays.spice
.param vcm=1.9 vh=3.3

* ARM OF IDEAL PARTS
* The nodes and switches of beafil_fdnri, each switch 3 kOhm when closed (1 kOhm
* for the wide ones), the buffer a follower of gain 1e5/(1 + 1e5)
.subckt beafil_fdnri node rb u I J t g hIt hIb vt vb hJ vcm ibias p1 p1b p2 p2b g1a g1ab g1b g1bb g2b g2bb irs irsb jrs jrsb vdd
+ vss
ea u 0 bin u 1e5
ss1 rb node p1 0 swn
ss3 bin J p1 0 swn
ss4 t J p1 0 swn
ss5 g u p1 0 sww
sq9 hJ u p1 0 swn
sq3 bin vcm g1a 0 swn
sq4 vt u g1a 0 swn
sq5 vb vcm g1a 0 swn
sq6 vt vcm g1b 0 swn
sq7 vb hIb g1b 0 swn
sq8 hIt bin g1b 0 swn
ss6 rb I p2 0 swn
ss7 bin I p2 0 swn
ss8 t u p2 0 sww
ss9 g vcm p2 0 sww
sq1 hIt u p2 0 swn
sq2 hIb vcm p2 0 swn
sq10 hJ bin g2b 0 swn
* the buffer input's only capacitance, so that it is never a floating node
cbin bin vcm 1e-18
.ends
.model swn sw vt=1.65 vh=0 ron=3k roff=1e15
.model sww sw vt=1.65 vh=0 ron=1k roff=1e15

* SUPPLIES AND PHASES
* the phase sources of bench/fdnri_block.sp with its default timing (the clock
* generator's at tt), from 20 us; tests/fdnri_fit_test.tcl puts them here
vcm vcm 0 {vcm}
vss vss 0 0
vdd vdd 0 3.3
@PHASES@
* the islands are never reset here
virs irs 0 0
vjrs jrs 0 0

* DRIVE AND CHARGE METERS
* those of bench/fdnri_block.sp, put here by tests/fdnri_fit_test.tcl
@DRIVE@

x2 n2 0 vcm p1 0 p2 0 g1a 0 g1b 0 g2b 0 irs 0 jrs 0 vdd vss beafil_fdnr2i
x4 n4 0 vcm p1 0 p2 0 g1a 0 g1b 0 g2b 0 irs 0 jrs 0 vdd vss beafil_fdnr4i

.control
set num_threads=1
@RECORD@
.endc
.end
