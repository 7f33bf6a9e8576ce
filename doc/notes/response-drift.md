# A plain transform of an unsettled record misread the 2 kHz gain

The response bench reads 250 samples from 0.5 ms, 0.44 ms after precharge
release. The ladder's DC settles with the bleeds' 1.06 ms mode, and the
FDNRs' constant charge keeps moving it, so vout drifts by several mV over the
record. A plain single-bin transform takes part of that drift into every bin.

Seen on the ladder with the product's clock chain and bias at tt (a
development deck, 1.5 ms, capacitors of the bench-phase predistortion),
reading 250 samples late in phase 2 from 0.3, 0.5, 0.8 and 1.0 ms: the plain
transform gave -6.67, -5.63, -6.46 and -5.97 dB at 2 kHz, a spread of 1 dB
within one run, and 39.2 to 61.0 dB at 32 kHz. The whole circuit's -5.60 dB
(CI run of ebbabd6) was read the same way from 0.5 ms.

Fix: bench/fourier.tcl fits each record with a constant, a quadratic drift
and the tones, and takes the drift out before the transform
(fourier::detrend). On the same four records this gave -6.24, -6.31, -6.27
and -6.29 dB at 2 kHz and 49.9 to 52.2 dB at 32 kHz, with a drift of -23 to
-7 mV over the record. The response and thd benches print the drift as
drift_out_mv, so a circuit that drifts more still shows it. Known-answer
tests in tests/fourier_test.tcl: a tone on a ramp and a bow comes back
exactly, a record without drift comes back unchanged, a singular or short
fit fails.

The drift itself is the FDNRs' DC current (doc/notes/fdnr-buffer-charge.md),
which is still open.
