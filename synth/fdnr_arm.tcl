# Two-island FDNR arm in its charge equations, and the terms read from its
# admittance: 1/Y = 1/CR' + 1/YD, YD = a (z - 2 + 1/z) + b (z - 1/z)/2 + c

source [file join [file dirname [file normalize [info script]]] sc_phase.tcl]

namespace eval arm {
    variable steps {p1 g1a g1b p2 g2b}
    variable tiny 1e-21     ;# on every node, so that a floating pair of plates stays solvable
    variable defaults {
        CR 5.4e-12 Cd 14.5e-12 Cj 14.5e-12 C2 14.5e-12 ChI 1e-12 ChJ 1e-12 Cv 1e-12
        Caz 2e-12 err {} strays {} gain 1.0 vos 0.0 settle 0.0 settle_gap 0.0 cgs 0.0 autozero 0 h 1.0 A 5000.0
    }
}

# NETWORK
# The arm hangs on a ladder node. Its own nodes carry the tag as a prefix:
# the buffer input bin and output u, which also holds the arm resistor's
# plate ro. Island I is Cd, island J is Cj; C2 sits between t and g. With
# autozero the buffer has an offset-null input az on Caz, closed around it in
# g1a, and the plain precharge of I replaces the offset-corrected one (no Cv).
proc arm::stamp {netvar tag node args} {
    variable tiny
    variable defaults
    upvar $netvar net
    set o [dict merge $defaults $args]
    dict with o {}
    foreach name {CR Cd Cj C2 ChI ChJ Cv Caz} {
        set e [expr {[dict exists $err $name] ? [dict get $err $name] : 0.0}]
        set $name [expr {[set $name]*(1 + $e)}]
    }
    set n [dict create]
    foreach name {I J bin u rb t g hJ hIt hIb vt vb az} { dict set n $name $tag$name }
    dict with n {}

    # ISLANDS, ARM RESISTOR, TRANSFER CAPACITOR
    scp::cap net ${tag}CR $rb $u $CR
    scp::cap net ${tag}Cd $I gnd $Cd
    scp::cap net ${tag}Cj $J gnd $Cj
    scp::cap net ${tag}C2 $t $g $C2
    scp::switch net ${tag}S1 $rb $node p1
    scp::switch net ${tag}S3 $bin $J p1
    scp::switch net ${tag}S4 $t $J p1
    scp::switch net ${tag}S5 $g $u p1
    scp::switch net ${tag}S6 $rb $I p2
    scp::switch net ${tag}S7 $bin $I p2
    scp::switch net ${tag}S8 $t $u p2
    scp::switch net ${tag}S9 $g gnd p2

    # PRECHARGE OF THE J JOIN
    scp::cap net ${tag}ChJ $hJ gnd $ChJ
    scp::switch net ${tag}Q9 $hJ $u p1
    scp::switch net ${tag}Q10 $hJ $bin g2b

    # PRECHARGE OF THE I JOIN
    set own {I J bin u rb t g hJ hIt}
    scp::switch net ${tag}Q3 $bin gnd g1a
    scp::switch net ${tag}Q1 $hIt $u p2
    scp::switch net ${tag}Q8 $hIt $bin g1b
    if {$autozero} {
        scp::cap net ${tag}ChI $hIt gnd $ChI
        scp::cap net ${tag}Caz $az gnd $Caz
        scp::switch net ${tag}Qz $az $u g1a
        lappend own az
        # the loop through az sets the output in g1a to A vos / (1 + A h)
        set ag [expr {$A/(1 + $A*$h)}]
        set law [dict create \
            default [dict create terms [list $bin $gain $az [expr {-$gain*$h}]] offset $gain] \
            g1a [dict create terms [list $bin $ag] offset $ag settle $settle]]
    } else {
        scp::cap net ${tag}ChI $hIt $hIb $ChI
        scp::cap net ${tag}Cv $vt $vb $Cv
        scp::switch net ${tag}Q2 $hIb gnd p2
        scp::switch net ${tag}Q4 $vt $u g1a
        scp::switch net ${tag}Q5 $vb gnd g1a
        scp::switch net ${tag}Q6 $vt gnd g1b
        scp::switch net ${tag}Q7 $vb $hIb g1b
        lappend own hIb vt vb
        set law [dict create \
            default [dict create terms [list $bin $gain] offset 1.0] \
            g1a [dict create terms [list $bin $gain] offset 1.0 settle $settle] \
            g1b [dict create terms [list $bin $gain] offset 1.0 settle $settle_gap] \
            g2b [dict create terms [list $bin $gain] offset 1.0 settle $settle_gap]]
    }

    # the input pair's gate-source capacitance, from bin to the output
    if {$cgs > 0} { scp::cap net ${tag}Cgs $bin $u $cgs }
    scp::buffer net ${tag}buf $u $law

    # STRAYS
    foreach name $own { scp::cap net $tag$name.tiny $tag$name gnd $tiny }
    dict for {name c} $strays {
        if {$name ni $own} { error "no arm node $name" }
        scp::cap net $tag$name.stray $tag$name gnd $c
    }
    dict set net options $tag $o
}

