# The whole-circuit transient is slow and stopped at the corners

The response and thd benches run the whole circuit, the sequencer included,
for 1.0 ms. In CI (seven runs on eight cores) each tt run took about 80 minutes
against a plan of 10 minutes of one core, and one mismatch sample did not finish
within its 90 minutes. At ss_cold and ff_hot every whole-circuit run stopped at
17.005 us, where the sequencer switches the bias on, with "timestep too small".

The stop: the level shifters' outputs had no wire load, and the MOS models
could not follow the edges on them. Wire estimates fixed it at tt and
ss_cold; ff_hot still stops (doc/notes/level-shifter-wire-load.md).

The time, in two parts:

- XSPICE sets the truncation tolerance to 1 once any 'A' device is present, and
  d_cosim is one. The decks with d_cosim set `.option xtrtol=7`, ngspice's own
  default. Over the first 150 us of the whole circuit at tt this ran 1.7 times
  faster (5.0 against 8.6 minutes), and vout at 150 us agreed within 0.1 mV.
- The clock chain. The ladder with bench phases (ideal sources with 2 ns
  edges) ran 1.5 ms in about 10 minutes; the same ladder with the product's
  level shifter, clock generator, phase selector and bias in place of the
  sources took about 65 minutes, beside five other runs on the machine.
  Every clock edge is resolved through the clock generator's delay stages
  and the phase selector's gates.

KLU, saving three vectors only and a step limit each changed the run time by
less than 10%. With xtrtol=7 and the wire estimates, the response bench at tt
ran 1 ms in about 53 minutes beside ten other runs on eight cores. In the CI
run of 2a4f253 (beafil.toml on six cores, review.toml on two) the tt runs of
response and thd took about 50 minutes, the ss_cold runs did not finish
within the 60-minute cap that keeps CI within its two hours, and CI took 61
minutes in all. Open: a faster whole-circuit run needs a lighter clock chain
or fewer simulated periods; the limit of 1.5 ms per run stands.
