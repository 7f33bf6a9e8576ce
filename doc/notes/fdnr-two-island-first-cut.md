# Two-island FDNR on transistors, first cut

## Failure

The first transistor cut of the two-island arm (beafil_fdnri with the
offset-corrected precharge, beafil_fdnr2i and beafil_fdnr4i with first-cut
capacitors, the buffer beafil_ampi) misses its terms by far. Fitted from
bench fdnri_block at tt, with the phases timed as beafil_clkgeni times them,
the constant term is about +1.4 fF against 0.1 fF and the loss at half the
edge 2.0 % against 0.2 % (signoff sim of 859673e; README, results). The charge equations
give 4e-5 fF and 0.09 % for the same arm with 24 fF on the buffer input.

The phase-end voltages of a diagnostic run at tt show where it goes wrong:

- at the end of g1b the buffer input sits up to 22 mV away from VI, the value
  that ChI stacked on Cv should give it, and the buffer output has covered
  only about half of the step;
- in g2b, ChJ moves by 10 mV while it precharges the input to VJ.

## Cause, first reading (withdrawn)

The first reading blamed the gap steps: the new buffer's input pair is
120 um by 1.5 um, its gate-source capacitance about 0.35 pF, and g1b and g2b
last 38 ns at tt against a buffer time constant of about 30 ns, so the
precharge would end with the output halfway and the gate-source capacitance
holding signal (synth/fdnr_arm.tcl options cgs and settle_gap). That reading
rested on fit figures from the integ() meter, which lost about 2 % of each
period's charge (doc/notes/fdnr-charge-meter.md), and the runs below refute it.

## Cause, from block runs with the corrected meter

Bench fdnri_block with the charge meter on a capacitor reset by a switch,
signoff sim of 859673e. The product rows at the three corners, then the same
bench at tt (and ff_hot where given) on copies of the netlist or deck with one
change each; the copies were made for these runs and are not committed:

| Run | Change | arm 2: constant, loss at half the edge, zero radius |
|---|---|---|
| product, tt | none | +1.36 fF, 1.975 %, 0.99878 |
| product, ss_cold | none | +1.58 fF, 0.506 %, 0.99969 |
| product, ff_hot | none | +1.30 fF, 3.484 %, 0.99785 |
| A, tt | gap steps 145 and 135 ns (p1 and p2 700 ns, g1a 250 ns) | +1.73 fF, 4.454 %, 0.99725 |
| B, tt | input pair 60 by 0.75 um | +1.34 fF, 0.615 %, 1.0004 |
| B, ff_hot | input pair 60 by 0.75 um | +1.18 fF, 0.208 %, 1.0001 |
| D, tt | ideal buffer (gain 1e5), 24 fF input to ground | +1.27 fF, 0.552 %, 0.99966 |
| D, ff_hot | the same | +1.14 fF, 0.725 %, 0.99955 |
| F, tt | as D, and 0.35 pF from input to output | +1.27 fF, 0.551 %, 0.99966 |
| G, tt | as D, with 251 fF input to ground | +1.52 fF, 8.331 %, 0.99486 |
| G, ff_hot | the same | +1.49 fF, 9.943 %, 0.99387 |
| I, tt | input pair 20 by 0.5 um | +1.39 fF, 0.880 %, 1.0005 |
| I with A, tt | pair 20 by 0.5 um and the timing of A | +1.66 fF, 0.718 %, 1.0004 |
| I with A, ss_cold | the same | +2.33 fF, 1.721 %, 1.0011 |
| I with A, ff_hot | the same | +1.41 fF, 0.490 %, 1.0003 |
| M, tt | pair 20 by 0.5 um, driver 220 by 4 um (the mirror's gate voltage) | +1.40 fF, 0.146 %, 1.0001 |
| N2, tt | pair 30 by 0.5 um, driver 48 by 1 um, zero resistor 20 by 1 um (adopted in 0789899) | +1.45 fF, 0.079 %, 1.0001 |

A radius above 1 is a negative loss: the arm gains. Arm 4 follows arm 2 in
every run (README, results, for the product rows).

What they show:

- The longer gap steps of A make the loss worse, so the gap steps are not
  the cause. A bootstrapped gate-source capacitance is harmless when the
  buffer follows (F against D).
- The loss is set by what the buffer input has to ground. An op bench of one
  device of the 120 by 1.5 um pair at its bias (17.5 uA, 1.9 V on the gate,
  tt, 27 C) gives 97 fF gate-bulk and 130 fF gate-drain, where the drain is
  the first stage's output and moves little: about 227 fF to ground, against
  the plan's 10 to 30 fF. With an ideal buffer, 251 fF there costs 8.3 % (G),
  and the charge equations give 0.09 % for 24 fF, 1.4 % for 100 fF and 5.0 %
  for 200 fF (1 pF holds): the residue of the charge share with the 1 pF
  hold grows as the square of that capacitance. The transistor buffer reads
  less than G because part of the gate-drain capacitance is bootstrapped.
- The rest with an ideal buffer (D, 0.55 %) is the switches: C2's top plate
  t carries the junctions of S4 and S8 (the charge equations give about 0.4 %
  for 7 fF there with 24 fF on the input), which the plan sends to the
  predistortion.
- The constant term, about +1.3 fF at every corner, stays with an ideal
  buffer (D), so it comes from the switches: their channel charge or their
  voltage-dependent junctions; fixed strays give no constant term in the
  charge equations.
- With the pair inside the plan's premise (I: 20 by 0.5 um, 4 fF gate-bulk
  and 12 fF gate-drain from the same op bench), the loss changes sign: the
  transistor buffer has a second term, of about -1 % at tt, that the ideal
  buffer of D does not show. The timing of A reduces it only a little at tt
  and raises it at ss_cold, where p1, p2 and g1a are shorter against a slower
  buffer, so it belongs to the buffer's settling within the phases rather
  than to the gap steps. That reading was wrong: the next section shows the
  term is the buffer's DC gain above 1, which M and N2 remove.

