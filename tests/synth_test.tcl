# Measurements of the ladder synthesis

set here [file dirname [file normalize [info script]]]
source [file join $here testlib.tcl]
source [file join $here .. synth sc_ladder.tcl]

# IDEAL DESIGN
set resp sc::target
set design [sc::db [sc::target 1.0]]
near design_gain_db $design -6.0206 0.0005
near stop_32k_ideal_db [sc::attenuation $resp 32e3 $design] 51.75 0.01
near edge_ideal_khz [expr {[sc::edge $resp]/1e3}] 19.8 0.01
lassign [sc::least_attenuation $resp] att f
near least_attenuation_ideal_db $att 51.68 0.02

# SCALE AND SIGN
proc scaled {k f} { sc::cscale [sc::target $f] $k }
near deviation_design [sc::deviation sc::target 2e3] 0.0 1e-12
check deviation_catches_double {[sc::deviation {scaled 2.0} 2e3] > 0.9}
check deviation_catches_sign {[sc::deviation {scaled -1.0} 2e3] > 1.9}
near gain_double_db [expr {[sc::gain_db {scaled 2.0} 2e3] - [sc::gain_db sc::target 2e3]}] 6.0206 0.001

# THE WORST IS FOUND WHICHEVER LOBE IS LOWER
# two notches of unequal depth, in both orders
proc lobes {a b f} {
    set x [expr {$f/1e3}]
    set g [expr {1e-3*(1 + $a*exp(-pow(($x - 60)/8.0, 2)) + $b*exp(-pow(($x - 150)/20.0, 2)))}]
    list $g 0.0
}
proc flat {f} { list 1.0 0.0 }
proc two {a b f} {
    if {$f < 10e3} { return [flat $f] }
    lobes $a $b $f
}
lassign [sc::least_attenuation {two 2.0 1.0}] att1 f1
lassign [sc::least_attenuation {two 1.0 2.0}] att2 f2
check worst_lobe_first {abs($f1/1e3 - 60) < 2}
check worst_lobe_second {abs($f2/1e3 - 150) < 4}
near worst_lobe_depth $att1 [expr {-20*log10(3e-3)}] 0.01

# BAD INPUT
proc nan_resp {f} { list nan 0.0 }
fails gain_of_nan_fails { sc::gain_db nan_resp 2e3 }
proc zero_resp {f} { list 0.0 0.0 }
fails gain_of_zero_fails { sc::gain_db zero_resp 2e3 }

puts "$::passed passed, $::failed failed"
