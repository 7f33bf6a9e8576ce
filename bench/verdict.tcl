# The verdict of a signoff run from the last line of its log. The line reads
# "SIGNOFF <VERDICT> <name> ...": only PASS and OPEN let CI pass; FAIL, ERROR,
# PARTIAL or anything else, an empty log included, do not.
proc verdict_ok {line} {
    regexp {^SIGNOFF (PASS|OPEN)( |$)} $line
}
