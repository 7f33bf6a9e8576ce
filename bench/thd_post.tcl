# Distortion of the thd bench's 4 kHz tone from the sampled output record
#
#   tclsh bench/thd_post.tcl [record]    (default $SIGNOFF_DIR/thd.txt)

set here [file dirname [file normalize [info script]]]
source [file join $here fourier.tcl]

if {[llength $argv] > 0} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) thd.txt]
} else {
    puts stderr "no record given and SIGNOFF_DIR is not set"
    exit 1
}

if {[catch {
    lassign [fourier::read_wrdata $path 2] t cols
    lassign $cols vin vout
    set dt [fourier::step $t]
    # the DC drift of a record that starts 0.44 ms after precharge release is
    # taken out first; the fit holds the tone and its first nine harmonics
    set tones {}
    for {set h 1} {$h <= 10} {incr h} { lappend tones [expr {$h*4e3}] }
    lassign [fourier::detrend $vin $dt $tones] vin drift_in
    lassign [fourier::detrend $vout $dt $tones] vout drift_out
    set thd [fourier::thd_dbc $vout $dt 4e3]
    set out_vpp [expr {2*[fourier::amplitude $vout $dt 4e3]}]
    set in_thd [fourier::thd_dbc $vin $dt 4e3]
} message]} {
    puts stderr "thd: $message"
    exit 1
}
puts [format "thd_dbc = %.2f" $thd]
puts [format "out_vpp = %.4f" $out_vpp]
puts [format "in_thd_dbc = %.2f" $in_thd]
puts [format "drift_out_mv = %.3f" [expr {1e3*$drift_out}]]
