# The whole-circuit transient is far too slow for CI

The response and thd benches run the whole circuit, the sequencer included,
for 1.0 ms. With seven such runs on eight cores a run had not finished after
77 minutes at tt; the plan's budget was 10 minutes of one core.

Causes found so far:

- XSPICE sets the truncation tolerance to 1 once any 'A' device is present,
  and d_cosim is one. With `.option xtrtol=7` the run reaches 17 us in 24 s,
  but then stops with "timestep too small" where the bias level shifter
  switches beafil_bias on. The bias alone, with an XSPICE device and the same
  option, starts cleanly, so the cause is not found yet.
- With the default step limit of 20 ns the run stopped the same way on a clock
  edge; the decks now leave the step to ngspice.
- KLU, saving three vectors only and the step limit changed the run time by
  less than 10%.

The benches are capped at 40 minutes, so the whole-circuit rows stay open as
not measured. The bench with ideal phases and no sequencer ran 1.05 ms in about
4 minutes, so the support blocks and the truncation tolerance dominate.
