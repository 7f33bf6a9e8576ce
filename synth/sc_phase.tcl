# Charge equations of a switched-capacitor network with ideal switches,
# phase by phase: every floating node conserves its charge while the switches
# of a step are closed, driven nodes follow their source or buffer

source [file join [file dirname [file normalize [info script]]] sc_ladder.tcl]

namespace eval scp {}

# REAL LINEAR ALGEBRA
# A matrix is a list of rows.

proc scp::zeros {rows cols} { lrepeat $rows [lrepeat $cols 0.0] }

proc scp::identity {n} {
    set m [zeros $n $n]
    for {set i 0} {$i < $n} {incr i} { lset m $i $i 1.0 }
    return $m
}

proc scp::matmul {a b} {
    set cols [llength [lindex $b 0]]
    set out {}
    foreach row $a {
        set r [lrepeat $cols 0.0]
        set k 0
        foreach x $row {
            if {$x != 0.0} {
                set brow [lindex $b $k]
                set j 0
                foreach y $brow {
                    lset r $j [expr {[lindex $r $j] + $x*$y}]
                    incr j
                }
            }
            incr k
        }
        lappend out $r
    }
    return $out
}

proc scp::matadd {a b} {
    set out {}
    foreach ra $a rb $b { lappend out [vecadd $ra $rb] }
    return $out
}

proc scp::vecadd {a b} {
    set out {}
    foreach x $a y $b { lappend out [expr {$x + $y}] }
    return $out
}

proc scp::matvec {a v} {
    set out {}
    foreach row $a {
        set s 0.0
        foreach x $row y $v { set s [expr {$s + $x*$y}] }
        lappend out $s
    }
    return $out
}

proc scp::dot {a b} {
    set s 0.0
    foreach x $a y $b { set s [expr {$s + $x*$y}] }
    return $s
}

# Inverse by Gauss-Jordan with partial pivoting; a singular set of equations
# (a floating node without capacitance) is an error, never a silent zero
proc scp::inverse {m} {
    set n [llength $m]
    set a {}
    for {set i 0} {$i < $n} {incr i} {
        set e [lrepeat $n 0.0]
        lset e $i 1.0
        lappend a [concat [lindex $m $i] $e]
    }
    set scale 0.0
    foreach row $m { foreach x $row { set scale [expr {max($scale, abs($x))}] } }
    for {set col 0} {$col < $n} {incr col} {
        set best $col
        set bestabs [expr {abs([lindex $a $col $col])}]
        for {set r [expr {$col + 1}]} {$r < $n} {incr r} {
            set v [expr {abs([lindex $a $r $col])}]
            if {$v > $bestabs} { set best $r; set bestabs $v }
        }
        if {$bestabs <= 1e-14*$scale} { error "singular charge equations at column $col" }
        if {$best != $col} {
            set tmp [lindex $a $col]
            lset a $col [lindex $a $best]
            lset a $best $tmp
        }
        set prow [lindex $a $col]
        set p [lindex $prow $col]
        set newrow {}
        foreach x $prow { lappend newrow [expr {$x/$p}] }
        lset a $col $newrow
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $col} continue
            set f [lindex $a $r $col]
            if {$f == 0.0} continue
            set row [lindex $a $r]
            set out {}
            foreach x $row y $newrow { lappend out [expr {$x - $f*$y}] }
            lset a $r $out
        }
    }
    set inv {}
    foreach row $a { lappend inv [lrange $row $n end] }
    return $inv
}

# NETWORK
# A network is a dict: steps, caps {name p m C}, switches {name a b steps},
# buffers {name out law}, inputs (names of the input vector). gnd is the
# reference (vcm) and vin the driven input; both are always driven.

proc scp::network {steps} {
    dict create steps $steps caps {} switches {} buffers {} inputs {vin}
}

proc scp::cap {netvar name p m c} {
    upvar $netvar net
    dict lappend net caps [list $name $p $m [expr {double($c)}]]
}

proc scp::switch {netvar name a b steps} {
    upvar $netvar net
    dict lappend net switches [list $name $a $b $steps]
}