## Cause of the negative term

Two more runs and a DC sweep settle where the negative term of B and I comes
from.

- K, tt: as D, but the ideal buffer replaced by a linear single-pole follower
  (DC gain 1e4, 6.7 MHz, 24 fF input): +1.31 fF, 0.548 %, radius 0.99966,
  the same as D. A finite linear bandwidth does not make the negative term.
  A second run at 20 MHz (L) was started but its log was lost when the
  machine restarted, and it was not rerun; K already answers the question.
- A DC sweep of beafil_ampi as a follower (5 uA bias, no load, tt) has a
  slope above 1: 1.00034 with the product's 120 by 1.5 um pair, 1.00063
  with 60 by 0.75 um and 1.00108 with 20 by 0.5 um. The architecture puts
  the arm's loss at about 8 times the buffer's gain error at 10 kHz, so
  these read -0.27, -0.51 and -0.86 %, which is the negative term of B
  (-0.62 %) and I (-0.88 %). A tail four times as long (112 by 8 um for
  28 by 2 um) changes nothing.
- The cause is a systematic imbalance of the first stage: its output node
  sits at 2.61 V at tt against the mirror's 2.37 V, because the second
  stage's driver (160 by 0.5 um at 60 uA) needs a different gate voltage
  from the mirror's load devices (64 by 4 um at 17.5 uA). The first stage's
  finite gain then turns into a closed-loop gain above 1. With the driver at
  220 by 4 um (22 fingers, the same length as the mirror and its gate
  voltage matched to it) the node sits at 2.365 V against 2.369 V and the
  follower's slope is 0.99999 at tt and at ss (-40 C, 3.0 V) and 0.999996
  at ff (85 C, 3.6 V), with both pairs; its output offset also falls to
  about zero.

The op bench of one input device at its bias (tt, 27 C, 17.5 uA, 1.9 V on
the gate) for the three pairs:

