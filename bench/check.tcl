# CI: the project's own tests, then signoff run on every configuration in
# signoff/, then the pending list and the wall time. Fails unless every
# verdict is SIGNOFF PASS or SIGNOFF OPEN and every own test passed.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set start [clock seconds]
set ok 1

# OWN TESTS
if {[catch {exec tclsh tests/run.tcl >@stdout 2>@stderr}]} {
    puts "own tests: failed"
    set ok 0
}

# SIGN-OFF
file mkdir build/ci
foreach config [lsort [glob signoff/*.toml]] {
    if {[string match *.limits.toml $config]} continue
    set name [file rootname [file tail $config]]
    set log build/ci/$name.log
    catch {exec signoff run $config 2>@1 | tee $log >@stdout}
    set f [open $log]
    set lines [split [string trim [read $f]] \n]
    close $f
    set verdict [lindex $lines end]
    puts "$config: $verdict"
    if {$verdict ne "SIGNOFF PASS" && $verdict ne "SIGNOFF OPEN"} { set ok 0 }
}

# PENDING
puts "\nsignoff/pending:"
set f [open signoff/pending]
puts [string trimright [read $f]]
close $f

set wall [expr {[clock seconds] - $start}]
puts [format "\nwall time %d min %02d s" [expr {$wall/60}] [expr {$wall%60}]]
exit [expr {!$ok}]
