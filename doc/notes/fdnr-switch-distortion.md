# The FDNRs turn switch nonlinearity into second harmonic

The whole circuit measured -37.9 dBc THD at 1.0 Vpp and 4 kHz against
-60 dBc. The ladder alone, with bench phases and bench bias currents, gave
-43.7 dBc, almost all of it second harmonic (H2 -43.9 dBc, H3 -62.0 dBc), and
every ladder node and both buffer outputs carry the same H2, with no node
outside 1.5 to 2.4 V. The output DC rose by 11 mV with the signal.

Cause: an FDNR's admittance at audio frequencies is the small remainder of
coefficients that cancel (doc/notes/fdnr-precision.md), so a charge error of
a fraction of a percent on one coefficient becomes a gain error of several
percent. The switches' channel charge and junction capacitances vary with the
signal, and the FDNRs magnify that variation. With every transmission gate of
the ladder replaced by an ideal switch (500 Ohm on, same bench), H2 fell to
-56.1 dBc and THD to -52.7 dBc; the rest comes from the buffers and the
remaining parasitics.

Runs: the ladder with bench phases (-43.7 dBc) and with ideal switches
(-52.7 dBc), both at tt, from development decks that are not kept.

Not fixed: -60 dBc needs an FDNR whose coefficients do not cancel, or one whose
switches see only vcm at the instants they open (the next redesign of the
FDNR, together with the hold-node noise and the buffer-offset current). The
thd row stays pending with its best figure.
