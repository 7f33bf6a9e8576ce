# Estimated parasitics of the schematic and the step from fitted to drawn values

set here [file dirname [file normalize [info script]]]
source [file join $here sc_ladder.tcl]

# ESTIMATES
# Switch terminals are the off-state capacitances of the two switch cells at
# 1.9 V, typical. Bottom plates sit on a low-impedance node everywhere except on
# the floating resistors and the source bleed, where they load a ladder node.

set est {
    tg          1.1e-15
    tgw         3.1e-15
    plate_wire  2.0e-15
    node_wire   10.0e-15
    amp_in      5.0e-15
    bottom      0.01
}
set ct 3.0e-12                  ;# termination capacitor
set bleed_corner 160.0          ;# Hz, both bleeds

# cap_cmim at typical: 1.5 fF/um2 and 0.04 fF/um of edge
set carea 1.5e-15
set cperim 40e-18
set unit_w 20.0                 ;# um, unit capacitor side
proc cmim {w l} { expr {$::carea*$w*$l + $::cperim*2*($w + $l)} }
set min_side 1.2                ;# um
set unit [cmim $unit_w $unit_w]
set cbl_drawn [cmim $min_side $min_side]

# PARASITICS OF A DRAWN SET
# Returns the full parameter dictionary of sc::response.
proc parasitics {drawn {scale 1.0}} {
    global est
    dict with est {}
    foreach name {tg tgw plate_wire node_wire amp_in bottom} {
        set $name [expr {[set $name]*$scale}]
    }
    set p $drawn
    set plate2 [expr {2*$tg + $plate_wire}]

    # floating resistors: one node switch and one shorting switch a plate,
    # bottom plate on the second node
    foreach {name ga gb} {CR1 g1a g1b CR3 g3b g3c CR5 g5c g5d} {
        dict set p $ga $plate2
        dict set p $gb [expr {$plate2 + $bottom*[dict get $drawn $name]}]
    }
    dict set p gbs_in [expr {$plate2 + $bottom*[dict get $drawn Cbs]}]
    dict set p gbs_a $plate2
    dict set p gbl $plate2

    # ladder nets
    dict set p CpA [expr {$node_wire + 3*$tg}]
    dict set p CpB [expr {$node_wire + 2*$tg + $tgw}]
    dict set p CpC [expr {$node_wire + 3*$tg}]
    dict set p CpD [expr {$node_wire + 3*$tg + $amp_in}]

    # FDNR nodes: arm resistor switch size follows the arm (tgw on 2, tg on 4)
    foreach {k arm} [list 2 $tgw 4 $tg] {
        set cpr [expr {2*$arm + $plate_wire}]
        set cpk [expr {2*$tgw + $plate_wire}]
        set cps [expr {2*$tgw + $plate_wire}]
        set cpx [expr {$node_wire + $amp_in + $arm + 3*$tgw + $tg}]
        dict set p fdnr$k [list Px [expr {$cpx + $cpk + $cpr + $cps}] P1 [expr {$cpx + $cpk}] \
            P2 0.0 Pb $cpr Pg $cpr Pgx $cpr]
    }
    # a transistor fit of each arm replaces the estimates
    if {$scale != 0 && [info exists ::beafil_fdnr_measured]} {
        foreach k {2 4} { dict set p fdnr$k [dict get $::beafil_fdnr_measured $k] }
    }
    foreach k {2 4} {
        dict with p fdnr$k {}
        set ch [dict get $drawn Ch$k]
        set cr [dict get $drawn CR$k]
        dict set p a0$k [expr {$ch + $Px}]
        dict set p a1$k [expr {-($ch + [dict get $drawn Ck$k] - $cr + $P1)}]
        dict set p a2$k [expr {[dict get $drawn Cs$k] + $P2}]
        dict set p cb$k [expr {$cr + $Pb}]
        dict set p g$k [expr {$cr + $Pg}]
        dict set p gx$k [expr {$cr + $Pgx}]
    }
    return $p
}

# FROM EFFECTIVE VALUES TO DRAWN ONES
# e holds the fitted values: floating resistors as drawn, each arm resistor and
# FDNR as the circuit sees them, and the total capacitance of node D.
# predistort 0 draws the ideal values and leaves the parasitics uncorrected;
# -1 gives the network with no parasitics at all.
proc drawn_set {e predistort} {
    global ct cbl_drawn bleed_corner
    set d [dict create Cs $ct CbL $cbl_drawn Cbs $cbl_drawn]
    foreach name {CR1 CR3 CR5} { dict set d $name [dict get $e $name] }
    dict set d CL [dict get $e CLt]
    foreach k {2 4} {
        dict set d CR$k [dict get $e CR$k]
        foreach role {Ch Ck Cs} { dict set d $role$k [dict get $e D$k] }
    }
    if {$predistort < 0} {
        return [bleeds [parasitics $d 0.0] 0 0.0]
    }
    set p [parasitics $d]
    if {!$predistort} {
        return [bleeds $p 0]
    }
    dict set d CL [expr {[dict get $e CLt] - [dict get $p CpD]}]
    foreach k {2 4} {
        set dk [dict get $e D$k]
        dict with p fdnr$k {}
        # exact for a0 = a2 = D, a1 = -(2D - CR'), cb = CR'
        dict set d CR$k [expr {[dict get $e CR$k] - $Pb}]
        dict set d Cs$k [expr {$dk - $P2}]
        dict set d Ch$k [expr {$dk - $Px}]
        dict set d Ck$k [expr {$dk + $Px - $Pb - $P1}]
    }
    return [bleeds [parasitics $d] 1]
}

# Load bleed from the corner, source bleed from a DC gain of exactly 0.5
proc bleeds {p predistort {scale 1.0}} {
    global bleed_corner sc::T sc::pi cbl_drawn
    set cltot [expr {[dict get $p CL] + [dict get $p CpD]}]
    set gl [expr {2*$sc::pi*$bleed_corner*$sc::T*$cltot}]
    if {$predistort} {
        dict set p CbL [expr {max($cbl_drawn, $gl - [dict get $p gbl])}]
    } else {
        dict set p CbL $gl
    }
    set gl [expr {[dict get $p CbL] + ($predistort ? [dict get $p gbl] : 0)}]
    set rchain 0.0
    foreach {name ga gb} {CR1 g1a g1b CR3 g3b g3c CR5 g5c g5d} {
        set c [dict get $p $name]
        if {$predistort} {
            set a [dict get $p $ga]; set b [dict get $p $gb]
            set c [expr {$c + $a*$b/($a + $b)}]
        }
        set rchain [expr {$rchain + 1.0/$c}]
    }
    set gs [expr {1.0/(1.0/$gl - $rchain)}]
    if {$predistort} {
        for {set i 0} {$i < 3} {incr i} {
            set p [parasitics $p]
            set a [dict get $p gbs_in]; set b [dict get $p gbs_a]
            dict set p Cbs [expr {$gs - $a*$b/($a + $b)}]
        }
    } else {
        dict set p Cbs $gs
    }
    return [parasitics $p $scale]
}

# a transistor fit of the FDNR arms, where one has been made
if {[file exists [file join $here beafil_fdnr_measured.tcl]]} {
    source [file join $here beafil_fdnr_measured.tcl]
}

# The full parameter set of the drawn ladder, from the generated table
proc model_params {} {
    global here
    source [file join $here beafil_caps.tcl]
    set d {}
    dict for {name c} $beafil_caps { dict set d $name [dict get $c value] }
    return [parasitics $d]
}
