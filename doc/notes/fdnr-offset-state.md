# FDNR buffer offset: auto-zero in g1a rejected, offset state reached in precharge

## Failure

The revised FDNR was to auto-zero its buffer in g1a, so that the islands'
steady state is vcm. We modelled it in the synthesis's charge equations
(synth/fdnr_arm.tcl, option autozero) as an offset-null input az on a hold
Caz, closed around the buffer in g1a with the main input and the inverting
input on vcm. The null is exact once g1a has settled, and it is applied in
every phase until the next g1a.

Two things break it:

- Whatever g1a leaves unsettled is a fraction e of VJ, the output's start
  value. It is stored on Caz and applied to the buffer output in p2 and the
  next p1, so C2 delivers 2 e h C2 VJ into J each period (h is the null
  input's gain against the main pair). That is a leak on J. With e = 0.5 %
  and h = 1 the loss at half the edge is 9.6e-2 (`make fdnr`, test
  autozero_residue_loss), against 2e-3 allowed. Holding it to 1e-3 needs
  e h below 5e-5, about ten loop time constants after slewing a 0.64 V step,
  which does not fit the 0.35 us of g1a (worked by hand from the loss
  figure, not simulated on transistors).
- The kT/C of Caz is a fresh offset every period, held through p2 and p1, and
  reaches J as 2 C2 h sqrt(kT/Caz). Against C2's own 2kTC2 that is 2 C2 h^2/Caz
  times the power: with h = 1 and Caz = 2 pF, 11.6 dB more than the transfer
  capacitors, which already take 33 uV of the noise budget.

A small h fixes the noise and breaks the settling, and the reverse. Worked by
hand and not modelled: a passive share of the g1a sample onto a larger hold
is a proportional loop, which leaves vos / (1 + h) and carries h times its
own noise.

## Fix

The buffer keeps its offset, and the arm is the plan's offset-corrected
precharge (Cv stores the offset in g1a, and ChI stacked on it precharges the
buffer input to VI). Its figures hold with an offset: no constant term, no DC
current into the ladder node without strays, island I at -2 vos and J at vcm.
What the offset costs is the start, because pre can only reset the islands to
vcm. We reach the offset state during precharge instead:

- while run is low, pre ties I, J, the holds and Cv to vcm;
- while run and pre are both high, the phases run with the ladder nodes at vcm
  and J is tied to vcm in g2b. Each period then moves I by CR/D of its
  distance from -2 vos (0.40 on arm 2, 0.18 on arm 4), so 32 periods leave
  0.2 % of it;
- pre is therefore held for 32 clocks with the phases running, not 4.

With 5 mV and -5 mV on the two buffers and 20 fF on each buffer input, vout
is 0.03 mV from its final value at ready after 32 periods of precharge, and
3.8 mV after 4 (test release_pre32_within_1mv). With +5 mV on both it is
0.8 mV, most of it the 1.3 mV DC shift that the buffer input's stray gives,
which settles with the 1.06 ms bleed mode. That shift comes from the
precharge residue of the stray at the offset state, so it grows as Cb
squared: 0.98, 3.85 and 8.5 pA into the ladder node for 5 mV at 10, 20 and
30 fF, 0.34, 1.34 and 2.96 mV at vout.

The buffer's 1/f noise is not removed. A slow offset reaches vout with a gain
of 4.6 at 200 Hz and 5.8 at 2 kHz on arm 2 and 3.5 and 4.5 on arm 4 (`make
fdnr`), so the input pair is sized for it, and the noise bench must list it.

## Review of this change

A reviewer who had no part in it worked failing cases through it (design
review, third round, F-1 to F-5). Two of them break it:

- With offsets of the same sign, the DC shift above settles only after
  release, so 5 mV on both buffers leaves 1.14 mV at ready with 24 fF on the
  buffer input and 1.77 mV with 30 fF. A longer precharge does not help.
- The buffer's 1/f noise stays. The buffer as built today has 21 uV rms at its
  input from 20 Hz to 20 kHz, which reaches vout as 161 uV from both arms and
  leaves 59.3 dB of dynamic range against 64 dB.

So the offset and the 1/f noise must still be nulled in the buffer, as the
plan asked, but with a loop that neither carries the g1a residue into the
signal nor samples kT/C into it every period. That null is not designed yet.
The precharge of this change stays useful beside it: with the null in place
it costs nothing, and without it it holds opposite offsets to 0.03 mV.

## Still open

- The stray on C2's top plate t leaves J holding VJ each p1: 6e-4 of loss per
  fF at half the edge, so the loss budget allows about 2 fF there, less than
  two switches that settle C2 in p1 carry. It is a listed miss of the arm test
  (stray_t_loss).
- On arm 4, 20 fF on rb costs 2.9e-3 at the edge.
- The offset and 1/f null of the buffer (above).
- C2 keeps its charge while run is low, and dumps it into J in the first p1;
  pre must tie t and g to vcm too (review F-2).
- The sequencer's precharge length changes with the new FDNR, not before, and
  the whole-circuit benches then start their records 56 us later (F-5).
