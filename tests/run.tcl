# Runs the project's own tests and closes with 'N passed, N failed'

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

set misses {}
set f [open [file join $here known_misses.txt]]
while {[gets $f line] >= 0} {
    if {[regexp {^\s*(#|$)} $line]} continue
    lassign [regexp -inline {^(\S+)\s+(\S+)\s+(.*)$} $line] -> file name reason
    dict set misses "$file $name" $reason
}
close $f

set passed 0
set failed 0
set listed 0

proc result {file name ok detail} {
    global passed failed listed misses
    set key "$file $name"
    if {[dict exists $misses $key]} {
        if {$ok} {
            puts "FAIL $key: listed as a miss but passes"
            incr failed
        } else {
            puts "miss $key $detail ([dict get $misses $key])"
            incr listed
        }
        dict unset misses $key
    } elseif {$ok} {
        incr passed
    } else {
        puts "FAIL $key $detail"
        incr failed
    }
}

# Tcl tests: one line per case
foreach path [lsort [glob -directory $here *_test.tcl]] {
    set file [file rootname [file tail $path]]
    if {[catch {exec tclsh $path 2>@1} out]} {
        # a failing case exits 0; a non-zero exit is a crash unless cases ran
        if {![regexp -line {^\d+ passed, \d+ failed$} $out]} {
            result $file run 0 "crashed: [lindex [split $out \n] end]"
            continue
        }
    }
    set cases 0
    foreach line [split $out \n] {
        if {[regexp {^ok (\S+)} $line -> name]} {
            result $file $name 1 ""
            incr cases
        } elseif {[regexp {^not ok (\S+)(.*)$} $line -> name detail]} {
            result $file $name 0 [string trim $detail]
            incr cases
        }
    }
    if {$cases == 0} { result $file run 0 "no cases ran" }
}

# sequencer: reset test and self-checking bench in Icarus
set code [catch {exec make -s -C $root seq-test 2>@1} out]
result seq seq_test [expr {$code == 0}] [lindex [split $out \n] end]

dict for {key reason} $misses {
    puts "FAIL $key: listed as a miss but did not run"
    incr failed
}
if {$listed > 0} { puts "$listed listed misses (tests/known_misses.txt)" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
