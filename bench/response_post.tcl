# Gains of the response bench's three tones from the sampled records
#
#   tclsh bench/response_post.tcl [record]    (default $SIGNOFF_DIR/response.txt)

set here [file dirname [file normalize [info script]]]
source [file join $here fourier.tcl]
source [file join $here .. synth sc_ladder.tcl]

if {[llength $argv] > 0} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) response.txt]
} else {
    puts stderr "no record given and SIGNOFF_DIR is not set"
    exit 1
}

if {[catch {
    lassign [fourier::read_wrdata $path 2] t cols
    lassign $cols vin vout
    set dt [fourier::step $t]
    # the record starts 0.44 ms after precharge release, while the DC still
    # settles with the bleeds' 1.06 ms mode; that drift is taken out first
    lassign [fourier::detrend $vin $dt {2e3 18e3 32e3}] vin drift_in
    lassign [fourier::detrend $vout $dt {2e3 18e3 32e3}] vout drift_out
    foreach f {2e3 18e3 32e3} {
        set g($f) [expr {20*log10([fourier::amplitude $vout $dt $f]/[fourier::amplitude $vin $dt $f])}]
    }
} message]} {
    puts stderr "response: $message"
    exit 1
}

set design2 [sc::db [sc::target 2e3]]
set design18 [sc::db [sc::target 18e3]]
puts [format "gain_2k_db = %.4f" $g(2e3)]
puts [format "gain_18k_db = %.4f" $g(18e3)]
puts [format "gain_32k_db = %.4f" $g(32e3)]
puts [format "pass_2k_err_db = %.4f" [expr {abs($g(2e3) - $design2)}]]
puts [format "gain_18k_err_db = %.4f" [expr {abs($g(18e3) - $design18)}]]
puts [format "stop_32k_db = %.3f" [expr {$g(2e3) - $g(32e3)}]]
puts [format "drift_out_mv = %.3f" [expr {1e3*$drift_out}]]
