# Fourier, distortion and record reading of the transient benches

set here [file dirname [file normalize [info script]]]
source [file join $here testlib.tcl]
source [file join $here .. bench fourier.tcl]

# a 4 kHz tone sampled at 500 kHz for 0.5 ms, with its second harmonic at
# -40 dBc and its third at -50 dBc
set dt 2e-6
set pi 3.14159265358979
proc record {a phase h2 h3} {
    global dt pi
    set x {}
    for {set k 0} {$k < 250} {incr k} {
        set w [expr {2*$pi*4e3*$k*$dt}]
        lappend x [expr {1.9 + $a*cos($w + $phase) + $h2*$a*cos(2*$w) + $h3*$a*cos(3*$w + 0.3)}]
    }
    return $x
}
set x [record 0.25 0.4 0.01 0.00316227766]

# KNOWN ANSWERS
near amplitude [fourier::amplitude $x $dt 4e3] 0.25 1e-9
lassign [fourier::bin $x $dt 4e3] re im
near phase [expr {atan2($im, $re)}] 0.4 1e-9
near thd_dbc [fourier::thd_dbc $x $dt 4e3] [expr {10*log10(1e-4 + 1e-5)}] 1e-6
near dc [fourier::amplitude $x $dt 0.0] 1.9 1e-9

# SCALE AND SIGN
set x2 [record 0.5 0.4 0.01 0.00316227766]
near amplitude_double [fourier::amplitude $x2 $dt 4e3] 0.5 1e-9
set xn [record -0.25 0.4 0.01 0.00316227766]
lassign [fourier::bin $xn $dt 4e3] re im
check sign_flip_seen {abs(atan2($im, $re) - 0.4) > 3.0}

# HARMONICS OF UNEQUAL SIZE IN BOTH ORDERS
near thd_h2_larger [fourier::thd_dbc [record 0.25 0 0.01 0.001] $dt 4e3] [expr {10*log10(1e-4 + 1e-6)}] 1e-6
near thd_h3_larger [fourier::thd_dbc [record 0.25 0 0.001 0.01] $dt 4e3] [expr {10*log10(1e-6 + 1e-4)}] 1e-6

# DRIFT
# the same tone on a ramp and a bow: a plain transform leaks them into the
# tone's bin, the detrended record gives the tone back, and a record without
# drift comes back unchanged
proc drifting {x slope bow} {
    set n [llength $x]
    set out {}
    set k 0
    foreach v $x {
        set u [expr {2.0*$k/($n - 1) - 1.0}]
        lappend out [expr {$v + $slope*$u + $bow*$u*$u}]
        incr k
    }
    return $out
}
set tones {4e3 8e3 12e3}
set xd [drifting $x 0.01 0.004]
check drift_leaks_plain {abs([fourier::amplitude $xd $dt 4e3] - 0.25) > 1e-3}
lassign [fourier::detrend $xd $dt $tones] xc drift
near detrended_amplitude [fourier::amplitude $xc $dt 4e3] 0.25 1e-9
near detrended_thd [fourier::thd_dbc $xc $dt 4e3] [expr {10*log10(1e-4 + 1e-5)}] 1e-6
near detrended_dc_at_middle [fourier::amplitude $xc $dt 0.0] 1.9 1e-9
near drift_end_to_end $drift 0.02 1e-9
lassign [fourier::detrend $x $dt $tones] xs drift0
set worst 0.0
foreach a $x b $xs { set worst [expr {max($worst, abs($a - $b))}] }
near no_drift_unchanged $worst 0.0 1e-9
near no_drift_zero $drift0 0.0 1e-9
fails detrend_singular { fourier::detrend $x $dt {0.0} }
fails detrend_short { fourier::detrend [lrange $x 0 5] $dt $tones }

# BAD RECORDS
fails leaking_frequency { fourier::bin $x $dt 4.1e3 }
fails uneven_time { fourier::step {0 1e-6 2.5e-6 3e-6} }
fails missing_file { fourier::read_wrdata [file join $here cases no_such_record.txt] 2 }
fails garbled_record { fourier::read_wrdata [file join $here cases garbled_record.txt] 2 }
fails short_record { fourier::read_wrdata [file join $here cases short_record.txt] 2 }
fails no_fundamental { fourier::thd_dbc [lrepeat 250 1.9] $dt 4e3 }

# THE POST SCRIPTS STOP ON A BAD RECORD
set post [file join $here .. bench response_post.tcl]
check response_post_garbled {[catch {exec tclsh $post [file join $here cases garbled_record.txt] 2>@1}]}
set post [file join $here .. bench thd_post.tcl]
check thd_post_missing {[catch {exec tclsh $post [file join $here cases no_such_record.txt] 2>@1}]}

puts "$::passed passed, $::failed failed"