# A buffer drives out in every step with the law of that step: a dict of
# step -> {terms {node gain ...} offset k settle e}, or the key default.
# out = (1 - e) (sum of gain V(node) + k vos) + e (out at the start of the
# step), vos being the buffer's own input, named after it. The start value is
# read from the capacitor named NAME.mem, which the buffer places on out.
proc scp::buffer {netvar name out law} {
    upvar $netvar net
    dict lappend net buffers [list $name $out $law]
    dict lappend net inputs $name.vos
    cap net $name.mem $out gnd 1e-18
}

proc scp::input_index {net name} {
    set i [lsearch -exact [dict get $net inputs] $name]
    if {$i < 0} { error "no input $name" }
    return $i
}

proc scp::nodes {net} {
    set names {gnd vin}
    foreach c [dict get $net caps] { lappend names [lindex $c 1] [lindex $c 2] }
    foreach s [dict get $net switches] { lappend names [lindex $s 1] [lindex $s 2] }
    foreach b [dict get $net buffers] {
        lappend names [lindex $b 1]
        dict for {step law} [lindex $b 2] {
            foreach {node gain} [dict get $law terms] { lappend names $node }
        }
    }
    lsort -unique $names
}

# groups of nodes joined by the closed switches of a step: node -> index
proc scp::groups {net step} {
    set nodes [nodes $net]
    foreach n $nodes { set parent($n) $n }
    foreach s [dict get $net switches] {
        lassign $s name a b steps
        if {$step ni $steps} continue
        set ra [find parent $a]
        set rb [find parent $b]
        if {$ra ne $rb} { set parent($ra) $rb }
    }
    set roots {}
    foreach n $nodes { lappend roots [find parent $n] }
    set roots [lsort -unique $roots]
    set index {}
    foreach n $nodes { dict set index $n [lsearch -exact $roots [find parent $n]] }
    list $index [llength $roots]
}

proc scp::find {arrname n} {
    upvar $arrname parent
    while {$parent($n) ne $n} { set n $parent($n) }
    return $n
}

proc scp::law {buffer step} {
    set laws [lindex $buffer 2]
    if {[dict exists $laws $step]} { return [dict get $laws $step] }
    dict get $laws default
}

# One step as an affine map of the capacitor voltages:
# node voltages v = Nx x + Nu u, new capacitor voltages = E v.
# Returns {Ax Au Nx Nu group}.
proc scp::step_map {net step} {
    lassign [groups $net $step] group ng
    set caps [dict get $net caps]
    set ncap [llength $caps]
    set inputs [dict get $net inputs]
    set nu [llength $inputs]
    set M [zeros $ng $ng]
    set P [zeros $ng $ncap]
    set R [zeros $ng $nu]
    set driven [dict create [dict get $group gnd] gnd [dict get $group vin] vin]
    foreach b [dict get $net buffers] {
        set g [dict get $group [lindex $b 1]]
        if {[dict exists $driven $g]} { error "buffer [lindex $b 0] output shorted to a driven node in step $step" }
        dict set driven $g $b
    }
    set ci 0
    foreach c $caps {
        lassign $c name p m value
        lappend plates([dict get $group $p]) [list $ci 1]
        lappend plates([dict get $group $m]) [list $ci -1]
        incr ci
    }
    for {set g 0} {$g < $ng} {incr g} {
        if {[dict exists $driven $g]} {
            set d [dict get $driven $g]
            lset M $g $g 1.0
            if {$d eq "vin"} {
                lset R $g 0 1.0
            } elseif {$d ne "gnd"} {
                lassign $d name out
                set law [law $d $step]
                set e [expr {[dict exists $law settle] ? [dict get $law settle] : 0.0}]
                foreach {node gain} [dict get $law terms] {
                    set gn [dict get $group $node]
                    lset M $g $gn [expr {[lindex $M $g $gn] - (1 - $e)*$gain}]
                }
                set k [expr {[dict exists $law offset] ? [dict get $law offset] : 1.0}]
                lset R $g [input_index $net $name.vos] [expr {(1 - $e)*$k}]
                if {$e != 0.0} {
                    lset P $g [lsearch -index 0 $caps $name.mem] $e
                }
            }
            continue
        }
        if {![info exists plates($g)]} {
            lset M $g $g 1.0
            continue
        }
        foreach pl $plates($g) {
            lassign $pl ci sign
            lassign [lindex $caps $ci] name p m value
            set gp [dict get $group $p]
            set gm [dict get $group $m]
            lset M $g $gp [expr {[lindex $M $g $gp] + $sign*$value}]
            lset M $g $gm [expr {[lindex $M $g $gm] - $sign*$value}]
            lset P $g $ci [expr {[lindex $P $g $ci] + $sign*$value}]
        }
    }
    # rows of capacitance and rows of unit gain differ by 1e11, so each row is
    # brought to a largest entry of one before the inverse
    for {set g 0} {$g < $ng} {incr g} {
        set big 0.0
        foreach x [lindex $M $g] { set big [expr {max($big, abs($x))}] }
        foreach name {M P R} {
            set row {}
            foreach x [lindex [set $name] $g] { lappend row [expr {$x/$big}] }
            lset $name $g $row
        }
    }
    set Minv [inverse $M]
    set E [zeros $ncap $ng]
    set ci 0
    foreach c $caps {
        set gp [dict get $group [lindex $c 1]]
        set gm [dict get $group [lindex $c 2]]
        if {$gp != $gm} {
            lset E $ci $gp 1.0
            lset E $ci $gm -1.0
        }
        incr ci
    }
    set Nx [matmul $Minv $P]
    set Nu [matmul $Minv $R]
    list [matmul $E $Nx] [matmul $E $Nu] $Nx $Nu $group
}

