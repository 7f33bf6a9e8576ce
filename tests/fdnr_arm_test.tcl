# Two-island FDNR arm and the ladder built from it, in the charge equations

set here [file dirname [file normalize [info script]]]
source [file join $here testlib.tcl]
source [file join $here .. synth fdnr_ladder.tcl]

proc info_line {text} { puts "# $text" }

# IDEAL ARM
# D = Cd Cj / C2, CR' = CR, zero on the unit circle where 4 D sin^2(wT/2) = CR
set r [arm::terms [arm::build CR 5.4e-12 Cd 14.5e-12 Cj 12e-12 C2 10e-12]]
near ideal_d_pf [expr {[dict get $r d]*1e12}] [expr {14.5*12/10.0}] 1e-3
near ideal_cr_pf [expr {[dict get $r cr]*1e12}] 5.4 1e-4
check ideal_loss {[dict get $r loss_0.5] < 1e-8 && [dict get $r loss_1.68] < 1e-8}
near ideal_radius [dict get $r radius] 1.0 1e-7
set theta [expr {2*asin(sqrt(5.4/(4*17.4)))}]
near ideal_zero_hz [dict get $r zero_hz] [expr {$theta/(2*$sc::pi*$sc::T)}] 1.0

# CAPACITOR ERRORS
# each capacitor alone at +-0.5 %, 24 fF on the buffer input
foreach name {CR Cd Cj C2 ChI ChJ Cv} {
    foreach e {0.005 -0.005} {
        set r [arm::terms [arm::build err [list $name $e] strays {bin 24e-15}]]
        set tag [format "%s_%s" $name [expr {$e > 0 ? "plus" : "minus"}]]
        check cap_${tag}_const {abs([dict get $r c]) < 1e-4*1e-15}
        check cap_${tag}_radius {[dict get $r radius] >= 0.999}
    }
}
# D follows Cd and Cj up and C2 down, with no stray
foreach {name e expect} {Cd 0.005 1.005 Cj 0.005 1.005 C2 0.005 0.995025 CR 0.005 1.0} {
    set r [arm::terms [arm::build err [list $name $e]]]
    near cap_${name}_scales_d [expr {[dict get $r d]/14.5e-12}] $expect 1e-5
}

# BUFFER OFFSET
# no DC current into the ladder node, the islands at the offset state
set r [arm::terms [arm::build vos 5e-3]]
set ipa [expr {abs([dict get $r dc_charge])/$sc::T*1e12}]
info_line "5 mV offset, no stray: [format %.3g $ipa] pA into the ladder node"
check offset_dc_current {$ipa < 1.0}
lassign [dict get $r islands] vi vj
near offset_island_i_mv [expr {$vi*1e3}] -10.0 0.01
near offset_island_j_mv [expr {$vj*1e3}] 0.0 0.01
set r [arm::terms [arm::build vos 5e-3 strays {bin 20e-15}]]
set ipa [expr {abs([dict get $r dc_charge])/$sc::T*1e12}]
info_line "5 mV offset, 20 fF on the buffer input: [format %.3g $ipa] pA into the ladder node"
check offset_dc_current_bin20f {$ipa < 1.0}

# STRAYS
# 24 fF on the buffer input, then 20 fF more on each other node in turn
set base [arm::terms [arm::build strays {bin 24e-15}]]
info_line [format "bin 24 fF: c %.2e fF, loss %.2e at 0.5 edge" [expr {[dict get $base c]*1e15}] [dict get $base loss_0.5]]
check stray_bin_const {abs([dict get $base c]) <= 0.1e-15}
check stray_bin_loss {[dict get $base loss_0.5] < 2e-3}
foreach node {I J u rb t g hJ hIt hIb vt vb} {
    set r [arm::terms [arm::build strays [list bin 24e-15 $node 20e-15]]]
    info_line [format "bin 24 fF and %s 20 fF: c %.2e fF, loss %.2e %.2e %.2e, radius %.6f" $node \
        [expr {[dict get $r c]*1e15}] [dict get $r loss_0.5] [dict get $r loss_1.0] [dict get $r loss_1.68] \
        [dict get $r radius]]
    check stray_${node}_const {abs([dict get $r c]) <= 0.1e-15}
    check stray_${node}_loss {[dict get $r loss_0.5] < 2e-3 && [dict get $r loss_1.0] < 2e-3}
}

# G1A LEFT UNSETTLED
# the offset store keeps a fraction e of VJ, which reaches I through the
# buffer input's stray: c close to e Cb
set r [arm::terms [arm::build settle 0.005 strays {bin 24e-15}]]
info_line [format "g1a residue 0.5 %%: c %.3f fF, loss %.2e" [expr {[dict get $r c]*1e15}] [dict get $r loss_0.5]]
set ratio [expr {[dict get $r c]/(0.005*24e-15)}]
check settle_const_near_e_cb {$ratio > 0.9 && $ratio < 1.0}

# BUFFER GAIN
# a gain error g adds a loss of about 8 g at 10 kHz
set r [arm::terms [arm::build gain [expr {1 - 1e-4}] strays {bin 24e-15}]]
info_line [format "gain 1 - 1e-4: loss %.2e %.2e %.2e, c %.2e fF" [dict get $r loss_0.5] [dict get $r loss_1.0] \
    [dict get $r loss_1.68] [expr {[dict get $r c]*1e15}]]
near gain_loss_per_error [expr {([dict get $r loss_0.5] - [dict get $base loss_0.5])/1e-4}] 8.0 1.0

