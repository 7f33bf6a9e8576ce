# Charge equations of the beafil ladder and the measurements made on them

namespace eval sc {
    variable T 2e-6         ;# clock period
    variable edge 19.8e3    ;# design edge of the prototype
    variable pi 3.14159265358979
}

# COMPLEX ARITHMETIC
# A complex number is a two-element list {re im}.

proc sc::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc sc::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc sc::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc sc::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc sc::cscale {a k} { list [expr {[lindex $a 0]*$k}] [expr {[lindex $a 1]*$k}] }
proc sc::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc sc::cexpj {theta} { list [expr {cos($theta)}] [expr {sin($theta)}] }

# Gaussian elimination with partial pivoting on a complex matrix (list of rows)
proc sc::csolve {m rhs} {
    set n [llength $rhs]
    for {set i 0} {$i < $n} {incr i} {
        lset m $i [concat [lindex $m $i] [list [lindex $rhs $i]]]
    }
    for {set col 0} {$col < $n} {incr col} {
        set best $col
        set bestabs [cabs [lindex $m $col $col]]
        for {set r [expr {$col + 1}]} {$r < $n} {incr r} {
            set a [cabs [lindex $m $r $col]]
            if {$a > $bestabs} { set best $r; set bestabs $a }
        }
        if {$bestabs == 0.0} { error "singular charge equations" }
        if {$best != $col} {
            set tmp [lindex $m $col]
            lset m $col [lindex $m $best]
            lset m $best $tmp
        }
        set pivot [lindex $m $col $col]
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $col} continue
            set f [cdiv [lindex $m $r $col] $pivot]
            if {[cabs $f] == 0.0} continue
            for {set c $col} {$c <= $n} {incr c} {
                lset m $r $c [csub [lindex $m $r $c] [cmul $f [lindex $m $col $c]]]
            }
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        lappend x [cdiv [lindex $m $i $n] [lindex $m $i $i]]
    }
    return $x
}

# PROTOTYPE
# Doubly terminated fifth-order elliptic ladder, 0.25 dB ripple, edge at 1 rad/s.

namespace eval sc {
    variable proto {L1 1.310 L2 0.1282 C2 1.199 L3 1.917 L4 0.3573 C4 0.990 L5 1.127}
}

# Voltage transfer Vload/Vsource of the analog prototype at f (Hz), edge at sc::edge
proc sc::target {f {edge ""}} {
    variable proto
    variable pi
    if {$edge eq ""} { set edge $sc::edge }
    set w [expr {$f/$edge}]
    set s [list 0.0 $w]
    set one {1.0 0.0}
    set zero {0.0 0.0}
    # chain matrix A B C D, built left to right
    set abcd [list $one $zero $zero $one]
    foreach {kind val} [list series [dict get $proto L1] \
                             shunt [list [dict get $proto L2] [dict get $proto C2]] \
                             series [dict get $proto L3] \
                             shunt [list [dict get $proto L4] [dict get $proto C4]] \
                             series [dict get $proto L5]] {
        if {$kind eq "series"} {
            set z [cscale $s $val]
            set step [list $one $z $zero $one]
        } else {
            lassign $val l c
            set z [cadd [cscale $s $l] [cdiv $one [cscale $s $c]]]
            set step [list $one $zero [cdiv $one $z] $one]
        }
        set abcd [chain $abcd $step]
    }
    lassign $abcd a b c d
    # Rs = RL = 1
    return [cdiv $one [cadd [cadd $a $b] [cadd $c $d]]]
}

proc sc::chain {m n} {
    lassign $m a b c d
    lassign $n e f g h
    list [cadd [cmul $a $e] [cmul $b $g]] [cadd [cmul $a $f] [cmul $b $h]] \
         [cadd [cmul $c $e] [cmul $d $g]] [cadd [cmul $c $f] [cmul $d $h]]
}

# Ideal first-cut values from the prototype: Cs = CL = ct, CR = w0 T ct / L, D = C ct / (w0 T)
proc sc::first_cut {ct} {
    variable proto
    variable T
    variable edge
    variable pi
    set w0t [expr {2*$pi*$edge*$T}]
    set v [dict create Cs $ct CL $ct]
    foreach {name l} {CR1 L1 CR2 L2 CR3 L3 CR4 L4 CR5 L5} {
        dict set v $name [expr {$w0t*$ct/[dict get $proto $l]}]
    }
    dict set v D2 [expr {[dict get $proto C2]*$ct/$w0t}]
    dict set v D4 [expr {[dict get $proto C4]*$ct/$w0t}]
    return $v
}

# SWITCHED-CAPACITOR LADDER
# Node voltages sampled at the end of phase 1 of period n: A B C D, and the
# FDNR hold nodes X2 X4 after phase 2. Each row is the charge drawn from a node
# during a period, which must sum to zero. The drawn capacitor values and the
# parasitics come in one dictionary (see beafil_synth.tcl for the names).

