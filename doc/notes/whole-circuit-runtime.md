# The whole-circuit transient is slow and stops at the corners

The response and thd benches run the whole circuit, the sequencer included,
for 1.0 ms. In CI (seven runs on eight cores) each tt run took about 80 minutes
against a plan of 10 minutes of one core, and one mismatch sample did not finish
within its 90 minutes. At ss_cold and ff_hot every whole-circuit run stopped at
17.005 us, where the sequencer switches the bias on, with "timestep too small".

Causes found so far:

- XSPICE sets the truncation tolerance to 1 once any 'A' device is present, and
  d_cosim is one. With `.option xtrtol=7` the run reaches 17 us in 24 s but
  stops at the same bias switch-on, at tt too. The bias alone, with an XSPICE
  device and the same option, starts cleanly; with its enable tied high from
  power-up the whole circuit runs 100 us at xtrtol=7 in about 60% of the time.
  So the stop comes from the bias being switched on by its level shifter while
  the rest of the circuit runs; the exact node is not found yet.
- With a 20 ns step limit the run also stopped on a clock edge at 63 us; the
  decks leave the step to ngspice.
- KLU, saving three vectors only and the step limit each changed the run time
  by less than 10%.

Open: find the stiff node at bias switch-on, which would let the corners run
and allow xtrtol above 1; the bench with ideal phases and no sequencer ran
1.05 ms in about 4 minutes, so the support blocks and the tolerance dominate.
