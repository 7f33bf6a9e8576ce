# The CI driver's reading of a signoff verdict line

set here [file dirname [file normalize [info script]]]
source [file join $here testlib.tcl]
source [file join $here .. bench verdict.tcl]

# as signoff prints them: the verdict, the configuration's name, a summary
check open_with_summary {[verdict_ok "SIGNOFF OPEN beafil (not signed off): 0 passed; open: spec; not applicable: lock"]}
check pass_with_summary {[verdict_ok "SIGNOFF PASS beafil: 9 passed"]}
check pass_alone {[verdict_ok "SIGNOFF PASS"]}
check fail_refused {![verdict_ok "SIGNOFF FAIL review (not signed off): 0 passed; failed: spec"]}
check error_refused {![verdict_ok "SIGNOFF ERROR: another run is using build/signoff/beafil"]}
check partial_refused {![verdict_ok "SIGNOFF PARTIAL beafil (not signed off)"]}
check word_prefix_refused {![verdict_ok "SIGNOFF OPENED"]}
check empty_refused {![verdict_ok ""]}
check other_line_refused {![verdict_ok "make: *** Error 1"]}

puts "$::passed passed, $::failed failed"