# Stamp of a floating resistor between rows i and j (index -1 is the input).
# Its plates are shorted together in phase 2, so the plate parasitics gi and gj
# share their charge then and return it in the next phase 1.
proc sc::stamp_float {mvar rvar i j c gi gj z1 vin} {
    upvar $mvar m $rvar rhs
    set g [expr {$gi + $gj}]
    foreach {row self other gself} [list $i $i $j $gi $j $j $i $gj] {
        if {$row < 0} continue
        # c (v_self - v_other) + gself v_self - gself z1 (gi vi + gj vj)/g
        set kself [expr {$c + $gself}]
        set terms [list $self [list $kself 0.0] $other [list [expr {-$c}] 0.0]]
        if {$g > 0} {
            set ki [cscale $z1 [expr {-$gself*$gi/$g}]]
            set kj [cscale $z1 [expr {-$gself*$gj/$g}]]
            lappend terms $i $ki $j $kj
        }
        foreach {col k} $terms {
            if {$col < 0} {
                lset rhs $row [csub [lindex $rhs $row] [cmul $k $vin]]
            } else {
                lset m $row $col [cadd [lindex $m $row $col] $k]
            }
        }
    }
}

proc sc::add {mvar row col k} {
    upvar $mvar m
    lset m $row $col [cadd [lindex $m $row $col] $k]
}

# Complex response vout/vin at f of the ladder described by p
proc sc::response {p f} {
    transfer $p $f {1.0 0.0} {}
}

# Output D at f for an input vin (complex) and charges injected into rows,
# inj a list of row name and complex charge (rows A B C D X2 X4)
proc sc::transfer {p f vin inj} {
    variable T
    variable pi
    set z1 [cexpj [expr {-2*$pi*$f*$T}]]
    set z2 [cmul $z1 $z1]
    set one {1.0 0.0}
    set dz [csub $one $z1]
    set n 6
    set m {}
    for {set i 0} {$i < $n} {incr i} { lappend m [lrepeat $n {0.0 0.0}] }
    set rhs [lrepeat $n {0.0 0.0}]
    lassign {0 1 2 3 4 5} A B C D X2 X4
    dict with p {}

    # node A: Cs to the input, persistent parasitic, source bleed, CR1
    add m $A $A [cscale $dz [expr {$Cs + $CpA}]]
    lset rhs $A [cadd [lindex $rhs $A] [cscale $dz $Cs]]
    stamp_float m rhs -1 $A $Cbs $gbs_in $gbs_a $z1 $vin
    stamp_float m rhs $A $B $CR1 $g1a $g1b $z1 $vin

    # nodes B and C: floating resistors, arms, persistent parasitics
    stamp_float m rhs $B $C $CR3 $g3b $g3c $z1 $vin
    stamp_float m rhs $C $D $CR5 $g5c $g5d $z1 $vin
    add m $B $B [cscale $dz $CpB]
    add m $C $C [cscale $dz $CpC]
    foreach {node x g gx} [list $B $X2 $g2 $gx2 $C $X4 $g4 $gx4] {
        add m $node $node [list $g 0.0]
        add m $node $x [cscale $z1 [expr {-$gx}]]
    }

    # node D: load capacitor, persistent parasitic, load bleed to vcm
    add m $D $D [cscale $dz [expr {$CL + $CpD}]]
    add m $D $D [list [expr {$CbL + $gbl}] 0.0]

    # FDNR hold nodes: a0 X(n) + a1 X(n-1) + a2 X(n-2) = cb B(n), the hold,
    # the bootstrapped K and old store, and the arm resistor
    foreach {x node a0 a1 a2 cb} [list $X2 $B $a02 $a12 $a22 $cb2 $X4 $C $a04 $a14 $a24 $cb4] {
        add m $x $x [list $a0 0.0]
        add m $x $x [cscale $z1 $a1]
        add m $x $x [cscale $z2 $a2]
        add m $x $node [list [expr {-$cb}] 0.0]
    }

    foreach {row q} $inj {
        set r [set $row]
        lset rhs $r [cadd [lindex $rhs $r] $q]
    }
    set x [csolve $m $rhs]
    return [lindex $x $D]
}

proc sc::db {h} { expr {20*log10([cabs $h])} }

# Arm zero: the FDNR hold node's own recursion with the ladder node grounded,
# a0 z^2 + a1 z + a2 = 0. Returns {radius frequency}.
proc sc::arm_zero {p k} {
    variable T
    variable pi
    set a [dict get $p a0$k]
    set b [dict get $p a1$k]
    set c [dict get $p a2$k]
    set disc [expr {$b*$b - 4*$a*$c}]
    if {$disc >= 0} {
        set r1 [expr {abs((-$b + sqrt($disc))/(2*$a))}]
        set r2 [expr {abs((-$b - sqrt($disc))/(2*$a))}]
        return [list [expr {max($r1, $r2)}] 0.0]
    }
    set re [expr {-$b/(2*$a)}]
    set im [expr {sqrt(-$disc)/(2*$a)}]
    set radius [expr {hypot($re, $im)}]
    set f [expr {atan2($im, $re)/(2*$pi*$T)}]
    return [list $radius $f]
}

