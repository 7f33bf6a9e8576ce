# CI: the project's own tests, then signoff run on every configuration in
# signoff/, then the pending list and the wall time. Fails unless every
# verdict is SIGNOFF PASS or SIGNOFF OPEN and every own test passed.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source bench/verdict.tcl
set start [clock seconds]
set ok 1

# OWN TESTS
if {[catch {exec tclsh tests/run.tcl >@stdout 2>@stderr}]} {
    puts "own tests: failed"
    set ok 0
}

# SIGN-OFF
# every configuration at once, each with its own share of the machine's
# cores, so that together they load each core once: the four long
# whole-circuit runs of beafil.toml take five eighths, the block benches of
# review.toml the rest; each log is shown when all have finished
if {[catch {exec nproc} ncores] || ![string is integer -strict $ncores] || $ncores < 1} {
    puts "cannot read the number of cores (nproc: $ncores)"
    exit 1
}
set review_cores [expr {max(1, (3*$ncores)/8)}]
set cores [dict create signoff/beafil.toml [expr {max(1, $ncores - $review_cores)}] \
    signoff/review.toml $review_cores]
puts "cores: $ncores, [dict get $cores signoff/beafil.toml] for beafil.toml and $review_cores for review.toml"

proc running {pid} {
    if {[catch {open /proc/$pid/stat} f]} { return 0 }
    set stat [read $f]
    close $f
    expr {[lindex [regexp -inline {\) (\S)} $stat] 1] ne "Z"}
}

file mkdir build/ci
set runs {}
foreach config [lsort [glob signoff/*.toml]] {
    if {[string match *.limits.toml $config]} continue
    set log build/ci/[file rootname [file tail $config]].log
    if {![dict exists $cores $config]} {
        puts "$config: no share of the cores is set in bench/check.tcl"
        set ok 0
        continue
    }
    set pid [exec signoff run -j [dict get $cores $config] $config >& $log &]
    lappend runs $config $log $pid
}
foreach {config log pid} $runs {
    while {[running $pid]} { after 10000 }
}
foreach {config log pid} $runs {
    if {[catch {open $log} f]} {
        puts "$config: no log"
        set ok 0
        continue
    }
    set text [string trim [read $f]]
    close $f
    puts $text
    set verdict [lindex [split $text \n] end]
    puts "$config: $verdict\n"
    if {![verdict_ok $verdict]} { set ok 0 }
}

# PENDING
puts "\nsignoff/pending:"
set f [open signoff/pending]
puts [string trimright [read $f]]
close $f

set wall [expr {[clock seconds] - $start}]
puts [format "\nwall time %d min %02d s" [expr {$wall/60}] [expr {$wall%60}]]
exit [expr {!$ok}]
