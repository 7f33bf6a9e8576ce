# ls_pwrgood_op probed a node that the product's power-good cell lacks

The first run of make crossings stopped ls_pwrgood_op at all four corners with
"no such vector as v(xpg.top)". The node top sat between vdd and the divider
in the power-good schematic with the divider switch. The product went back to
the cell without that switch, whose divider starts at vdd, and the bench kept
the probe. Its measure then failed at every corner of the review too, but the
review holds no row on that bench, so nothing judged it.

The bench's check of failed measures compared each -1 sentinel with `lt -1`,
which a sentinel never is, so no failed measure was ever counted and
pg_top_v = -1 was printed as a figure.

Fix: the top probes are removed, and every sentinel is caught with `le -1`.
A rerun of ls_pwrgood_op at the four crossing corners (signoff sim of
a981e08) ran without an error, and both of its crossing rows are met.