# MEASUREMENTS
# Each takes a command prefix that returns the complex gain at a frequency.

proc sc::gain_db {resp f} {
    set h [{*}$resp $f]
    set a [cabs $h]
    if {![string is double -strict $a] || $a != $a || $a <= 0 || $a > 1e300} {
        error "gain at $f Hz is not a finite number: $h"
    }
    expr {20*log10($a)}
}

# |H(f)/H_target(f) - 1|: catches a wrong sign or scale that a magnitude misses
proc sc::deviation {resp f} {
    set h [{*}$resp $f]
    set t [target $f]
    cabs [csub [cdiv $h $t] {1.0 0.0}]
}

# Highest frequency below 32 kHz with the gain at most 0.25 dB below the design gain
proc sc::edge {resp {design -6.0206}} {
    set limit [expr {$design - 0.25}]
    set hi 32.0e3
    set step 100.0
    set f $hi
    while {$f > 1e3} {
        if {[gain_db $resp $f] >= $limit} break
        set f [expr {$f - $step}]
    }
    if {$f <= 1e3} { error "no passband found below 32 kHz" }
    set lo $f
    set hi [expr {$f + $step}]
    for {set i 0} {$i < 30} {incr i} {
        set mid [expr {($lo + $hi)/2}]
        if {[gain_db $resp $mid] >= $limit} { set lo $mid } else { set hi $mid }
    }
    return $lo
}

# Attenuation at f relative to a reference gain in dB
proc sc::attenuation {resp f ref} {
    expr {$ref - [gain_db $resp $f]}
}

# Least attenuation from f1 to f2, relative to the gain at 2 kHz. Returns {dB f}.
proc sc::least_attenuation {resp {f1 32.0e3} {f2 250.0e3}} {
    set ref [gain_db $resp 2.0e3]
    set worst 1e9
    set fworst $f1
    set n 600
    set prev {}
    for {set i 0} {$i <= $n} {incr i} {
        set f [expr {$f1*pow($f2/$f1, double($i)/$n)}]
        set a [expr {$ref - [gain_db $resp $f]}]
        if {$a < $worst} { set worst $a; set fworst $f; set iworst $i }
    }
    # refine an interior minimum by golden section
    if {$iworst > 0 && $iworst < $n} {
        set lo [expr {$f1*pow($f2/$f1, double($iworst - 1)/$n)}]
        set hi [expr {$f1*pow($f2/$f1, double($iworst + 1)/$n)}]
        set g 0.6180339887
        for {set i 0} {$i < 40} {incr i} {
            set x1 [expr {$hi - $g*($hi - $lo)}]
            set x2 [expr {$lo + $g*($hi - $lo)}]
            if {$ref - [gain_db $resp $x1] < $ref - [gain_db $resp $x2]} { set hi $x2 } else { set lo $x1 }
        }
        set f [expr {($lo + $hi)/2}]
        set a [expr {$ref - [gain_db $resp $f]}]
        if {$a < $worst} { set worst $a; set fworst $f }
    }
    return [list $worst $fworst]
}

# NOISE
# A white sample of variance s2 each period reaches the output as a one-sided
# density 2 s2 T |H|^2 up to half the clock. hcmd returns |H| at a frequency.
# Returns the output variance from f1 to f2 (trapezoids on a log grid).
proc sc::noise_power_h {hcmd s2 f1 f2} {
    variable T
    set n 400
    set sum 0.0
    set prev {}
    for {set i 0} {$i <= $n} {incr i} {
        set f [expr {$f1*pow($f2/$f1, double($i)/$n)}]
        set h [{*}$hcmd $f]
        set d [expr {2*$s2*$T*$h*$h}]
        if {$prev ne ""} {
            lassign $prev fp dp
            set sum [expr {$sum + 0.5*($d + $dp)*($f - $fp)}]
        }
        set prev [list $f $d]
    }
    return $sum
}

# |vout| for a unit sample injected as charges k z^-delay into rows,
# inj a list of row, k, delay
proc sc::injected {p inj f} {
    variable T
    variable pi
    set rows {}
    foreach {row k delay} $inj {
        lappend rows $row [cexpj [expr {-2*$pi*$f*$T*$delay}]]
        lset rows end [cscale [lindex $rows end] $k]
    }
    cabs [transfer $p $f {0.0 0.0} $rows]
}

proc sc::noise_power {p inj s2 f1 f2} {
    noise_power_h [list sc::injected $p $inj] $s2 $f1 $f2
}