# One arm on vin, for its admittance
proc arm::build {args} {
    variable steps
    set net [scp::network $steps]
    stamp net "" vin {*}$args
    return $net
}

# ADMITTANCE
# Charge drawn from the ladder node per period and per volt at f (Hz)
proc arm::admittance {net per f} {
    set z [sc::cexpj [expr {2*$sc::pi*$f*$sc::T}]]
    set u [lrepeat [llength [dict get $net inputs]] {0.0 0.0}]
    lset u 0 {1.0 0.0}
    scp::node_charge $net $per vin $u $z
}

# Input vector with every buffer's offset as built and vin at vcm
proc arm::offsets {net} {
    set u [lrepeat [llength [dict get $net inputs]] {0.0 0.0}]
    dict for {tag o} [dict get $net options] {
        lset u [scp::input_index $net ${tag}buf.vos] [list [dict get $o vos] 0.0]
    }
    return $u
}

# Charge per period that the ladder node gives at DC with vin at vcm and the
# buffer's offset as built
proc arm::dc_charge {net per} {
    set u [offsets $net]
    lindex [scp::node_charge $net $per vin $u {1.0 0.0}] 0
}

# Island voltages at DC (end of p2 for I, end of p1 for J) with vin at vcm
proc arm::dc_islands {net per} {
    set u [offsets $net]
    set vi [lindex [scp::node_voltage $net $per I $u {1.0 0.0} 3] 0]
    set vj [lindex [scp::node_voltage $net $per J $u {1.0 0.0} 0] 0]
    list $vi $vj
}

# The FDNR's own admittance for a trial CR'
proc arm::yd {y cr} {
    sc::cdiv {1.0 0.0} [sc::csub [sc::cdiv {1.0 0.0} $y] [list [expr {1.0/$cr}] 0.0]]
}

# Basis of YD on the unit circle at f: z - 2 + 1/z, (z - 1/z)/2, 1
proc arm::basis {f} {
    set th [expr {2*$sc::pi*$f*$sc::T}]
    list [list [expr {2*cos($th) - 2}] 0.0] [list 0.0 [expr {sin($th)}]] {1.0 0.0}
}

# a, b, c for a trial CR' by least squares over the samples, and the
# squared residual relative to |YD|
proc arm::fit_abc {samples cr} {
    set rows {}
    set y {}
    foreach {f sample} $samples {
        set yd [yd $sample $cr]
        set w [expr {1.0/max([sc::cabs $yd], 1e-30)}]
        set bs [basis $f]
        # real and imaginary parts as two real equations
        foreach part {0 1} {
            set row {}
            foreach b $bs { lappend row [expr {$w*[lindex $b $part]}] }
            lappend rows $row
            lappend y [expr {$w*[lindex $yd $part]}]
        }
    }
    set abc [lsq $rows $y]
    set res 0.0
    foreach row $rows rhs $y {
        set res [expr {$res + pow([scp::dot $row $abc] - $rhs, 2)}]
    }
    list $abc $res
}

# TERMS
# Fits CR', a, b, c to the admittance and returns a dict: cr, d (= a), b, c,
# the loss |Im YD|/|Re YD| at 0.5, 1.0 and 1.68 times the edge, the zero
# radius and frequency, the DC charge per period and the residual of the fit.
proc arm::terms {net} {
    set per [scp::period $net]
    set o [dict get $net options {}]
    set freqs {1.0 2e3 5e3 9.9e3 19.8e3 33.264e3 60e3}
    set samples {}
    foreach f $freqs { lappend samples $f [admittance $net $per $f] }

    # golden section on CR' about the drawn value
    set cr0 [expr {[dict get $o CR]*(1 + ([dict exists $o err CR] ? [dict get $o err CR] : 0.0))}]
    set lo [expr {0.9*$cr0}]
    set hi [expr {1.1*$cr0}]
    set g 0.6180339887
    for {set i 0} {$i < 60} {incr i} {
        set x1 [expr {$hi - $g*($hi - $lo)}]
        set x2 [expr {$lo + $g*($hi - $lo)}]
        if {[lindex [fit_abc $samples $x1] 1] < [lindex [fit_abc $samples $x2] 1]} { set hi $x2 } else { set lo $x1 }
    }
    set cr [expr {($lo + $hi)/2}]
    lassign [fit_abc $samples $cr] abc residual
    lassign $abc a b c

    # the constant term straight from the DC charge: Y(1) = CR' c / (CR' + c)
    set y0 [lindex [dict get $samples 1.0] 0]
    set c [expr {$cr*$y0/($cr - $y0)}]

    set r [dict create cr $cr d $a b $b c $c residual $residual]
    foreach mult {0.5 1.0 1.68} {
        set f [expr {$mult*$sc::edge}]
        set yd [yd [admittance $net $per $f] $cr]
        dict set r loss_$mult [expr {abs([lindex $yd 1])/abs([lindex $yd 0])}]
    }

    set r [dict merge $r [zero $cr $a $b $c]]
    dict set r dc_charge [dc_charge $net $per]
    dict set r islands [dc_islands $net $per]
    return $r
}

