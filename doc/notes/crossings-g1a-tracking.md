# G1a does not track the FDNR buffer at the crossing corners

## Failure

G1a of beafil_clkgeni must last at least 6 time constants of the FDNR buffer,
and the review row clki_g1a_tau holds it at ss_cold only, against the 58 ns
time constant of that corner. At the crossing corners (make crossings of
a981e08) G1a was:

| Corner | G1a | G1a / 58 ns | buffer gain-bandwidth | G1a in the corner's own time constants (estimate) |
|---|---|---|---|---|
| ss_cold_3v0 | 0.285 us | 4.92 (row missed) | 6.80 MHz | 6.0 |
| ff_hot_3v0 | 0.219 us | 3.77 | 6.49 MHz | 4.4 |
| ss_bcs_rc | 0.205 us | 3.53 | 8.18 MHz | 5.1 |
| ff_wcs_rc | 0.339 us | 5.84 | 5.61 MHz | 5.8 |

The last column scales the 58 ns with the buffer's gain-bandwidth from
amp_loop at the same corner (5.62 MHz at ss_cold). It is an estimate, because
no bench runs the buffer's step in G1a with the clock generator's own timing.
By the same scaling G1a is about 5.0 time constants at ff_hot (0.196 us,
8.25 MHz), where no row looks.

## Cause

G1a is a ramp charged by a 5 uA copy of the beafil_bias current. The buffer
follows the same current, but its speed also depends on its own compensation
capacitor and on the MOS corner in another way than the ramp's trip point
does. With fast MOS at 85 C the ramp trips early while the buffer is no faster
than at typical, and with typical passives at ss -40 C the ramp is 21% shorter
than at ss_cold while the buffer's time constant is only 17% shorter. So ss_cold is not the worst
case for this ratio. A residue of exp(-4.4) is about five times that of
exp(-6), which puts the constant term near 0.3 fF for 24 fF on the buffer
input, against 0.1 fF.

## Fix

Not fixed. beafil_clkgeni is not in the product yet, and a longer G1a takes
time from p1 and p2, which have only 32 ns of spare at ss_cold
(clkgeni_duty). The period budget, redone now that the buffer input is
inside the plan (0789899) and once the arm closes at ss_cold, must size G1a for the ff_hot_3v0 case, about a third
longer than today, or time it from a replica of the buffer's own bandwidth. Listed as
crossings_clkgeni_g1a.

The table above was made with the buffer before 0789899. Its 30 by 0.5 um
pair lowers the phase-1 unity-gain frequency at ss_cold from 2.71 to
2.47 MHz (amp_loop, signoff sim of 0789899), so the time constant is 64 ns
and G1a at ss_cold itself is 5.62 of them (review:spec:clki_g1a_tau in the
pending list). The crossings were not rerun with the new buffer.
