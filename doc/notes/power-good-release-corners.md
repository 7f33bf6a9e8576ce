# Power-good never released at 3.0 V with slow NMOS and bcs resistors

## Failure

With ss MOS and bcs resistors and capacitors, beafil_pwrgood released force
at 3.099 V (-40 C), 3.169 V (27 C) and 3.171 V (85 C) on a 1 V/ms ramp of vdd,
and with vdd held at 3.0 V force stayed at vdd and rstn stayed low. So a part
with slow NMOS and low resistors never left power-down at the minimum supply.
These are the pwrgood_release figures at the crossing corners ss_bcs_cold_3v0,
ss_bcs_3v0 and ss_bcs_hot_3v0 (signoff sim of 5ce7b83, the cell as it was,
with the top level's four level shifters on force). The corners of the review
pair ss MOS with wcs passives, which raise the tap, and the one crossing of ss
MOS with bcs passives ran at 3.3 V, above the 3.17 V release, so no bench had
shown it.

## Cause

The release point is the threshold of MNdet over the tap ratio of the
divider, which was 3.73 MOhm of rppd over 2.73 MOhm of rhigh. rhigh spreads
by 25 % over the resistor corners and rppd by 10 %, so the ratio moved with
the passives: at ss MOS and 27 C the release went from 2.58 V (wcs) to 3.17 V
(bcs). The two types also differ in temperature coefficient (rhigh about
-2300 ppm/K, rppd nearly flat), and that difference held the release flat
over temperature against the NMOS threshold's rise at cold. A divider of
rhigh alone at the same values released at 3.27 V with ss MOS at -40 C.

## Fix

The divider is rhigh alone, in near-equal segments of one width: R1 to R3 of
2.44 MOhm, R4 of 2.48 MOhm to the tap and R5 of 0.2 MOhm, which MNhys shorts
while force is high. Its ratio no longer depends on the resistor corner. The
release then follows the NMOS threshold over temperature, about -4.5 mV/K
at vdd, so the tap sits at 0.253 of vdd (0.220 before) and the slowest case, ss
MOS at -40 C, releases at 2.79 V. The total is 9.98 MOhm against 6.46 MOhm,
which also takes the supply current with vddd absent below the 1 uA budget at
ff_hot.

Block runs outside the project's benches, with the same cell and a 1 V/ms
ramp, were used to choose the sizes:

- MNdet of 1 by 1 um spreads the release least. Longer channels (2 by 2 and
  4 by 4 um) and a shorter one (0.5 by 0.5 um) widened the window over the
  tt, ss and ff corners from -40 to 85 C, 0.96 V wide, by 0.13 to 0.19 V.
- MNdet biased near its zero-temperature-coefficient current (0.3 by 20 um)
  did not flatten the release. The pull-up's current falls with vdd, from
  0.29 uA at -40 C to 0.09 uA at 85 C at the release, and the detector's
  gate voltage moves about 0.25 V per factor e of current there.
- Sixteen fixed-seed mismatch samples at tt, with the first version of the
  divider below, gave 30 mV sigma of release, most of it MNdet's threshold.

The release window over every crossing of tt, ss and ff MOS with typical, bcs
and wcs passives at -40, 27 and 85 C and vddd of 1.08 or 1.32 V is 1.81 to
2.79 V, and force rises again at 1.67 to 2.61 V as vdd falls
(bench/pwrgood_grid.toml, signoff run of af694cf). The lowest return stays
above 1.4 V, at which beafil_bias still starts in 7.7 us with ss MOS at -40 C;
at 1.2 V it does not start there (bias_start at ss_cold_3v0 with vdd at 1.2 and
1.4 V, signoff sim of af694cf). The level shifter follows its input down to
0.7 V with ss MOS at -40 C (a block run with vdd ramped slowly).

A copy of the response deck at ss MOS, -40 C, 3.0 V and bcs passives (vddd
1.08 V), run to 52 us with the cell of af694cf, now leaves power-down: force
falls at 8.27 us, rstn rises at 8.28 us, the bias enable rises at 17.006 us
and p1 runs from 49.03 us, reaching 3.02 V. The precharge release, near
57 us, lies beyond that record.

## The whole circuit with the first version

In the first version R1 was one rhigh of 7.32 MOhm (2476 um). The response
deck at tt then stopped at 17.005 us with "timestep too small" on the bias
mirror, where the former cell had run through. Copies of that deck run to
24 us with the step limit at 2, 1, 0.4 and 0.13 us showed:

| Copy | former cell | one long R1 | R1 as three segments |
|---|---|---|---|
| sequencer in d_cosim | stops at 17.005 us in 3 of 4 | stops at 7.547 us (force falling) in 3 of 4, at 17.005 us in 1 | stops at 17.005 us in 3 of 4, at 7.76 us in 1 |
| bias_en, run and pre_n from sources | runs through in 4 of 4 | stops at 7.547 us in 3 of 4 | runs through in 4 of 4 |

A copy with one long R1 of rppd also ran through in 4 of 4, so R1 is three
segments, as a divider set by its ratio is drawn anyway. With it the response
deck at tt ran through (signoff sim with the cell of af694cf: main_pass
0.2393 dB, gain_18k 0.2565 dB, main_stop 52.10 dB, idd 194.47 uA).

The whole circuit is still sensitive to where its edges fall on the time
grid. One copy with the three segments stopped at 7.76 us, at force's fall,
and the stops at 17.005 us come with the sequencer in place and with either
cell. The fastest node at 17.005 us, in a copy of the former cell at 0.13 us
that ran through, is net4 inside beafil_bias, between the first two PMOS of
the start-up stack, at 2e11 V/s: each of those PMOS has 7.5 um2 of gate on
enb, and the node has only their junctions. That is the site of the ff_hot
stops in doc/notes/level-shifter-wire-load.md, and it is not changed here.

In the CI run of 1eff353 the response at tt ran through as above, but the thd
run at tt stopped at 17.005 us with force as the node in trouble, and all
five mismatch samples of the response stopped there too (the fifth had run
through before). force has only the level shifters' gates on it, because the
top level carries no wire estimate on force or rstn (listed as
top_level_wire_estimates).
