# The whole circuit stopped where the bias is switched on

At ss_cold and ff_hot every whole-circuit run stopped at 17.005 us with
"timestep too small", 5 ns after the clock edge on which the sequencer raises
bias_en. At tt the run went through only with the truncation tolerance of 1
that XSPICE forces; with xtrtol=7 it stopped at the same instant.

Cause found: the level shifters' outputs had no wire load. ben drives one
1 um gate in the bias cell and the shifter's own output inverter, so its edge
reached 16 V/ns. Found by saving every node over the last 50 ns before the
stop at ff_hot and ranking them by dV/dt: xdut.ben led at 1.6e10 V/s,
followed by the shifter's latch and benb.

Fix: the top level carries a wire estimate on every level-shifter output,
20 fF for each used output (about 150 um of Metal2) and 5 fF for an unused
stub. With them the whole circuit runs at tt with xtrtol=7 (response bench,
1 ms) and passes the bias switch-on at ss_cold.

Still open: at ff_hot the response deck still stops at 17.005 us, now on
benb, and in the CI run of 2a4f253 all five mismatch samples at tt stopped
at 8.28 us on vin, near the release of the power-on reset. The MOS models also stop on clock edges in a bench of the clock chain
alone (level shifter, clock generator and phase selector with their loads),
at tt, on nets inside the level shifter and the clock generator, at 8 to
78 us depending on the step limit. Tried, each on that bench or the response
deck at ff_hot, and not kept:

- 2 fF on every internal net of the clock cells: the response deck passed
  100 us at ff_hot, but the clock-chain bench then stopped at 8 us;
- option cshunt at 1 fF: removed the stops, but it also loads the models'
  internal nodes, and the FDNR fit moved by the equivalent of 25 fF on its
  constant term; at 0.01 fF it removed nothing;
- vntol=1e-5, abstol=1e-10, gmin=1e-10, itl4=100, maxord=2, trapezoidal
  integration and a clock with smooth tanh edges: each still stopped;
- 50 fF on ben and benb: passed 100 us at ff_hot, a value chosen to pass
  rather than estimated, so not taken.

The next step is in the clock cells themselves: a stop on a net inside a
ratioed latch or a stack points at the cells' sizing, not at the simulator.
