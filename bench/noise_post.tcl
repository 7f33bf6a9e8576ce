# Dynamic-range estimate: kT/C of every sampling capacitor and the amplifiers'
# .noise, each carried to vout by the ladder's charge equations
#
#   tclsh bench/noise_post.tcl [run.log]   (default $SIGNOFF_DIR/run.log)
#
# ngspice has no periodic noise analysis, so this is an estimate. Each sample
# is white over 0 to 250 kHz; the ADC samples vout once a clock period, so the
# output buffer's whole noise folds into that band.

set here [file dirname [file normalize [info script]]]
set root [file join $here ..]
source [file join $root synth beafil_params.tcl]

if {[llength $argv] > 0} {
    set log [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set log [file join $env(SIGNOFF_DIR) run.log]
} else {
    puts stderr "no run.log given and SIGNOFF_DIR is not set"
    exit 1
}
set temp [expr {[info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) : 27}]

# AMPLIFIER NOISE FROM THE DECK
set f [open $log]
set text [read $f]
close $f
foreach name {vn_fdnr_amp_uv vn_ampout_total_uv} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        puts stderr "noise: no $name in $log"
        exit 1
    }
    set amp($name) [expr {$value*1e-6}]
}

# SOURCES
set kt [expr {1.380649e-23*($temp + 273.15)}]
set p [model_params]
dict with p {}
set sources [list \
    CR1 {A 1 0 B -1 0} [expr {2*$kt*$CR1}] \
    CR3 {B 1 0 C -1 0} [expr {2*$kt*$CR3}] \
    CR5 {C 1 0 D -1 0} [expr {2*$kt*$CR5}] \
    arm2 {B 1 0 X2 -1 0} [expr {2*$kt*$CR2}] \
    arm4 {C 1 0 X4 -1 0} [expr {2*$kt*$CR4}] \
    bleed_in {A 1 0} [expr {2*$kt*$Cbs}] \
    bleed_out {D 1 0} [expr {2*$kt*$CbL}]]
# FDNR hold node: three switches open on it each period, each leaving about
# kT times half the capacitance it joins
foreach k {2 4} {
    lappend sources hold$k [list X$k 1 0] [expr {1.5*$kt*[set Cs$k]}]
    # buffer output sample: the arm charges against it, K and the stores take it
    set node [expr {$k == 2 ? "B" : "C"}]
    lappend sources buffer$k [list $node [set CR$k] 1 X$k [set Ck$k] 1 X$k [expr {-[set Cs$k]}] 2 \
        X$k [expr {-[set CR$k]}] 1] [expr {$amp(vn_fdnr_amp_uv)**2}]
}

set total 0.0
set total_wide 0.0
foreach {name inj s2} $sources {
    set v [sc::noise_power $p $inj $s2 20 20e3]
    set w [sc::noise_power $p $inj $s2 20 250e3]
    set total [expr {$total + $v}]
    set total_wide [expr {$total_wide + $w}]
    puts [format "noise_%s_uv = %.3f" $name [expr {sqrt($v)*1e6}]]
}
set out_inband [expr {$amp(vn_ampout_total_uv)**2*(20e3 - 20)/250e3}]
puts [format "noise_ampout_uv = %.3f" [expr {sqrt($out_inband)*1e6}]]
set total [expr {$total + $out_inband}]
set total_wide [expr {$total_wide + $amp(vn_ampout_total_uv)**2}]

puts [format "noise_inband_uv = %.3f" [expr {sqrt($total)*1e6}]]
puts [format "noise_to_250k_uv = %.3f" [expr {sqrt($total_wide)*1e6}]]
# full scale 1.0 Vpp at the input is 0.5 Vpp at vout
puts [format "dr_db = %.2f" [expr {20*log10(0.25/sqrt(2)/sqrt($total))}]]