# Zero of the arm: (a + b/2) z^2 + (c + CR' - 2a) z + (a - b/2) = 0
proc arm::zero {cr a b c} {
    set qa [expr {$a + $b/2}]
    set qb [expr {$c + $cr - 2*$a}]
    set qc [expr {$a - $b/2}]
    set disc [expr {$qb*$qb - 4*$qa*$qc}]
    if {$disc < 0} {
        return [dict create radius [expr {sqrt($qc/$qa)}] \
            zero_hz [expr {atan2(sqrt(-$disc), -$qb)/(2*$sc::pi*$sc::T)}]]
    }
    dict create radius [expr {max(abs((-$qb + sqrt($disc))/(2*$qa)), abs((-$qb - sqrt($disc))/(2*$qa)))}] \
        zero_hz 0.0
}

# FIT OF A RECORD
# Per-period sequences about vcm: v the ladder node and x the buffer output,
# both at the end of p1, and q the charge the node gave over the period.
# q(n) = CR' (v(n) - x(n)) + q0 and
# q(n) = a (x(n+1) - 2 x(n) + x(n-1)) + b (x(n+1) - x(n-1))/2 + c x(n) + q1,
# both by least squares. Returns cr d b c q0 q1, the model's loss
# |Im YD|/|Re YD| at 0.5, 1.0 and 1.68 times the edge, and its zero.
proc arm::fit_sequences {v x q} {
    set n [llength $q]
    if {$n < 20 || [llength $v] != $n || [llength $x] != $n} {
        error "sequences of [llength $v], [llength $x] and $n periods; at least 20 each"
    }
    set rows {}
    set y {}
    foreach vn $v xn $x qn $q {
        lappend rows [list [expr {$vn - $xn}] 1.0]
        lappend y $qn
    }
    lassign [lsq $rows $y] cr q0
    set rows {}
    set y {}
    for {set i 1} {$i < $n - 1} {incr i} {
        set xp [lindex $x [expr {$i - 1}]]
        set x0 [lindex $x $i]
        set xn [lindex $x [expr {$i + 1}]]
        lappend rows [list [expr {$xn - 2*$x0 + $xp}] [expr {($xn - $xp)/2}] $x0 1.0]
        lappend y [lindex $q $i]
    }
    lassign [lsq $rows $y] a b c q1
    set r [dict create cr $cr d $a b $b c $c q0 $q0 q1 $q1]
    foreach mult {0.5 1.0 1.68} {
        lassign [basis [expr {$mult*$sc::edge}]] e2 e1
        set re [expr {$a*[lindex $e2 0] + $c}]
        set im [expr {$b*[lindex $e1 1]}]
        dict set r loss_$mult [expr {abs($im)/abs($re)}]
    }
    dict merge $r [zero $cr $a $b $c]
}

# Least squares through the normal equations; a singular set is an error
proc arm::lsq {rows y} {
    set m [llength [lindex $rows 0]]
    set ata [scp::zeros $m $m]
    set aty [lrepeat $m 0.0]
    foreach r $rows yv $y {
        for {set i 0} {$i < $m} {incr i} {
            for {set j 0} {$j < $m} {incr j} {
                lset ata $i $j [expr {[lindex $ata $i $j] + [lindex $r $i]*[lindex $r $j]}]
            }
            lset aty $i [expr {[lindex $aty $i] + [lindex $r $i]*$yv}]
        }
    }
    scp::matvec [scp::inverse $ata] $aty
}

proc arm::report {title r} {
    puts [format "%-34s D %7.4f pF  CR' %7.4f pF  c %+9.2e fF  loss %.2e %.2e %.2e  radius %.6f  dc %+.2e fC" \
        $title [expr {[dict get $r d]*1e12}] [expr {[dict get $r cr]*1e12}] [expr {[dict get $r c]*1e15}] \
        [dict get $r loss_0.5] [dict get $r loss_1.0] [dict get $r loss_1.68] [dict get $r radius] \
        [expr {[dict get $r dc_charge]*1e15}]]
}