# Period map and the map up to the end of every step:
# x(n) = Phi x(n-1) + Gam u(n); after step k, S_k = Phik x(n-1) + Gamk u(n).
proc scp::period {net} {
    set ncap [llength [dict get $net caps]]
    set nu [llength [dict get $net inputs]]
    set Phi [identity $ncap]
    set Gam [zeros $ncap $nu]
    set maps {}
    set upto {}
    foreach step [dict get $net steps] {
        set map [step_map $net $step]
        lassign $map Ax Au
        set Phi [matmul $Ax $Phi]
        set Gam [matadd [matmul $Ax $Gam] $Au]
        lappend maps $map
        lappend upto [list $Phi $Gam]
    }
    dict create Phi $Phi Gam $Gam maps $maps upto $upto ncap $ncap nu $nu
}

# Weights that turn capacitor voltages into the charge held on the plates of
# node's group in a step
proc scp::plate_weights {net map node} {
    set group [lindex $map 4]
    set g [dict get $group $node]
    set w {}
    foreach c [dict get $net caps] {
        lassign $c name p m value
        set s 0.0
        if {[dict get $group $p] == $g} { set s [expr {$s + $value}] }
        if {[dict get $group $m] == $g} { set s [expr {$s - $value}] }
        lappend w $s
    }
    return $w
}

# COMPLEX VECTORS
proc scp::cdot {w v} {
    set s {0.0 0.0}
    foreach x $w y $v { set s [sc::cadd $s [sc::cscale $y $x]] }
    return $s
}

# Steady state of a period with input vector u (complex, z = e^jwT), or at
# DC with z 1: X with x(n) = X z^n. Returns X as complex numbers.
proc scp::steady {per u z} {
    set Phi [dict get $per Phi]
    set Gam [dict get $per Gam]
    set n [dict get $per ncap]
    set zi [sc::cdiv {1.0 0.0} $z]
    set m {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $n} {incr j} {
            set a [sc::cscale $zi [expr {-[lindex $Phi $i $j]}]]
            if {$i == $j} { set a [sc::cadd $a {1.0 0.0}] }
            lappend row $a
        }
        lappend m $row
    }
    set rhs {}
    foreach row $Gam {
        set s {0.0 0.0}
        foreach g $row x $u { set s [sc::cadd $s [sc::cscale $x $g]] }
        lappend rhs $s
    }
    sc::csolve $m $rhs
}

