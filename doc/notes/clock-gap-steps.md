# Clock generator with the FDNR's gap steps (beafil_clkgeni)

## Duty cycle

p1 ends at the falling clock edge and p2 at a delay after the rising one, and
every step in between is timed from the bias current. With a 50 % clock every
width holds at the three corners (p1 0.717 us at ss_cold). With 45/55 the
shorter phase falls to 0.616 us at ss_cold, because the five non-overlaps,
g1a and the two short steps leave only 32 ns of spare time for both phases
there, while 5 % of duty moves 100 ns from one phase to the other. Not fixed:
a duty-cycle corrector, or a period budget redone once the FDNR's buffer
input and settling are fixed (doc/notes/fdnr-two-island-first-cut.md).

## Stopped-clock bench

With the bias cell in the bench, the operating point of clkgeni_stop failed
with a DC vdd ("timestep too small" in the operating point). Fix: vdd ramps
up in 0.5 us, as in the running bench.
