# Noise arithmetic of the dynamic-range estimate

set here [file dirname [file normalize [info script]]]
source [file join $here testlib.tcl]
source [file join $here .. synth beafil_params.tcl]

set kt [expr {1.380649e-23*300.15}]

# ONE SWITCHED CAPACITOR INTO A LOAD
# A 0.1 pF switched capacitor charges a 2 pF load from a quiet source. It
# samples both nodes each period (2kT Cr); the load must see kT/C in total.
set cl 2e-12
set cr 0.1e-12
proc one_pole {f} {
    global cl cr
    set z1 [sc::cexpj [expr {-2*$sc::pi*$f*$sc::T}]]
    set den [sc::cadd [sc::cscale [sc::csub {1.0 0.0} $z1] $cl] [list $cr 0.0]]
    sc::cabs [sc::cdiv {1.0 0.0} $den]
}
set v [sc::noise_power_h one_pole [expr {2*$kt*$cr}] 1.0 250e3]
near kt_over_c_of_load [expr {$v/($kt/$cl)}] 1.0 0.1
set v2 [sc::noise_power_h one_pole [expr {2*$kt*$cr}] 1.0 125e3]
check half_band_less {$v2 < $v}

# A SAMPLE AT THE FDNR BUFFER OUTPUT
# The review's estimate has it reach vout with a gain of Cd/2Ct below 5 kHz.
set p [model_params]
dict with p {}
set inj [list B $CR2 1 X2 $Ck2 1 X2 [expr {-$Cs2}] 2 X2 [expr {-$CR2}] 1]
set g [sc::injected $p $inj 2e3]
near buffer2_gain_vs_cd_over_2ct [expr {$g/($Cs2/(2*$Cs))}] 1.0 0.1

puts "$::passed passed, $::failed failed"
