# FDNR phase 1 settled through the smallest switch

## Failure

With the phases timed as beafil_clkgeni times them at each corner, the
two-island arm missed its loss rows at ss_cold (arm 2 0.499 % at half the
edge, block copy of fea1d7a with clkgeni's ss_cold timing) and its constant
term by up to four times (+0.390 fF). A 124 us record of arm 2 at ss_cold
with the tt timing (block copy of ec082a1, not committed) showed why: at the
end of p1 the buffer output still differed from its input by 1.1e-3 of the
node's step from the previous p2, where the review asks for 2e-4 (DR-12).
Regressed over 16 periods, the error decays with a time constant of about
157 ns through p1, against 64 ns for the buffer's own phase-1 loop. Phase 2
settles to 1.6e-5 in the same record.

## Cause

In p1, C2 sits between g, which S5 ties to the buffer output, and t, which S4
ties to island J. With u following J, C2 has to empty into J through S4, and
S4 was the smallest transmission gate (0.5 by 0.45 um n, 1.5 by 0.4 um p).
Against C2 in series with Cj (about 7 pF) the 157 ns would take about
22 kOhm, which was inferred and not read from the gate itself; the arm then
settles at the switch's time constant rather than the buffer's. The buffer bench's phase-1 step (amp_loop, settle_p1 76 ppm at
ss_cold) ties the islands to the buffer without switches, so it could not
see this.

## Fix

Block copies at the three corners with clkgeni's own timing, one change each
(fdnri_block's deck without the clock chain, run with ngspice from the
signoff run folder; not committed). Constant term in fF, loss at half the
edge in %:

| S4 | Corner | Arm 2 | Arm 4 |
|---|---|---|---|
| one gate (as before) | ss_cold | +0.390, 0.499 | +0.217, 0.173 |
| one gate (as before) | ff_hot | +0.193, 0.011 | +0.158, 0.086 |
| one wide gate (beafil_tgw) | tt | +0.146, 0.157 | +0.151, 0.113 |
| one wide gate | ss_cold | +0.012, 0.248 | +0.118, 0.001 |
| one wide gate | ff_hot | +0.149, 0.310 | +0.172, 0.265 |
| two gates in parallel | tt | +0.169, 0.042 | +0.145, 0.016 |
| two gates in parallel | ss_cold | +0.073, 0.135 | +0.135, 0.065 |
| two gates in parallel | ff_hot | +0.182, 0.153 | +0.168, 0.092 |

The wide gate removes the slow tail (1.1e-3 to 5e-5 of the step at ss_cold)
but adds enough junction and channel charge on t to put the loss at ff_hot
over 0.2 %. S4 is now two of the smallest gates in parallel (e162fe0). The wide-gate
rows come from fdnri_block itself, on the same bench with S4 wide (signoff
sim, not committed); the rest from copies.

fdnri_block with clkgeni's timing at each corner, signoff sim of e162fe0:

| Arm | Corner | Constant term | Loss at 0.5, 1.0, 1.68 times the edge | Zero radius |
|---|---|---|---|---|
| 2 | tt | +0.164 fF | 0.041, 0.021, 0.012 % | 0.99997 |
| 2 | ss_cold | +0.068 fF | 0.135, 0.067, 0.040 % | 0.99992 |
| 2 | ff_hot | +0.166 fF | 0.146, 0.073, 0.043 % | 0.99991 |
| 4 | tt | +0.140 fF | 0.016, 0.008, 0.005 % | 1.0000 |
| 4 | ss_cold | +0.139 fF | 0.065, 0.032, 0.019 % | 1.0000 |
| 4 | ff_hot | +0.158 fF | 0.085, 0.042, 0.025 % | 0.99995 |

Every loss and radius row is met at every corner.

The same 124 us record with S4 as two gates (block copy of e162fe0 at
ss_cold with the tt timing) ends p1 at 4.3e-5 of the step, and at 600 ns
into p1 at 5.1e-4, so about 1e-4 at the 717 ns that beafil_clkgeni gives p1
at ss_cold (interpolated between the two, not read). No bench prints this
residual in the arm yet (fdnr_p1_residual_in_arm).

S3, which joins the buffer input to J, carries only the input's 24 fF and
made no difference when widened. S1 widened as well took the residual at
ss_cold from 5e-5 to 2e-5, and was left as it is.

The constant term is not closed by this: +0.14 to +0.17 fF remains on both
arms at every corner but arm 2 at ss_cold.

## What is left of the constant term

Block copies at tt, made while S4 was one wide gate (fdnri_block's deck with
the tt timing and one part of the arm replaced each, run with ngspice from a
copy of the run folder; not committed), in fF for arm 2 and arm 4:

| Run | Change | Constant term |
|---|---|---|
| ideal | one-pole follower at 1 GHz with 24 fF input | -0.016, +0.046 |
| input only | the real input device, an ideal output | +0.020, +0.089 |
| output only | a linear input, the transistor output stage | +0.108, +0.112 |
| output only, nbias held | the same with the tail bias from a source | +0.104, +0.104 |
| offset | the ideal follower with 88 uV of offset | -0.016, +0.043 |
| slow | one-pole follower with a 38 ns time constant | +0.053, +0.074 |
| G1a 467 ns | taken from p2 | +0.075, +0.111 |

The fit's spread on these records is about 0.03 fF on arm 2 and 0.065 fF on
arm 4. With ideal switches the fit leaves below 1 aC a period, and feeding
each period's buffer errors from such a record into the charge equations
splits the output stage's +0.11 fF on arm 2 into +0.093 fF from the end of
p1, +0.019 from G1a and +0.004 from p2. The part from p1 is an error of about
2 uV rms that follows neither the node's level nor its step; it does not move
with a tighter tolerance, smaller tones or a held tail bias, and a two-level
DC record reads only +0.002 fF from it, so most of it is the three-term fit
projecting something else into its constant term. The part from G1a is a true
constant term, about the buffer input's capacitance times the unsettled
fraction (7e-4 at tt, 3.6e-3 at ss_cold in those records). The origin of the
p1 error was not found, and reading the constant term from a DC record needs
its own known-answer test before a row can rest on it.

## The block bench's clock

fdnri_block now times its phase sources from beafil_clkgeni at the corner.
A first run of 16 us holds the clock chain (level shifter, clkgeni on the bias
cell's clock output, the Metal2 lines of clkgeni_run) and measures each step
at half the supply; alterparam and reset then set the sources' offsets and
widths and leave the clock chain out (an `.if` on a parameter, which ngspice
evaluates again at reset). Left in and stopped, the chain doubled the fit
run (17 to 27 minutes against 8 to 12).
