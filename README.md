# beafil

beafil is a fifth-order elliptic switched-capacitor low-pass filter for the
audio ADC input of a microcontroller, on IHP SG13G2 with sg13_hv MOS devices
and cap_cmim capacitors. It passes up to 20 kHz with 0.25 dB ripple from a
500 kHz clock, rejects 32 kHz and above by at least 50 dB, carries 1.0 Vpp
about 1.9 V and drives the ADC's 5 pF sampling capacitor, from a 3.0 to 3.6 V
supply over -40 to 85 C.

The filter is a Bruton-transformed doubly terminated ladder. The source and
load resistors become the capacitors Cs and CL with bleeds to vcm, the series
inductors become floating switched-capacitor resistors, and the two series L-C
arms become a switched-capacitor resistor in series with a grounded SC FDNR.
Each FDNR has one buffer and four matched capacitors, and its arm maps
losslessly. The ladder's capacitors are predistorted for the parasitics of the
circuit: the synthesis fits the drawn values with the parasitics in the
two-phase charge equations, and the FDNRs' effective parasitics come from a
transistor fit of each arm.

The product's FDNRs are being replaced by the two-island FDNR of the
architecture, whose admittance is exact by construction, so that a buffer
offset, a capacitor error or the hold's kT/C no longer reaches the ladder as a
DC current or an accumulating error. The new arm is proven in the synthesis's
charge equations (`make fdnr`) and is on transistors as blocks: beafil_fdnri
(switches and buffer), beafil_fdnr2i and beafil_fdnr4i (its capacitor
arrays), beafil_fdnrctl (precharge control), the buffer beafil_ampi and the
clock generator with the gap steps, beafil_clkgeni. The top level keeps the
four-capacitor FDNR with beafil_amp, beafil_clkgen and beafil_phsel until the
new arm meets its fit and its offset null is designed
(doc/notes/fdnr-offset-state.md, doc/notes/fdnr-two-island-first-cut.md).

```
           pre                                                      ADC (clk/N,
vin --[S]-- xin --[Cs || bleed]-- A -CR1- B -CR3- C -CR5- D --[CL || bleed]    late in p2)
                                          |       |       |                       ^
                                        FDNR2   FDNR4     +--> beafil_ampout --> vout
                                     (CR2, hold, K, two stores, beafil_amp each)
clk, en --> beafil_seq --> beafil_ls x4 --> beafil_clkgen --> p1 p2 --> beafil_phsel --> p1e p1o p2e p2o
  ready <--'      ^  rstn            force     (run)               beafil_bias --> 5 uA to each amplifier
                  +------- beafil_pwrgood (vdd power-on reset, vddd low)
```

## Results

Figures at tt, ss_cold and ff_hot, each with the run that made it. The source
of every figure is the schematic; nothing is drawn yet. "Stops" means that the
whole-circuit run ended with "timestep too small" (doc/notes/level-shifter-wire-load.md),
so the row is not measured at that corner; "not finished in 60 min" means
that the run reached the cap that keeps CI within its two hours, with the
same result. The whole-circuit figures are read after the record's DC drift
is taken out (doc/notes/response-drift.md). Since the CI run of 2a4f253 the
product has changed in its sequencer (en powers down at once), its level
shifter (the same devices, entered as a schematic), its bias cell (one more
output, for the new clock generator) and its power-good cell (a divider of
rhigh alone, af694cf).

