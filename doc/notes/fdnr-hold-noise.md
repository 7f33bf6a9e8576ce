# FDNR hold-node noise sets the dynamic range at about 45 dB

The noise estimate (bench/noise.sp with bench/noise_post.tcl) gives about
0.7 mV in band from each FDNR's hold node, against 14 to 21 uV from each ladder
resistor, so the estimated dynamic range is about 45 dB against 64 dB required.

Cause: the hold node x keeps the FDNR's state from period to period. Three
switches open on it every period and each leaves a kT/C charge on it. A charge
added to the state of a double integrator leaves through the arm resistor as a
current into the ladder node, and at low frequencies that node's impedance is
set by the terminations alone, so the noise rises towards low frequencies.
The review's budget treated the FDNR samples as voltages at the buffer output,
which reach vout with a gain of about Cd/2Ct; a charge on the hold node does not.

The same path turns a buffer offset into a DC current of 2 Cd vos per period.

Not fixed yet. An FDNR whose stored samples are differenced every period,
rather than accumulated on one node, would avoid both; it needs the ladder node
to exist in both phases. The dr row stays open with its best figure.