# AUTO-ZERO IN G1A
# an offset-null input closed around the buffer in g1a carries its residue e
# into every phase: the loss is about 19 e, which is why the arm has none
set r [arm::terms [arm::build autozero 1 settle 0.005 strays {bin 24e-15}]]
info_line [format "auto-zero, g1a residue 0.5 %%: loss %.3g at 0.5 edge" [dict get $r loss_0.5]]
check autozero_residue_loss {[dict get $r loss_0.5] > 0.08 && [dict get $r loss_0.5] < 0.11}

# FIT OF A RECORD
# per-period sequences of the arm stepped in time give back the terms of its
# admittance, with and without a stray on C2's top plate
proc record {net} {
    set per [scp::period $net]
    set nin [llength [dict get $net inputs]]
    set inputs {}
    set v {}
    for {set n 0} {$n < 500} {incr n} {
        set t [expr {$n*$sc::T}]
        set vin 0.0
        foreach f {1.5e3 9.9e3 19.8e3 25.74e3} { set vin [expr {$vin + 0.05*sin(2*$sc::pi*$f*$t)}] }
        set u [lrepeat $nin 0.0]
        lset u 0 $vin
        lappend inputs $u
        lappend v $vin
    }
    lassign [scp::sequence $net $per [lrepeat [dict get $per ncap] 0.0] $inputs u 0] x q
    list [lrange $v 100 end] [lrange $x 100 end] [lrange $q 100 end]
}
set seq [record [arm::build]]
set r [arm::fit_sequences {*}$seq]
near fit_ideal_d_pf [expr {[dict get $r d]*1e12}] 14.5 1e-4
near fit_ideal_cr_pf [expr {[dict get $r cr]*1e12}] 5.4 1e-4
check fit_ideal_loss {[dict get $r loss_0.5] < 1e-6}
set net [arm::build strays {bin 24e-15 t 20e-15}]
set r [arm::fit_sequences {*}[record $net]]
set e [arm::terms $net]
near fit_stray_loss [dict get $r loss_0.5] [dict get $e loss_0.5] 1e-4
near fit_stray_radius [dict get $r radius] [dict get $e radius] 1e-5
# the charge with its sign swapped reads as a negative D, half of it as half
lassign $seq v x q
set r [arm::fit_sequences $v $x [lmap c $q {expr {-$c}}]]
check fit_swapped_sign {[dict get $r d] < 0 && [dict get $r cr] < 0}
set r [arm::fit_sequences $v $x [lmap c $q {expr {0.5*$c}}]]
near fit_half_charge_d_pf [expr {[dict get $r d]*1e12}] 7.25 1e-4
# a single tone cannot tell D from the constant term, so it is refused
lassign [list {} {} {}] v x q
for {set n 0} {$n < 40} {incr n} {
    lappend v [expr {sin(0.3*$n)}]
    lappend x [expr {0.5*sin(0.3*$n)}]
    lappend q [expr {1e-12*sin(0.3*$n + 0.1)}]
}
fails fit_single_tone { arm::fit_sequences $v $x $q }
fails fit_short_record { arm::fit_sequences [lrange $v 0 9] [lrange $x 0 9] [lrange $q 0 9] }
fails fit_unequal_lengths { arm::fit_sequences $v [lrange $x 1 end] $q }

# WHOLE LADDER
# first-cut values, ideal switches, 150 Hz bleeds
set v [ladder::first_cut]
set net [ladder::build $v]
set r [ladder::figures $net]
near ladder_dc_gain [dict get $r dc_gain] 0.5 1e-6
near ladder_2k_db [dict get $r gain_2k] -6.143 0.002
near ladder_18k_db [dict get $r gain_18k] -6.323 0.002
near ladder_least_atten_db [dict get $r least_atten] 51.27 0.05

# RELEASE WITH OPPOSITE OFFSETS
# pre holds the ladder nodes at vcm and ties J to vcm in g2b, so that I
# reaches the offset state -2 vos; 32 periods of it leave vout within 1 mV
# at ready, 4 do not
set net [ladder::build $v {vos 5e-3 strays {bin 20e-15}} {vos -5e-3 strays {bin 20e-15}}]
set per [scp::period $net]
set prenet $net
foreach node {A B C D} { scp::switch prenet pre.$node $node gnd $arm::steps }
foreach tag {a2. a4.} { scp::switch prenet ${tag}preJ ${tag}J gnd g2b }
set preper [scp::period $prenet]
set u {}
foreach c [arm::offsets $net] { lappend u [lindex $c 0] }
set final [ladder::dc_offset $net $per]
foreach periods {4 32} {
    set x [scp::advance $preper [lrepeat [dict get $per ncap] 0.0] $u $periods]
    set d [scp::run $net $per $x $u 257 D 0]
    set err($periods) [expr {abs([lindex $d 256] - $final)*1e3}]
    info_line [format "release after %d periods of pre: %.3f mV from final at ready" $periods $err($periods)]
}
check release_pre32_within_1mv {$err(32) < 1.0}
check release_pre4_misses {$err(4) > 1.0}

# BAD INPUT
fails unknown_stray_node { arm::build strays {nowhere 1e-15} }
fails singular_equations { scp::inverse {{1.0 2.0} {2.0 4.0}} }
fails floating_pair_without_tiny {
    set n [scp::network {p1 p2}]
    scp::cap n C a b 1e-12
    scp::period $n
}

puts "$::passed passed, $::failed failed"