| Row | Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|---|
| main_pass | 2 kHz gain error | at most 0.3 dB | 0.239 (met; -6.308 dB) |  |  | response, CI run of 1eff353 |
| gain_18k | 18 kHz gain error | at most 0.3 dB | 0.257 | not finished in 70 min | missed | response, CI run of b624b39 |
| main_stop | attenuation at 32 kHz | at least 50 dB | 52.1 | not finished in 70 min | stops at 17 us | response, CI run of b624b39 |
| stop_40k | attenuation at 40 kHz | at least 50 dB | 52.17 | not finished in 70 min | stops at 17 us | response, CI run of b624b39 |
| stop_100k | attenuation at 100 kHz | at least 50 dB | 51.44 | not finished in 70 min | stops at 17 us | response, CI run of b624b39 |
| gain_18k_mismatch | 18 kHz gain error, 5 samples | at most 0.3 dB | the 5 samples stop at 17 us |  |  | response, CI run of 1eff353 |
| idd | supply current | at most 400 uA | 194.5 |  |  | response, CI run of 1eff353 |
| thd | THD, 1.0 Vpp at 4 kHz | at most -60 dBc | stops at 17 us (-49.6 and missed in the CI run of b624b39) | not finished in 60 min | stops at 17 us | thd, CI run of 1eff353 |
| pm_fdnr2 | phase margin, both stores on the buffer output (a heavier load than the circuit's) | at least 55 deg | 57.2 | 69.7 | 50.5 (missed with both stores as load) | loops, CI run of b624b39 |
| pm_fdnr4 | phase margin, both stores on the buffer output (a heavier load than the circuit's) | at least 55 deg | 59.2 | 71.8 | 52.5 (missed with both stores as load) | loops, CI run of b624b39 |
| pm_out | phase margin | at least 55 deg | 83.6 | 85.2 | 82.4 | loops, CI run of b624b39 |
| (DR-8) | buffer DC gain, FDNR / output | 70 dB wanted | 86.7 / 87.8 | 86.3 / 87.6 | 86.3 / 87.3 | loops, CI run of 2a4f253 |
| startup | bias start-up | at most 20 us | 1.14 | 1.17 | 1.12 | bias_start, CI run of b624b39 |
| dr | dynamic range estimate | at least 64 dB | 44.6 (missed) | 45.7 | 43.8 | noise, CI run of b624b39 |
| seq_reset | unknown outputs after reset | 0 | 0 |  |  | seq_reset, CI run of b624b39 |
| model_*, model_agree, seq_bench, seq_flow rows |  |  | not built |  |  |  |

The two-island FDNR and its blocks, on their own benches (signoff/review.toml):

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| FDNR2 constant term | within 0.1 fF | +0.164 (missed) | +0.068 | +0.166 (missed) | fdnri_block, signoff sim of e162fe0 |
| FDNR2 loss at 0.5 / 1.0 / 1.68 times the edge | below 0.2 % | 0.041 / 0.021 / 0.012 | 0.135 / 0.067 / 0.040 | 0.146 / 0.073 / 0.043 | fdnri_block, signoff sim of e162fe0 |
| FDNR2 zero radius | at least 0.999 | 0.99997 | 0.99992 | 0.99991 | fdnri_block, signoff sim of e162fe0 |
| FDNR4 constant term | within 0.1 fF | +0.140 (missed) | +0.139 (missed) | +0.158 (missed) | fdnri_block, signoff sim of e162fe0 |
| FDNR4 loss at 0.5 / 1.0 / 1.68 times the edge | below 0.2 % | 0.016 / 0.008 / 0.005 | 0.065 / 0.032 / 0.019 | 0.085 / 0.042 / 0.025 | fdnri_block, signoff sim of e162fe0 |
| FDNR4 zero radius | at least 0.999 | 1.0000 | 1.0000 | 0.99995 | fdnri_block, signoff sim of e162fe0 |
| beafil_ampi phase margin, worst phase and arm | at least 55 deg | 59.5 | 62.5 | 56.8 | amp_loop, signoff sim of 0789899 |
| beafil_ampi gain-bandwidth, phase-2 load | at least 5 MHz | 6.24 | 5.26 | 7.63 | amp_loop, signoff sim of 0789899 |
| beafil_ampi DC gain | at least 74 dB | 77.05 | 77.34 | 76.74 | amp_loop, signoff sim of 0789899 |
| beafil_ampi random offset, sigma of 10 samples | at most 1.0 mV | 1.89 (missed) |  |  | amp_loop, signoff sim of 0789899 |
| beafil_ampi sampled noise, phase 2 (arm 2) | about 30 uV | 55.0 | 47.4 | 62.1 | amp_loop, signoff sim of 0789899 |
| beafil_clkgeni p1 / p2 | at least 0.7 us | 0.788 / 0.785 | 0.717 / 0.715 | 0.843 / 0.839 | clkgeni_run, signoff sim of b410958 |
| beafil_clkgeni g1a | 6 buffer time constants at ss_cold | 0.267 us | 0.360 us (5.62 of 64 ns; missed) | 0.196 us | clkgeni_run, signoff sim of b410958; the ratio at ss_cold of fea1d7a |

Power-good and one level shifter, on their own benches (signoff/review.toml):

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| vdd at which force falls, 1 V/ms ramp | at most 2.9 V | 2.34 | 2.79 | 1.81 | pwrgood_release, signoff sim of af694cf |
| vdd at which force rises again as vdd falls | at least 1.6 V | 2.18 | 2.61 | 1.67 | pwrgood_release, signoff sim of af694cf |
| supply current with vddd at 0 | at most 1 uA | 0.61 | 0.47 | 0.83 | supply_order_blocks, signoff sim of af694cf |

Over every crossing of tt, ss and ff MOS with typical, bcs and wcs passives
at -40, 27 and 85 C, force falls between 1.81 and 2.79 V and is released with
vdd held at 3.0 V (bench/pwrgood_grid.toml, `make crossings` of af694cf).

Losses above 0.2 % are missed; their misses stand in signoff/pending. The
fit figures before 859673e were read with integ() over the saved points, which
lost about 2 % of each period's charge at the switch edges; the fit benches now
integrate the meter current on a capacitor (doc/notes/fdnr-charge-meter.md).
The four-capacitor FDNR's fit moved by 0.001 % or less (fdnr_fit, signoff sim
of 859673e: fdnr2 loss at half the edge 0.209, 0.490 and 0.235 % at tt,
ss_cold and ff_hot; fdnr4 0.014, 0.593 and 0.596 %); the two-island arm's
moved from the figures that had pointed at the gap steps to the ones above.
Block runs with one change each traced the arm's loss to the 227 fF that
beafil_ampi's former input pair put on the buffer input, against the plan's 10
to 30 fF, and to the follower's gain above 1; the 30 by 0.5 um pair and the
driver at the mirror's gate voltage (0789899) meet every loss and radius row
but arm 2's loss at half the edge at ss_cold, and cost the buffer's offset and
sampled noise. Most of the constant term that the block fit read was the fit
bench's own: it read the charge meter inside p1, while CR still drew current
from the moving node, which an arm of ideal switches and an ideal follower
read as +1.30 fF where the charge equations give none (a known-answer test,
tests/fdnri_fit_test.tcl, now runs that arm and a copy of the fit with the
old reading). Since e162fe0 the block bench times its phase sources from
beafil_clkgeni at each corner, and S4, through which C2 empties into island J
in p1, is two gates in parallel: as one small gate it left 1.1e-3 of the step
unsettled at the end of p1 at ss_cold (doc/notes/fdnr-phase1-switch.md).
Every loss and radius row of the arm is now met at every corner; the constant
term, +0.07 to +0.17 fF, is not.

The charge equations of the two-island arm (`make fdnr`, tests/fdnr_arm_test.tcl)
give no constant term and a zero radius of 1 for any capacitor error, no DC
current for a buffer offset without strays, 4e-5 fF and a loss of 9.2e-4 at
half the edge for 24 fF on the buffer input, and for the whole ladder at the
first-cut values -6.143 dB at 2 kHz, -6.323 dB at 18 kHz and 51.27 dB from
32 kHz. The stray on C2's top plate and the buffer offset's start are the open
points there (design review, third round).

The synthesis (`make synth`) gives, with the predistortion from the transistor
fit of both FDNRs with the product's clock chain: -6.069 dB at 2 kHz and
-6.156 dB at 18 kHz (as designed), both arm zeros at radius 1.00000 (50.50 and
33.29 kHz), the edge at 19.80 kHz and at least 51.34 dB from 32 kHz to
250 kHz. Without the predistortion the same drawn values give -7.108 dB at
2 kHz, arm zeros at 0.99557 and 0.99468 and no passband edge within 0.25 dB of
the design gain. The review's own rows (signoff/review.toml) hold the FDNR
fit, the clock generators, the phase selector, power-good, the new buffers and
the two-island FDNR's block fit; doc/design_review.rst has their results.

Every block is transistors from xschem, with junction areas on every MOS and
estimated wire and bottom-plate loads. The whole circuit filters on
transistors at tt with its 2 kHz gain within the limit. Open: the two-island
FDNR's constant term and its offset null, then the swap, and
in the product the
whole-circuit runs stop or run out of time at ss_cold, ff_hot and in the mismatch samples, THD is 10 dB
short, the FDNRs' hold-node noise holds the dynamic range near 45 dB, and a
whole-circuit run takes about 50 minutes at tt (doc/notes/whole-circuit-runtime.md).
CI took 76 minutes on 8 cores (CI run of b624b39, most of it the whole-circuit
response run at ss_cold up to its 70-minute cap), 77 minutes in the CI run
of 5b048a6 and 95 minutes in the CI run of 1eff353, with one more
whole-circuit run of ours on the machine for its first 70 minutes; a 2-core
machine would not finish it within 120 minutes.
The rows that are not met, and every part not built yet, are listed in
signoff/pending with their reasons and best figures.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vin | input | analog | 1.0 Vpp about 1.9 V, from a 1 kOhm source with a 150 kHz RC prefilter |
| vout | output | analog | 0.5 Vpp about vcm, into the ADC's 5 pF sampling capacitor |
| vcm | input | analog | common-mode reference, 1.9 V, from the ADC's reference |
| clk | input | vddd | 500 kHz, 1.2 V CMOS |
| en | input | vddd | low for power-down, at once and also with clk stopped (the rise is synchronised to clk) |
| ready | output | vddd | high 256 clocks after precharge release |
| vdd, vddd, vss | supply | | 3.0 to 3.6 V analog, 1.08 to 1.32 V logic, ground |

The ADC must sample vout at clk/N, at a fixed phase in the second half of the
clock's low phase, where vout has settled. vout is a 500 kHz staircase, so an
ADC running from another clock would fold its images into the passband.

## Use

Two commands do everything on a fresh machine with the tools below:

- `make bench` builds the netlists and the sequencer and runs the whole
  circuit at the typical corner through the response bench, printing its
  figures.
- `make check` runs the project's own tests, then `signoff run` on every
  configuration in signoff/, then prints signoff/pending and the wall time.
  `.ci/run` installs what is missing and calls it.

Other targets: `make synth` prints the synthesis, `make fdnr` prints the
two-island FDNR arm and its ladder in the charge equations, `make synth-write` rewrites
the capacitor table and the netlists typed out from it, `make predistort` fits
the FDNRs on transistors and predistorts for them, `make review` runs the
whole-circuit review cases that are too long for CI, and `make crossings` runs
each block's shortest bench at the seven crossing corners and power-good's
release bench over every crossing of MOS, passive and temperature corners,
then prints the blocks' table (27 and 14 minutes on five and seven cores).

## Tools

- `signoff`, the project's sign-off command (`signoff help`). It runs the
  benches at every corner and judges each figure against the specification's
  limits. Its last line is the verdict, and only SIGNOFF PASS is signed off;
  SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 models and d_cosim, xschem, Icarus Verilog
  and tclsh 8.6, with the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk).

## Files

| Folder | Contents |
|---|---|
| synth/ | charge equations, fit and predistortion; the phase-by-phase solver and the two-island arm (sc_phase.tcl, fdnr_arm.tcl, fdnr_ladder.tcl); beafil_caps.tcl and beafil_fdnr_measured.tcl are generated |
| xschem/ | one schematic a leaf cell; the capacitor arrays of both FDNRs are typed out by gen_fdnr.tcl and gen_fdnri.tcl, and the product's beafil_amp, beafil_ampout, beafil_clkgen and beafil_phsel still by the scripts of gen/, which say so in the schematic |
| spice/ | beafil_ladder.spice (typed out by gen_ladder.tcl) and the top level beafil.spice |
| rtl/ | beafil_seq, the sequencer |
| bench/ | benches, their post-processing and the CI driver |
| tests/ | the project's own tests; tests/cases holds inputs written here |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the design review and notes on design failures |
