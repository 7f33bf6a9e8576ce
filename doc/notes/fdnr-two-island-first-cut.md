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
  than to the gap steps. The charge equations hold the buffer instantaneous
  in p1 and p2, so they do not model it yet.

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

Not made. Three recorded attempts at block level, none adopted in the cells:
the gap steps of A, the pair of B, the pair of I with the timing of A. What
the runs ask for, in order:

1. the second stage's driver matched to the mirror (220 by 4 um, as in the
   DC sweep above), so that the follower's gain is 1 within 1e-5 at every
   corner; this changes the second stage's pole and needs the loops rerun
   (amp_loop and the phase margins). Alone, with the product's pair, it
   leaves the positive loss of the input capacitance standing (about
   2.25 % at tt, estimated as the product's 1.975 % plus the 0.27 % that
   the gain above 1 takes off; not run), so it goes in with step 2;
2. an input pair inside the plan's 10 to 30 fF (I has 16 fF; its
   gain-bandwidth at ss_cold falls to 4.83 MHz against 5 and its sampled
   noise in phase 2 rises from 39.6 to 54.3 uV, amp_loop at ss_cold on the
   netlist of I), which in turn needs the buffer's offset null
   (fdnr_offset_null), because its offset grows as the area shrinks (4.44 mV
   printed by amp_loop at ss_cold for I, against the met review row
   amp_offset's sigma of 0.82 mV with today's pair). A cascode or bootstrap
   of the gate-drain capacitance instead would cost input range that
   amp_range_hi (2.56 V at 3.0 V) does not leave;
3. the switches' constant term: the channel charge of the switches on the
   islands and on the buffer input measured one at a time, then compensated
   or made signal-independent.

With steps 1 and 2 the arm should come down to the ideal buffer's figure (D,
0.55 % at tt), which is still the switches' junctions on C2's top plate
(predistortion) and step 3; the 0.2 % row needs all three.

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
