# Two-island FDNR on transistors, first cut

## Failure

The first transistor cut of the two-island arm (beafil_fdnri with the
offset-corrected precharge, beafil_fdnr2i and beafil_fdnr4i with first-cut
capacitors, the buffer beafil_ampi) misses its terms by far. Fitted from
bench fdnri_block at tt, with the phases timed as beafil_clkgeni times them,
the constant term is several fF against 0.1 fF and the loss at half the edge
is up to a few percent against 0.2 % (README, results). The charge equations
give 4e-5 fF and 0.09 % for the same arm with 24 fF on the buffer input.

The phase-end voltages of a diagnostic run at tt show where it goes wrong:

- at the end of g1b the buffer input sits up to 22 mV away from VI, the value
  that ChI stacked on Cv should give it, and the buffer output has covered
  only about half of the step;
- in g2b, ChJ moves by 10 mV while it precharges the input to VJ.

## Cause

The new buffer's input pair is 120 um by 1.5 um for gain, offset and 1/f
noise, so its gate-source capacitance is about 0.35 pF a device, where the
plan assumed 10 to 30 fF on the buffer input. Settled, that capacitance is
bootstrapped by the output and carries only the offset. But g1b and g2b last
38 ns at tt, against a buffer time constant of about 30 ns, so each precharge
ends with the output halfway and the gate-source capacitance holding a share
of the step. That charge enters the island at the join, in proportion to the
signal. The charge equations reproduce the effect once the capacitance sits
between input and output and the buffer keeps a fraction of its gap step
(synth/fdnr_arm.tcl options cgs and settle_gap): with 0.35 pF and 30 % left,
arm 2 shows a loss of 8 % and a zero radius of 1.005; with 1 % left, 0.05 %.

## Fix

Not made yet. The gap steps must let the buffer settle its input step, about
five time constants (150 ns), or the input capacitance must shrink, which the
1/f noise forbids. The clock generator's g1b and g2b and the period budget
are to be redone with that figure, and the fit repeated.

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
