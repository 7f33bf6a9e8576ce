set here [file dirname [file normalize [info script]]]
source [file join $here testlib.tcl]
source [file join $here .. bench response_post.tcl]

# RECORDS
# 250 samples at 2 us from 0.50096 ms, as the bench writes them. Each tone
# is a frequency, an input amplitude, a gain in dB and a phase shift; the
# output drifts by 15 mV over the record, as the bleeds' slow mode does.
set dt 2e-6
set start 0.50096e-3
set pi 3.14159265358979
set tones {
    2e3   0.125  -6.03  -0.1
    18e3  0.125  -6.20  -1.9
    32e3  0.125 -58.10   2.2
    40e3  0.0625 -60.00  1.0
    100e3 0.052 -75.00  -2.7
}

proc record {tones {trel 0.5701} {n 250}} {
    global dt start pi
    set t {}
    set vin {}
    set vout {}
    set held {}
    for {set k 0} {$k < $n} {incr k} {
        set time [expr {$start + $k*$dt}]
        set u [expr {2.0*$k/249 - 1.0}]
        set x 1.9
        set y [expr {1.9 - 0.0075*$u + 0.002*$u*$u}]
        set i 0
        foreach {f a g shift} $tones {
            set w [expr {2*$pi*$f*($time - 57.01e-6)}]
            set x [expr {$x + $a*cos($w + 0.3*$i)}]
            set y [expr {$y + $a*10**($g/20.0)*cos($w + 0.3*$i + $shift)}]
            incr i
        }
        lappend t $time
        lappend vin $x
        lappend vout $y
        lappend held $trel
    }
    list $t $vin $vout $held
}

proc figures {tones args} {
    response::figures {*}[record $tones {*}$args]
}

# KNOWN ANSWERS
set fig [figures $tones]
near gain_2k [dict get $fig gain_2k_db] -6.03 1e-4
near gain_18k [dict get $fig gain_18k_db] -6.20 1e-4
near gain_40k [dict get $fig gain_40k_db] -60.00 1e-3
near gain_100k [dict get $fig gain_100k_db] -75.00 1e-3
near stop_32k [dict get $fig stop_32k_db] 52.07 1e-3
near stop40 [dict get $fig stop40_db] 53.97 1e-3
near stop100 [dict get $fig stop100_db] 68.97 1e-3
near pass_2k_err [dict get $fig pass_2k_err_db] [expr {abs(-6.03 - [sc::db [sc::target 2e3]])}] 1e-4
near release_us [dict get $fig release_us] 57.01 1e-3
near settle_us [dict get $fig settle_us] 443.95 1e-3
near drift_out [dict get $fig drift_out_mv] -15.0 1e-3

# UNEQUAL STOPBAND TONES IN BOTH ORDERS
set swapped [lreplace $tones 14 14 -75.00]
set swapped [lreplace $swapped 18 18 -60.00]
set fig [figures $swapped]
near stop40_swapped [dict get $fig stop40_db] 68.97 1e-3
near stop100_swapped [dict get $fig stop100_db] 53.97 1e-3

# SCALE
# twice the 100 kHz output is 6.02 dB less attenuation, and a gain above the
# 2 kHz gain gives a negative attenuation
set fig [figures [lreplace $tones 18 18 [expr {-75.00 + 20*log10(2)}]]]
near stop100_double [dict get $fig stop100_db] [expr {68.97 - 20*log10(2)}] 1e-3
set fig [figures [lreplace $tones 14 14 -5.0]]
near stop40_negative [dict get $fig stop40_db] -1.03 1e-3

# MISSING TONES AND BAD RECORDS
fails missing_input_100k { figures [lreplace $tones 17 17 0.0] }
fails missing_output_40k { figures [lreplace $tones 14 14 -200.0] }
fails not_whole_periods { figures $tones 0.5701 240 }
lassign [record $tones] t vin vout held
fails release_not_held { response::figures $t $vin $vout [lmap v $t {expr {1e4*$v}}] }
fails release_late { figures $tones 0.7200 }
fails release_missing { figures $tones 0.0 }
fails uneven_time { response::figures [lreplace $t 10 10 0.52e-3] $vin $vout $held }

# THE SCRIPT
# the known record through a file prints every figure once; a garbled record,
# the former two-column record and a missing file fail
set post [file join $here .. bench response_post.tcl]
set channel [file tempfile path response.txt]
foreach time $t x $vin y $vout h $held {
    puts $channel [format "%.8e %.9f %.8e %.9f %.8e %.9f" $time $x $time $y $time $h]
}
close $channel
set code [catch {exec tclsh $post $path 2>@1} out]
file delete $path
set printed {}
foreach line [split $out \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { lappend printed $name $value }
}
check post_runs {$code == 0}
check post_prints_each_once {[llength $printed] == 26 && [dict size $printed] == 13}
near post_stop40 [dict get $printed stop40_db] 53.97 1e-3
near post_stop100 [dict get $printed stop100_db] 68.97 1e-3
check post_garbled {[catch {exec tclsh $post [file join $here cases garbled_response.txt] 2>@1}]}
check post_two_columns {[catch {exec tclsh $post [file join $here cases garbled_record.txt] 2>@1}]}
check post_missing {[catch {exec tclsh $post [file join $here cases no_such_record.txt] 2>@1}]}

puts "$::passed passed, $::failed failed"
