# Single-bin Fourier coefficients of uniformly sampled records, and the removal
# of a slow drift before them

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

# Solve the square system m x = b by Gaussian elimination with partial
# pivoting; m is a list of rows. A pivot below 1e-12 of the largest entry is
# an error, not a guess.
proc fourier::solve {m b} {
    set n [llength $b]
    set big 0.0
    foreach row $m { foreach v $row { set big [expr {max($big, abs($v))}] } }
    if {$big == 0} { error "singular system" }
    for {set i 0} {$i < $n} {incr i} {
        set p $i
        for {set r [expr {$i + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $m $r $i]) > abs([lindex $m $p $i])} { set p $r }
        }
        if {abs([lindex $m $p $i]) < 1e-12*$big} { error "singular system" }
        if {$p != $i} {
            set t [lindex $m $i]; lset m $i [lindex $m $p]; lset m $p $t
            set t [lindex $b $i]; lset b $i [lindex $b $p]; lset b $p $t
        }
        set piv [lindex $m $i $i]
        for {set r [expr {$i + 1}]} {$r < $n} {incr r} {
            set f [expr {[lindex $m $r $i]/$piv}]
            if {$f == 0} continue
            for {set c $i} {$c < $n} {incr c} {
                lset m $r $c [expr {[lindex $m $r $c] - $f*[lindex $m $i $c]}]
            }
            lset b $r [expr {[lindex $b $r] - $f*[lindex $b $i]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set s [lindex $b $i]
        for {set c [expr {$i + 1}]} {$c < $n} {incr c} {
            set s [expr {$s - [lindex $m $i $c]*[lindex $x $c]}]
        }
        lset x $i [expr {$s/[lindex $m $i $i]}]
    }
    return $x
}

# Least squares: the coefficients c that minimise |rows c - y|, rows being
# one list of regressors a sample, through the normal equations
proc fourier::lsq {rows y} {
    set m [llength [lindex $rows 0]]
    set ata {}
    set aty {}
    for {set i 0} {$i < $m} {incr i} {
        set arow {}
        for {set j 0} {$j < $m} {incr j} {
            set s 0.0
            foreach r $rows { set s [expr {$s + [lindex $r $i]*[lindex $r $j]}] }
            lappend arow $s
        }
        lappend ata $arow
        set s 0.0
        foreach r $rows v $y { set s [expr {$s + [lindex $r $i]*$v}] }
        lappend aty $s
    }
    solve $ata $aty
}

# The record less a slow drift. The record is fitted by least squares with a
# constant, the powers 1 to order of time (scaled to -1..1 over the record)
# and a cosine and a sine at each of freqs; the fitted powers are subtracted,
# and the constant (the level at the middle of the record) and the tones stay.
# A record whose DC has not settled leaks its drift into every bin of a plain
# transform; because the tones are in the fit, the drift cannot take their
# share. Returns {record drift}, where drift is the fitted polynomial's end
# value less its start value.
proc fourier::detrend {x dt freqs {order 2}} {
    set n [llength $x]
    set pi 3.14159265358979323846
    set rows {}
    for {set k 0} {$k < $n} {incr k} {
        set u [expr {2.0*$k/($n - 1) - 1.0}]
        set row [list 1.0]
        for {set p 1} {$p <= $order} {incr p} { lappend row [expr {$u**$p}] }
        foreach f $freqs {
            set w [expr {2*$pi*$f*$k*$dt}]
            lappend row [expr {cos($w)}] [expr {sin($w)}]
        }
        lappend rows $row
    }
    set m [llength [lindex $rows 0]]
    if {$n <= $m} { error "record of $n samples is too short for $m terms" }
    set c [lsq $rows $x]
    set out {}
    foreach r $rows v $x {
        set d 0.0
        for {set p 1} {$p <= $order} {incr p} {
            set d [expr {$d + [lindex $c $p]*[lindex $r $p]}]
        }
        lappend out [expr {$v - $d}]
    }
    set drift 0.0
    for {set p 1} {$p <= $order} {incr p} {
        set drift [expr {$drift + [lindex $c $p]*(1.0 - (-1.0)**$p)}]
    }
    list $out $drift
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