# Capacitor voltages after every step of period n, from X and u
proc scp::trajectory {per X u z} {
    set zi [sc::cdiv {1.0 0.0} $z]
    set prev {}
    foreach x $X { lappend prev [sc::cmul $x $zi] }
    set out [list $prev]
    foreach pair [dict get $per upto] {
        lassign $pair Phik Gamk
        set s {}
        foreach prow $Phik grow $Gamk {
            set acc {0.0 0.0}
            foreach a $prow x $prev { if {$a != 0.0} { set acc [sc::cadd $acc [sc::cscale $x $a]] } }
            foreach g $grow v $u { if {$g != 0.0} { set acc [sc::cadd $acc [sc::cscale $v $g]] } }
            lappend s $acc
        }
        lappend out $s
    }
    return $out
}

# Charge that node's group takes from its driver over one period, summed
# over the steps in which it is driven (vin, say), and the node voltage at the
# end of each step, for an input vector u at z
proc scp::node_charge {net per node u z} {
    set traj [scp::trajectory $per [steady $per $u $z] $u $z]
    set q {0.0 0.0}
    set k 0
    foreach map [dict get $per maps] {
        set w [plate_weights $net $map $node]
        set before [lindex $traj $k]
        set after [lindex $traj [expr {$k + 1}]]
        set q [sc::cadd $q [sc::csub [cdot $w $after] [cdot $w $before]]]
        incr k
    }
    return $q
}

# Voltage of a node at the end of a step (index into steps)
proc scp::node_voltage {net per node u z stepindex} {
    set X [steady $per $u $z]
    set traj [trajectory $per $X $u $z]
    lassign [lindex [dict get $per maps] $stepindex] Ax Au Nx Nu group
    set g [dict get $group $node]
    set before [lindex $traj $stepindex]
    sc::cadd [cdot [lindex $Nx $g] $before] [cdot [lindex $Nu $g] $u]
}

# Periods stepped in time from capacitor voltages x0 with a constant input
# vector u; returns the voltage of node at the end of step stepindex in every
# period
proc scp::run {net per x0 u periods node stepindex} {
    set Phi [dict get $per Phi]
    set drive [matvec [dict get $per Gam] $u]
    lassign [lindex [dict get $per upto] [expr {$stepindex - 1}]] Phik Gamk
    lassign [lindex [dict get $per maps] $stepindex] Ax Au Nx Nu group
    set g [dict get $group $node]
    set nx [lindex $Nx $g]
    set nu [dot [lindex $Nu $g] $u]
    set x $x0
    set out {}
    for {set n 0} {$n < $periods} {incr n} {
        if {$stepindex == 0} {
            set before $x
        } else {
            set before [vecadd [matvec $Phik $x] [matvec $Gamk $u]]
        }
        lappend out [expr {[dot $nx $before] + $nu}]
        set x [vecadd [matvec $Phi $x] $drive]
    }
    return $out
}

# Capacitor voltages after a number of periods from x0 with a constant input
proc scp::advance {per x0 u periods} {
    set Phi [dict get $per Phi]
    set drive [matvec [dict get $per Gam] $u]
    set x $x0
    for {set n 0} {$n < $periods} {incr n} {
        set x [vecadd [matvec $Phi $x] $drive]
    }
    return $x
}

# Periods stepped in time with one input vector a period (real); returns, for
# every period, the voltage of node at the end of step stepindex and the
# charge that the driver of vin gave over the period
proc scp::sequence {net per x0 inputs node stepindex} {
    set maps [dict get $per maps]
    set weights {}
    foreach map $maps { lappend weights [plate_weights $net $map vin] }
    lassign [lindex $maps $stepindex] Ax Au Nx Nu group
    set g [dict get $group $node]
    set nx [lindex $Nx $g]
    set nu [lindex $Nu $g]
    set x $x0
    set volts {}
    set charges {}
    foreach u $inputs {
        set q 0.0
        set k 0
        foreach map $maps w $weights {
            lassign $map Ax Au
            if {$k == $stepindex} {
                lappend volts [expr {[dot $nx $x] + [dot $nu $u]}]
            }
            set next [vecadd [matvec $Ax $x] [matvec $Au $u]]
            set q [expr {$q + [dot $w $next] - [dot $w $x]}]
            set x $next
            incr k
        }
        lappend charges $q
    }
    list $volts $charges
}
