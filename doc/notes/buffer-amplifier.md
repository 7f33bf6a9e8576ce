# Two-island FDNR buffer (beafil_ampi) and output buffer

Design failures met while sizing both buffers on bench amp_loop, whose loops
are broken at the output by double injection with the islands attached.

## Bias-line noise

The 12:1 sink mirror copied the noise of the bias cell and of the diode onto
the output: 61 uV sampled at the output at tt, 49 uV with an ideal reference.
Fix: an RC filter on the tail and sink gates (rhigh 100 kOhm, 5 pF).

## Filter too slow

The first filter (250 kOhm, 2 pF) let a step at the output kick the sink gate
through its gate-drain capacitance, and the phase-1 residue rose from 6 to
105 ppm at tt. Fix: 100 kOhm and 5 pF.

## Zero resistor too large

At 5.2 kOhm the zero fell inside the phase-1 loop (93 degrees of margin) and
the ss_cold settling was 164 ppm. Fix: 2.7 kOhm, below the pole-cancelling
value in both phases (3.1 kOhm in phase 1, 4.1 kOhm in phase 2).

## Still missed

The sampled noise is 40 to 54 uV in phase 2 against about 30 uV: kT/Cc alone
is 22.7 uV at 8 pF, and the input pair, the mirror, the output stage and the
noise gain 1/(1 - k) about double it. The input pair's gate-source
capacitance, 0.35 pF a device, is what the FDNR's precharge now has to live
with (doc/notes/fdnr-two-island-first-cut.md).
