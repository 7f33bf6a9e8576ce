# The whole ladder with two-island FDNR arms, switch by switch in the charge
# equations of sc_phase.tcl, at the first-cut values

source [file join [file dirname [file normalize [info script]]] fdnr_arm.tcl]

namespace eval ladder {
    variable ct 3.0e-12
    variable bleed_corner 150.0
}

# Floating resistor: across its nodes in p1, plates shorted in p2
proc ladder::resistor {netvar name a b c} {
    upvar $netvar net
    scp::cap net $name $name.a $name.b $c
    scp::switch net $name.Sa $name.a $a p1
    scp::switch net $name.Sb $name.b $b p1
    scp::switch net $name.Sh $name.a $name.b p2
    foreach plate {a b} { scp::cap net $name.$plate.tiny $name.$plate gnd $arm::tiny }
}

# First-cut capacitors of the prototype with equal bleed time constants and
# the source bleed stronger by the ladder resistors
proc ladder::first_cut {} {
    variable ct
    variable bleed_corner
    set v [sc::first_cut $ct]
    set gl [expr {2*$sc::pi*$bleed_corner*$sc::T*$ct}]
    set rs [expr {1.0/$gl}]
    foreach name {CR1 CR3 CR5} { set rs [expr {$rs - 1.0/[dict get $v $name]}] }
    dict set v GbL $gl
    dict set v Gbs [expr {1.0/$rs}]
    return $v
}

# arm2 and arm4 take the options of arm::stamp; err scales every ladder capacitor
proc ladder::build {values {arm2 {}} {arm4 {}}} {
    set net [scp::network $arm::steps]
    dict with values {}
    scp::cap net Cs vin A $Cs
    scp::cap net CL D gnd $CL
    resistor net Gbs vin A $Gbs
    resistor net GbL D gnd $GbL
    resistor net CR1 A B $CR1
    resistor net CR3 B C $CR3
    resistor net CR5 C D $CR5
    foreach node {A B C D} { scp::cap net $node.tiny $node gnd $arm::tiny }
    arm::stamp net a2. B CR $CR2 Cd $D2 Cj $D2 C2 $D2 {*}$arm2
    arm::stamp net a4. C CR $CR4 Cd $D4 Cj $D4 C2 $D4 {*}$arm4
    return $net
}

# vout/vin at the end of p1, and the DC output for the buffers' offsets
proc ladder::response {net per f} {
    set z [sc::cexpj [expr {2*$sc::pi*$f*$sc::T}]]
    if {$f == 0} { set z {1.0 0.0} }
    set u [lrepeat [llength [dict get $net inputs]] {0.0 0.0}]
    lset u 0 {1.0 0.0}
    scp::node_voltage $net $per D $u $z 0
}

proc ladder::dc_offset {net per} {
    lindex [scp::node_voltage $net $per D [arm::offsets $net] {1.0 0.0} 0] 0
}

# Gains at 2 and 18 kHz, least attenuation from 32 to 250 kHz on a coarse
# grid refined about its worst point
proc ladder::figures {net} {
    set per [scp::period $net]
    set g2 [sc::db [response $net $per 2e3]]
    set g18 [sc::db [response $net $per 18e3]]
    set worst 1e9
    set n 40
    for {set i 0} {$i <= $n} {incr i} {
        set f [expr {32e3*pow(250e3/32e3, double($i)/$n)}]
        set a [expr {$g2 - [sc::db [response $net $per $f]]}]
        if {$a < $worst} { set worst $a; set fworst $f; set iworst $i }
    }
    set step [expr {pow(250e3/32e3, 1.0/$n)}]
    set lo [expr {max(32e3, $fworst/$step)}]
    set hi [expr {min(250e3, $fworst*$step)}]
    for {set i 0} {$i < 24} {incr i} {
        set x1 [expr {$hi - 0.618034*($hi - $lo)}]
        set x2 [expr {$lo + 0.618034*($hi - $lo)}]
        set a1 [expr {$g2 - [sc::db [response $net $per $x1]]}]
        set a2 [expr {$g2 - [sc::db [response $net $per $x2]]}]
        if {$a1 < $a2} { set hi $x2 } else { set lo $x1 }
        set worst [expr {min($worst, $a1, $a2)}]
    }
    dict create gain_2k $g2 gain_18k $g18 least_atten $worst dc_gain [lindex [response $net $per 0] 0] \
        dc_offset [dc_offset $net $per]
}

proc ladder::report {title r} {
    puts [format "%-40s DC %.4f  2k %7.3f dB  18k %7.3f dB  least atten %6.2f dB  offset at D %+.3g V" \
        $title [dict get $r dc_gain] [dict get $r gain_2k] [dict get $r gain_18k] [dict get $r least_atten] \
        [dict get $r dc_offset]]
}