| Pair | gate-bulk | gate-drain | gate-source | gm |
|---|---|---|---|---|
| 120 by 1.5 um | 97 fF | 130 fF | 194 fF | 0.343 mS |
| 60 by 0.75 um | 22 fF | 39 fF | not read | 0.362 mS |
| 20 by 0.5 um | 4 fF | 12 fF | 15.6 fF | 0.306 mS |

So the negative term is the buffer's DC gain error, not its settling; the
charge equations' option for buffer gain (the issue's "buffer gain
1 - 1e-4" case) already models it, with the sign of the transistor buffer.

## Fix

Steps 1 and 2 were made together in 0789899 (N2 above): beafil_ampi's input
pair is 30 by 0.5 um (about 5.6 fF of gate-bulk and 9.0 fF of gate-drain
overlap, inside the plan's 10 to 30 fF), and its driver is 48 by 1 um, so that
it needs the mirror's gate voltage at its 62.5 uA (the first stage's output at
2.373 V against the mirror's 2.369 V at tt); the zero resistor is 5.2 kOhm for
the new second-stage transconductance. A DC sweep of the follower with this
driver had a slope of 0.999994, 0.999989 and 0.999996 at tt, ss and ff.

fdnri_block at the three corners, signoff sim of 0789899:

| Arm | Corner | Constant term | Loss at 0.5, 1.0, 1.68 times the edge | Zero radius |
|---|---|---|---|---|
| 2 | tt | +1.455 fF | 0.079, 0.039, 0.023 % | 1.0001 |
| 2 | ss_cold | +1.856 fF | 0.2605, 0.129, 0.076 % | 1.0002 |
| 2 | ff_hot | +1.251 fF | 0.165, 0.082, 0.048 % | 0.9999 |
| 4 | tt | +0.573 fF | 0.1035, 0.051, 0.030 % | 1.0001 |
| 4 | ss_cold | +0.834 fF | 0.172, 0.086, 0.050 % | 1.0001 |
| 4 | ff_hot | +0.490 fF | 0.135, 0.067, 0.040 % | 0.99992 |

Every loss and radius row is met except arm 2's loss at half the edge at
ss_cold (0.2605 % against 0.2 %); both constant-term rows are missed.

The cost is in the buffer (amp_loop, signoff sim of 0789899): the random
offset is 1.89 mV sigma over 10 fixed-seed samples at tt against the 1.0 mV
row (0.82 mV with the former pair); the systematic offset fell from 1.1 to
1.6 mV to 0.08 to 0.11 mV. The 4.44 mV printed for I at ss_cold above was
that systematic offset of a driver away from the mirror's gate voltage, not a
random one. The sampled noise at the output rose to 47 to 62 uV in phase 2
and 64 to 83 uV in phase 1 over the corners. Phase margin (worst 56.8 degrees
at ff_hot), gain-bandwidth (5.26 MHz at ss_cold) and DC gain (76.7 dB or
more) stay met. The phase-1 unity-gain frequency at ss_cold fell from 2.71
to 2.47 MHz, so the buffer time constant that clki_g1a_tau divides by is now
64 ns, and G1a of beafil_clkgeni (0.360 us at ss_cold) is about 5.6 of them
against 6.

## The constant term

Step 3 above assumed the constant term came from the switches. Block runs at
tt on copies of 0789899 (fdnri_block, not committed) say otherwise:

| Run | Change | Arm 2 constant, loss at half the edge |
|---|---|---|
| P1 | S1 an ideal switch | +1.49 fF |
| P2 | S6 an ideal switch | +1.46 fF |
| P3 | every switch an ideal switch (3 kOhm, 1 kOhm for the wide ones) | +1.456 fF, 0.305 % |
| P4 | P3 with an ideal follower (gain 1e5) | +1.300 fF, 0.107 % |
| P5 | P4 with every stray of the cells near zero | +1.302 fF, 0.0087 %, radius 1.0000 |

Arm 4 reads +0.43 fF in P5. So neither the switches, the buffer nor the
strays make it: a linear arm of capacitors, ideal switches and an ideal
follower still shows it, while the charge equations hold the same arm at zero.
The charge equations driven by P5's recorded node samples return a constant
term of 0.0000 fF; moving the fit's samples by half or one period gives a
negative term with a large odd term.

### Cause: the fit read the meter inside p1

Two more runs of the ideal arm (P5 rebuilt on the same copy: every switch an
ideal switch, an ideal follower, strays near zero; run with ngspice straight
from the signoff run folder) settle it:

- a DC step of the node (+50 mV over 200 us, no tones) fitted by the same
  least squares gives +0.036 fF on arm 2 and +0.015 fF on arm 4, against
  +1.303 and +0.436 fF from the tones on the same arm;
- with the tones, the fit's residual was 91 aC a period on arm 2, where a
  linear arm that the charge equations describe should leave almost none.

bench/fdnri_fit.tcl read node, buffer output and charge meter at one sample,
20 ns before p1 falls. S1 is still closed then and CR draws CR dv/dt from
the moving node until it opens, so each period's charge lost the last 20 ns
of its own p1 and gained those of the one before: an error of about
CR tau w (1 - 1/z) v with tau near 20 ns, which is not of the three-term form
of the recursion, and the least squares put it into the constant term.
Reading the meter 10 ns after p1 falls, when the node's switch is open and no
current flows, and node and buffer output at the last sample before it
falls, the same ideal record gives:

| Arm | Constant term | Loss at 0.5, 1.0, 1.68 times the edge | Radius | Residual |
|---|---|---|---|---|
| 2 | +0.011 fF | 0.0150, 0.0075, 0.0044 % | 0.99999 | 0.03 aC |
| 4 | +0.006 fF | 0.0150, 0.0075, 0.0044 % | 0.99999 | 0.03 aC |

The fit bench was changed so (the reading is the fix; the arm, the limits and
the rows are unchanged). The product's record at tt (fdnri_block, signoff sim
of 0789899) refitted that way gives +0.198 fF and 0.089 % on arm 2 and
+0.130 fF and 0.126 % on arm 4: the constant term is a fifth of what was read
and still above 0.1 fF, and the loss rises by 0.01 to 0.02 %. The read point
of the buffer output matters on transistors (arm 2's loss is 0.111 % read
20 ns before p1 falls and 0.189 % read 50 ns before), because beafil_ampi is
still taking CR's current at the end of p1; the last sample before the edge
is the nearest to the instant the switches open. What is left of the constant
term on transistors is for step 3 above, the switches' charge.

