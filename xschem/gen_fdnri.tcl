# Types out beafil_fdnr2i and beafil_fdnr4i: the capacitor arrays of each
# two-island FDNR around one beafil_fdnri (switches and buffer)
#
#   tclsh xschem/gen_fdnri.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here .. synth fdnr_ladder.tcl]

# cap_cmim at typical, in fF and um
set carea 1.5
set cperim 0.04
set unit_side 20.0
set hold 1000.0
proc cmim_ff {w l} { expr {$::carea*$w*$l + 2*$::cperim*($w + $l)} }
set unit_ff [cmim_ff $unit_side $unit_side]

# units of 20 um and a square trim that holds the rest with its own edge
proc split_units {c_ff} {
    set n [expr {int(floor($c_ff/$::unit_ff))}]
    set rest [expr {$c_ff - $n*$::unit_ff}]
    set side 0.0
    if {$rest > 1.0} {
        set side [expr {(-4*$::cperim + sqrt(16*$::cperim*$::cperim + 4*$::carea*$rest))/(2*$::carea)}]
        if {$side < 1.2} { set side 1.2 }
    }
    list $n $side
}

set ports {node ibias vcm p1 p1b p2 p2b g1a g1ab g1b g1bb g2b g2bb irs irsb jrs jrsb vdd vss}
set network_pins {node rb u I J t g hIt hIb vt vb hJ vcm ibias p1 p1b p2 p2b g1a g1ab g1b g1bb g2b g2bb irs irsb jrs jrsb vdd vss}

proc emit {line} { lappend ::lines $line }
proc label {x y net} { emit "C {devices/lab_pin.sym} $x $y 0 0 {name=l[incr ::nlab] lab=$net}" }

proc array_cap {name c_ff x y top bottom} {
    lassign [split_units $c_ff] n side
    for {set i 0} {$i < $n} {incr i} {
        set cx [expr {$x + 60*$i}]
        emit "C {sg13g2_pr/cap_cmim.sym} $cx $y 0 0 {name=C${name}_$i model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}"
        label $cx [expr {$y - 30}] $top
        label $cx [expr {$y + 30}] $bottom
    }
    set cx [expr {$x + 60*$n}]
    if {$side > 0} {
        set s [format %.3fe-6 $side]
        emit "C {sg13g2_pr/cap_cmim.sym} $cx $y 0 0 {name=C${name}_trim model=cap_cmim w=$s l=$s m=1 spiceprefix=X}"
        label $cx [expr {$y - 30}] $top
        label $cx [expr {$y + 30}] $bottom
        incr cx 60
    }
    # bottom plate to substrate, about 1 % of the array
    emit "C {devices/capa.sym} $cx $y 0 0 {name=Cwb$name m=1 value=[format %.1ff [expr {0.01*$c_ff}]]}"
    label $cx [expr {$y - 30}] $bottom
    label $cx [expr {$y + 30}] vss
    emit "T {$name [format %.3f [expr {$c_ff/1e3}]] pF: $n units + trim [format %.3f $side] um} $x [expr {$y - 70}] 0 0 0.2 0.2 {}"
}

proc wrapper {k cr d} {
    set ::lines {}
    set ::nlab 0
    emit "v {xschem version=3.4.7 file_version=1.2}"
    foreach tag {G K V S E} { emit "$tag {}" }
    emit "T {Typed out by xschem/gen_fdnri.tcl from the first-cut values; edit the script, not this file} -400 -300 0 0 0.3 0.3 {}"
    set y -200
    set i 0
    foreach p $::ports {
        emit "C {devices/iopin.sym} -400 $y 0 0 {name=p[incr i] lab=$p}"
        incr y 30
    }
    emit "C {beafil_fdnri.sym} 0 0 0 0 {name=XN}"
    set y 0
    foreach p [lrange $::network_pins 0 13] { label -100 $y $p; incr y 40 }
    set y 0
    foreach p [lrange $::network_pins 14 end] { label 100 $y $p; incr y 40 }
    set y 100
    foreach {name c top bottom} [list CR $cr rb u Cd $d I vcm Cj $d J vcm C2 $d t g \
            ChI $::hold hIt hIb Cv $::hold vt vb ChJ $::hold hJ vcm] {
        array_cap $name $c 400 $y $top $bottom
        incr y 200
    }
    set out [open [file join $::here beafil_fdnr${k}i.sch] w]
    puts $out [join $::lines \n]
    close $out
}

proc symbol {k} {
    set out [open [file join $::here beafil_fdnr${k}i.sym] w]
    puts $out "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}"
    set h [expr {20*[llength $::ports]}]
    puts $out "L 4 -80 -20 80 -20 {}\nL 4 80 -20 80 $h {}\nL 4 80 $h -80 $h {}\nL 4 -80 $h -80 -20 {}"
    puts $out "T {@symname} -70 -50 0 0 0.2 0.2 {}\nT {@name} -70 [expr {$h + 10}] 0 0 0.2 0.2 {}"
    set y 0
    foreach p $::ports {
        puts $out "L 4 -80 $y -100 $y {}"
        puts $out "B 5 -102.5 [expr {$y - 2.5}] -97.5 [expr {$y + 2.5}] {name=$p dir=inout}"
        puts $out "T {$p} -75 [expr {$y - 12}] 0 0 0.15 0.15 {}"
        incr y 20
    }
    close $out
}

set v [ladder::first_cut]
foreach k {2 4} {
    wrapper $k [expr {[dict get $v CR$k]*1e15}] [expr {[dict get $v D$k]*1e15}]
    symbol $k
}
