# Gains of the response bench's tones from the sampled records
#
#   tclsh bench/response_post.tcl [record]    (default $SIGNOFF_DIR/response.txt)

set here [file dirname [file normalize [info script]]]
source [file join $here fourier.tcl]
source [file join $here .. synth sc_ladder.tcl]

namespace eval response {
    variable tones {2e3 18e3 32e3 40e3 100e3}
    variable settle_min 430e-6      ;# 5.5 of the slowest 78 us time constant
    variable held_tol 1e-5          ;# 1 ns of trel at 1 V per 100 us
    variable input_min 10e-3
    variable output_min 1e-6
}

# Release time and the time from it to the record's start, from the trel
# column (1 V per 100 us of precharge). trel only stops rising at the release,
# so a record in which it still moves has no release before it.
proc response::release {t trel} {
    variable held_tol
    variable settle_min
    set lo [tcl::mathfunc::min {*}$trel]
    set hi [tcl::mathfunc::max {*}$trel]
    if {$hi - $lo > $held_tol} {
        error [format "precharge is not released before the record: trel moves by %.3f us in it" [expr {100*($hi - $lo)}]]
    }
    set release [expr {50e-6*($lo + $hi)}]
    if {$release <= 0} { error "no precharge release: trel is $lo V" }
    set settle [expr {[lindex $t 0] - $release}]
    if {$settle < $settle_min} {
        error [format "the record starts %.1f us after the precharge release, under %.0f us" [expr {1e6*$settle}] [expr {1e6*$settle_min}]]
    }
    list $release $settle
}

# Gain in dB at each tone, and the output's drift over the record
proc response::gains {vin vout dt} {
    variable tones
    variable input_min
    variable output_min

    # the record starts about 444 us after release, while the DC still
    # settles with the bleeds' 1.06 ms mode; that drift is taken out first
    lassign [fourier::detrend $vin $dt $tones] vin drift_in
    lassign [fourier::detrend $vout $dt $tones] vout drift_out

    # a missing output tone would read as endless attenuation, so a tone
    # under 1 uV fails instead of passing the stopband rows
    set gain {}
    foreach f $tones {
        set a_in [fourier::amplitude $vin $dt $f]
        set a_out [fourier::amplitude $vout $dt $f]
        if {$a_in < $input_min} { error [format "no input tone at %g Hz (%.3g V)" $f $a_in] }
        if {$a_out < $output_min} { error [format "output tone at %g Hz is under 1 uV (%.3g V)" $f $a_out] }
        dict set gain $f [expr {20*log10($a_out/$a_in)}]
    }
    list $gain $drift_out
}

# Every printed figure, in order, from the record's columns
proc response::figures {t vin vout trel} {
    lassign [release $t $trel] release settle
    set dt [fourier::step $t]
    lassign [gains $vin $vout $dt] g drift_out

    set design2 [sc::db [sc::target 2e3]]
    set design18 [sc::db [sc::target 18e3]]
    set ref [dict get $g 2e3]
    dict create \
        gain_2k_db [format %.4f $ref] \
        gain_18k_db [format %.4f [dict get $g 18e3]] \
        gain_32k_db [format %.4f [dict get $g 32e3]] \
        gain_40k_db [format %.4f [dict get $g 40e3]] \
        gain_100k_db [format %.4f [dict get $g 100e3]] \
        pass_2k_err_db [format %.4f [expr {abs($ref - $design2)}]] \
        gain_18k_err_db [format %.4f [expr {abs([dict get $g 18e3] - $design18)}]] \
        stop_32k_db [format %.3f [expr {$ref - [dict get $g 32e3]}]] \
        stop40_db [format %.3f [expr {$ref - [dict get $g 40e3]}]] \
        stop100_db [format %.3f [expr {$ref - [dict get $g 100e3]}]] \
        drift_out_mv [format %.3f [expr {1e3*$drift_out}]] \
        release_us [format %.3f [expr {1e6*$release}]] \
        settle_us [format %.3f [expr {1e6*$settle}]]
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) response.txt]
    } else {
        puts stderr "no record given and SIGNOFF_DIR is not set"
        exit 1
    }

    if {[catch {
        lassign [fourier::read_wrdata $path 3] t cols
        lassign $cols vin vout trel
        set figures [response::figures $t $vin $vout $trel]
    } message]} {
        puts stderr "response: $message"
        exit 1
    }
    dict for {name value} $figures { puts "$name = $value" }
}
