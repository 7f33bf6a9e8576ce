# CI failed with both verdicts OPEN

The CI driver (bench/check.tcl) compared the last line of each signoff log
with "SIGNOFF OPEN" as a whole, but signoff prints the verdict followed by the
configuration's name and a summary ("SIGNOFF OPEN beafil (not signed off):
..."). So CI failed although every configuration was OPEN: .ci/run on a fresh
clone of 748d443 ended with both configurations OPEN, 50 own tests passed, and
exit 2. The CI of c5d9810 most likely failed the same way.

Fix: bench/verdict.tcl reads the verdict word after "SIGNOFF" and accepts
PASS and OPEN only; tests/verdict_test.tcl holds the lines signoff prints and
the ones that must be refused (FAIL, ERROR, PARTIAL, an empty log). Checked on
the logs of the two CI runs of this session (OPEN/OPEN accepted, a FAIL of
review.toml refused) and with a stub signoff in place of the real one. The
whole .ci/run was not run again after the fix: a run takes 61 minutes.
