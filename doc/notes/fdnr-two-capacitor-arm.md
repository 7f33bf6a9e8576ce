# The two-capacitor FDNR gives no lossless arm

The plan's FDNR uses one buffer, Cd and an equal Cx, and is exact for a node that
is driven in both clock phases. In this ladder the arm's node exists only in
phase 1, because the floating resistors are emptied in phase 2.

We searched every switch arrangement of the arm resistor and two equal
capacitors around one unity-gain buffer (plate connections to the node, the
buffer input and output, ground and up to two floating nodes, in both phases)
with the charge equations. None put the arm's zero on the unit circle; none
came within a radius of 0.99. An integrator instead of a follower gave none
either.

Fix: a four-capacitor FDNR. A hold capacitor Ch keeps the buffer input, K is
charged from the buffer output in phase 1 and bootstrapped into the hold node
in phase 2, and two equal stores alternate periods, each charged against the
buffer output and returned negated one period later. With Ch = Ck = Cs the
recursion is exactly D (X(n) - 2 X(n-1) + X(n-2)) = CR (B(n) - X(n-1)), the
lossless arm of the design review. The stores need the period's parity, which
beafil_phsel derives from the phases.
