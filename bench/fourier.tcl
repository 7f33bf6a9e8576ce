# Single-bin Fourier coefficients of uniformly sampled records

namespace eval fourier {}

# Read an ngspice wrdata file: returns a dict with time and one list per column
# pair (the value columns after each time column)
proc fourier::read_wrdata {path ncols} {
    set f [open $path]
    set t {}
    set cols {}
    for {set i 0} {$i < $ncols} {incr i} { lappend cols {} }
    set lineno 0
    while {[gets $f line] >= 0} {
        incr lineno
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2*$ncols} {
            close $f
            error "$path line $lineno: expected [expr {2*$ncols}] fields, got [llength $fields]"
        }
        foreach x $fields {
            if {![string is double -strict $x]} {
                close $f
                error "$path line $lineno: not a number: $x"
            }
        }
        lappend t [lindex $fields 0]
        for {set i 0} {$i < $ncols} {incr i} {
            lset cols $i [concat [lindex $cols $i] [list [lindex $fields [expr {2*$i + 1}]]]]
        }
    }
    close $f
    if {[llength $t] < 8} { error "$path: only [llength $t] samples" }
    return [list $t $cols]
}

# Check that the samples are uniform; returns the step
proc fourier::step {t} {
    set n [llength $t]
    set dt [expr {([lindex $t end] - [lindex $t 0])/($n - 1)}]
    if {$dt <= 0} { error "time does not increase" }
    for {set i 1} {$i < $n} {incr i} {
        set d [expr {[lindex $t $i] - [lindex $t [expr {$i - 1}]]}]
        if {abs($d - $dt) > 1e-6*$dt} { error "samples are not uniform at index $i" }
    }
    return $dt
}

# Complex amplitude {re im} of the component at f; the record must hold a whole
# number of periods of f, or the result leaks
proc fourier::bin {x dt f} {
    set n [llength $x]
    set periods [expr {$f*$n*$dt}]
    if {abs($periods - round($periods)) > 1e-6} {
        error "record of $n samples is not a whole number of periods of $f Hz"
    }
    set w [expr {2*3.14159265358979323846*$f*$dt}]
    set re 0.0
    set im 0.0
    set k 0
    foreach v $x {
        set re [expr {$re + $v*cos($w*$k)}]
        set im [expr {$im - $v*sin($w*$k)}]
        incr k
    }
    set scale [expr {($f == 0) ? 1.0/$n : 2.0/$n}]
    list [expr {$re*$scale}] [expr {$im*$scale}]
}

proc fourier::amplitude {x dt f} {
    lassign [bin $x $dt $f] re im
    expr {hypot($re, $im)}
}

# Total harmonic distortion in dBc of the tone at f, harmonics 2 up to the
# last one below half the sample rate
proc fourier::thd_dbc {x dt f} {
    set a1 [amplitude $x $dt $f]
    set peak 0.0
    foreach v $x { set peak [expr {max($peak, abs($v))}] }
    if {$a1 <= 1e-6*$peak} { error "no fundamental at $f Hz" }
    set nyquist [expr {0.5/$dt}]
    set sum 0.0
    for {set h 2} {$h*$f < $nyquist} {incr h} {
        set a [amplitude $x $dt [expr {$h*$f}]]
        set sum [expr {$sum + $a*$a}]
    }
    if {$sum == 0} { return -999.0 }
    expr {10*log10($sum/($a1*$a1))}
}
