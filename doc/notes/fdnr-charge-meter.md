# FDNR fit benches: charge meter

## Failure

The fit benches (fdnr_fit for the four-capacitor FDNR, fdnri_block for the
two-island one) read the charge that each arm draws from its node as
`integ(i(vm))`, the running integral of the meter current over the points
that ngspice saved. The loss and constant terms of the fit are small remainders
(0.2 % of loss at half the edge is a first-difference term of about 3.6 fF
against 14.5 pF), so the charge must be right to about 1e-4 of a period's
transfer.

We checked the bench against the charge equations with the same arm built
from ideal parts: the two-island arrays of beafil_fdnr2i and beafil_fdnr4i,
every switch a voltage-controlled switch of 400 and 130 Ohm, the buffer a
voltage follower with a gain of 1e5. The equations with the same capacitors and
wire loads give D = 14.491 pF, CR' = 5.825 pF, a loss of 0.115 % at half the
edge and a zero radius of 0.99993 for arm 2. Driven by the node voltages that
the bench recorded, they track the bench's buffer output within 0.8 mV over
300 periods. Yet the bench's own fit read:

| Charge meter | D (pF) | CR' (pF) | loss at 0.5 edge | zero radius |
|---|---|---|---|---|
| integ(), reltol 1e-4 | 14.234 | 5.718 | 2.07 % | 1.00128 |
| integ(), reltol 1e-5 | 14.446 | 5.804 | 0.83 % | 1.00052 |
| meter capacitor, reltol 1e-4 | 14.490 | 5.822 | 0.107 % | 0.99993 |

## Cause

The buffer output and node voltages agree to 1e-6 V between the two
tolerances, so the circuit was solved well enough. What was wrong is the
integral taken afterwards. Each p1 starts with a charge pulse of about 0.6 ns
(100 Ohm into CR), which the saved points do not resolve, and the trapezoid
sum of currents that the simulator found by its own integration rule does
not conserve charge across the switch edges. About 2 % of each period's
charge went missing, and not in proportion to the signal.

## Fix

Each meter current drives a current-controlled source into a 10 pF capacitor,
so the simulator integrates the charge with its own rule and step control.
Both benches use it. With it the ideal-part arm reads within 1e-3 of the
equations on D and CR' and within 1e-4 absolute on the loss.

Every fit figure read with `integ()` is withdrawn. The transistor figures
after the fix are in the README's table of results. They are worse for the
two-island arm. At tt the bench had read -11.9 fF and 0.52 % for arm 2, and it
now reads about +1.4 fF and 2.0 %. The sign errors of the old meter had hidden
part of the loss.

## Second failure: the meter's bleed

The first meter capacitor had a 1e15 Ohm resistor across it, so that the
operating point had a DC path. At the operating point the meter source
carries the arm's DC current (1.56 mA through vm2 at tt, through the buffer's
output while the switches are in their initial state), so the operating point
put about 1e12 V on the meter node, and fdnr_fit stopped at tt and ff_hot with
'Timestep too small' at its first step.

Fix: a voltage-controlled switch across each meter capacitor, closed through
the operating point and opened at 10 ns, before the first period that the fit
reads. The meter then starts at zero and integrates only what flows after
the switch opens.
