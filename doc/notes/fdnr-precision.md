# Estimated parasitics left the passband 0.47 dB low

With the schematic's estimated parasitics in the predistortion, the ladder with
bench phases measured -6.53 dB at 2 kHz against -6.07 dB designed, at tt.

Cause: at low frequencies the FDNR's admittance is the small remainder of
Ch X(n) - (Ch + Ck - CR) X(n-1) + Cs X(n-2), so its coefficients must match to
about 0.01%. 10 fF on Ck moves the 2 kHz gain by 0.1 to 0.14 dB. Switch charge,
buffer settling and junctions moved them by tens of fF, which the estimates
could not predict. A fit of the transistor FDNR at tt gave a loss term of 4.7%
at half the edge (0.2% allowed) and arm zeros at radius 0.9969 and 0.9965.

Fix: bench/fdnr_fit.sp drives both arms and fits each arm's recursion;
bench/fdnr_fit.tcl -write turns the fit into effective parasitics
(synth/beafil_fdnr_measured.tcl), and the synthesis predistorts for those. After
one pass the loss term was 0.13% and 0.07% at half the edge, the constant term
below 0.3 fF and the zero radii 0.99991 and 1.00005.

The fit is made at tt. The other corners are checked by the review rows on the
same bench.

The whole circuit at tt, with its own clock generator, phase selector and bias,
then measured -5.60 dB at 2 kHz (0.47 dB high) and 45.9 dB at 32 kHz. Most of
that was the measurement (doc/notes/response-drift.md), but the arm fit was
also made with bench phases. Fitted again with the product's level shifter,
clock generator, phase selector and bias in the fit bench, the same
capacitors showed a loss term of 1.08% (FDNR2) and 0.24% (FDNR4) at half the
edge instead of 0.03%: the real phases' edges and skews move the switch
charge. The fit bench now always uses the real clock chain, and one
predistortion pass from it gave, on the whole circuit at tt (response bench,
CI run of 2a4f253, drift taken out), -6.304 dB at 2 kHz (0.235 dB from the design,
met), an 18 kHz error of 0.257 dB and 52.1 dB at 32 kHz.
