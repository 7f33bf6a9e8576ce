# Small assertion helpers for the project's own tests

set ::passed 0
set ::failed 0

proc check {name cond} {
    if {[uplevel 1 [list expr $cond]]} {
        puts "ok $name"
        incr ::passed
    } else {
        puts "not ok $name"
        incr ::failed
    }
}

proc near {name value expect tol} {
    if {![string is double -strict $value]} {
        puts "not ok $name (got $value)"
        incr ::failed
    } elseif {abs($value - $expect) <= $tol} {
        puts "ok $name"
        incr ::passed
    } else {
        puts "not ok $name (got $value, expected $expect within $tol)"
        incr ::failed
    }
}

proc fails {name script} {
    if {[catch {uplevel 1 $script}]} {
        puts "ok $name"
        incr ::passed
    } else {
        puts "not ok $name (no error)"
        incr ::failed
    }
}