The same record shows a DC charge of -0.50 fC a period at tt (about
-0.25 nA into the ladder node at the node's common mode) on arm 2 and
-0.55 fC on arm 4, against +0.14 and +0.10 fC for the ideal arm; no row
holds it yet (R-1's ladder-node DC row is not built).

The four-capacitor FDNR's fit (bench/fdnr_fit.tcl) reads its meter within
p1 as well; whether it carries the same error was not checked, and that arm
leaves the product with the swap.

fdnri_block at the three corners with the fit of fea1d7a:

| Arm | Corner | Constant term | Loss at 0.5, 1.0, 1.68 times the edge | Zero radius |
|---|---|---|---|---|
| 2 | tt | +0.198 fF | 0.089, 0.044, 0.026 % | 1.0001 |
| 2 | ss_cold | +0.442 fF | 0.217, 0.108, 0.064 % | 1.0001 |
| 2 | ff_hot | +0.123 fF | 0.146, 0.073, 0.043 % | 0.99991 |
| 4 | tt | +0.130 fF | 0.126, 0.063, 0.037 % | 1.0001 |
| 4 | ss_cold | +0.344 fF | 0.171, 0.085, 0.050 % | 1.0001 |
| 4 | ff_hot | +0.095 fF | 0.109, 0.054, 0.032 % | 0.99993 |

The constant-term rows are missed on arm 2 at every corner and on arm 4 at
tt and ss_cold, and arm 2's loss at half the edge at ss_cold (0.217 %).

### What is left on transistors

Block copies of fea1d7a (fdnri_block's deck with one change each, run with
ngspice from the signoff run folder and fitted with the fit of fea1d7a; not
committed):

| Run | Corner | Change | Arm 2 constant, loss at half the edge, radius | Arm 4 |
|---|---|---|---|---|
| Q1 | tt | every switch ideal (3 kOhm, 1 kOhm) | +0.163 fF, 0.282 %, 1.00018 | +0.102 fF, 0.400 % |
| Q1 | ss_cold | the same | +0.285 fF, 0.341 %, 1.00021 | +0.189 fF, 0.427 % |
| Q2 | tt | beafil_ampi an ideal follower (gain 1e5) | +0.009 fF, 0.360 %, 0.99978 | +0.025 fF, 0.415 % |
| Q2 | ss_cold | the same | +0.040 fF, 0.252 %, 0.99984 | +0.048 fF, 0.311 % |
| G1 | tt | G1a 400 ns instead of 267, p2 652 ns instead of 785 | +0.171 fF, 0.112 % | +0.085 fF, 0.127 % |
| G1 | ss_cold | the same | +0.140 fF, 0.096 % | +0.124 fF, 0.160 % |
| G2 | ss_cold | beafil_clkgeni's own ss_cold timing (p1 717, g1a 360, g1b 50, p2 715, g2b 50 ns) | +0.390 fF, 0.499 %, 1.00031 | +0.217 fF, 0.173 % |

So the constant term left is the transistor buffer's, not the switches':
with an ideal follower it is within 0.05 fF at both corners. Part of it is
the buffer's settling in G1a, which the charge equations predict (0.115 fF
for half a percent left of the G1a step with 24 fF on the buffer input): a
G1a of 400 ns takes arm 2 at ss_cold from +0.442 to +0.140 fF and its loss
from 0.217 to 0.096 %. The loss with an ideal follower is higher (0.25 to
0.36 %) because the arrays are predistorted for the transistor buffer's input
capacitance, which the ideal follower does not have.

Two findings about the bench itself:

- fdnri_block drives the phases with beafil_clkgeni's tt timing at every
  corner. With clkgeni's ss_cold timing (G2), which has a shorter p1 and p2
  and a longer G1a, arm 2 reads +0.390 fF and 0.499 %, against +0.442 fF and
  0.217 % with the tt timing at the same corner: the bench's ss_cold figures
  are not those of the product's clock.
- At ss_cold the fit leaves a residual of about 800 aC a period (60 aC at
  tt), and arm 2's loss moves from 0.217 to 0.365 % when the buffer output
  is read 20 ns before p1 falls instead of 10: the buffer is still moving at
  the end of p1 there. On G2 the first fit of fea1d7a read the buffer in the
  middle of p1's falling edge (its last sample above half was at 1.507 V
  of 3.0), so the fit now reads node and buffer at the last
  sample with p1 above 90 % of its high level, and the meter at the first
  sample below 10 %; on the records of fdnri_block the figures move by
  0.0002 fF at most.

Two more points from the same work:

- The fit with the product's clock chain (level shifters, beafil_clkgeni,
  beafil_bias) stopped at 109 us with "timestep too small" on the bias cell's
  mirror, after 11 minutes; with phases from sources the same block runs
  700 us in about 5 minutes, so CI fits the block that way (fdnri_block).
- The precharge control (beafil_fdnrctl) does what it should in the same
  diagnostic run: with the phases stopped I sits at vcm (1.9000 V at 19 us),
  and J is pulled toward vcm in every g2b until release. In 38 ns through a
  minimum switch the pull leaves part of VJ each time (J at 1.8776 V after the
  first g2b, 1.9001 V before release), which the third review round found to
  do no harm.

The phase-1 settling through S4 and the block bench's timing from
beafil_clkgeni at each corner follow in doc/notes/fdnr-phase1-switch.md.
