# Fits each two-island FDNR arm to the fdnri_fit record and prints its terms
#
#   tclsh bench/fdnri_fit.tcl [record]   (default $SIGNOFF_DIR/fdnri_fit.txt)
#
# The record holds p1, then node, buffer output and charge of arm 2 and of
# arm 4. Node and buffer output are read at the last sample before p1 falls
# with p1 still above 90 % of its high level, the charge meter at the first
# sample after it with p1 below 10 %, when the node's switch is open and no
# current flows. A meter read inside p1 cut the current that CR draws while
# the node moves, which an arm of ideal switches and an ideal follower read
# as a constant term of +1.30 fF where the charge equations give none
# (doc/notes/fdnr-two-island-first-cut.md).

set benchdir [file dirname [file normalize [info script]]]
source [file join $benchdir .. synth fdnr_arm.tcl]
source [file join $benchdir fourier.tcl]

set settle 100e-6       ;# from the first p1, before the fit starts
set vcm 1.9

if {[llength $argv] > 0} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) fdnri_fit.txt]
} else {
    puts stderr "no record given and SIGNOFF_DIR is not set"
    exit 1
}

if {[catch {
    lassign [fourier::read_wrdata $path 7] t cols
    set dt [fourier::step $t]
    set p1 [lindex $cols 0]

    # falling edges of p1 at half its high level
    set high [tcl::mathfunc::max {*}$p1]
    if {$high < 1.0} { error "p1 never rises (largest [format %.3f $high] V)" }
    set half [expr {$high/2}]
    set edges {}
    for {set i 1} {$i < [llength $t]} {incr i} {
        if {[lindex $p1 [expr {$i - 1}]] >= $half && [lindex $p1 $i] < $half} { lappend edges $i }
    }
    if {[llength $edges] < 2} { error "fewer than two p1 edges in the record" }
    set first [expr {[lindex $t [lindex $edges 0]] + $settle}]
    # for each edge the read before it and the read after it
    set idx {}
    set hi [expr {0.9*$high}]
    set lo [expr {0.1*$high}]
    foreach i $edges {
        if {[lindex $t $i] < $first} continue
        set b [expr {$i - 1}]
        while {$b > 0 && [lindex $p1 $b] < $hi} { incr b -1 }
        set a $i
        while {$a < [llength $t] - 1 && [lindex $p1 $a] > $lo} { incr a }
        if {[lindex $p1 $a] > $lo} break
        if {[lindex $t $i] - [lindex $t $b] > 30e-9 || [lindex $t $a] - [lindex $t $i] > 30e-9} {
            error "p1 edge at [format %.3f [expr {[lindex $t $i]*1e6}]] us longer than 30 ns"
        }
        lappend idx [list $b $a]
    }
    if {[llength $idx] < 60} { error "only [llength $idx] periods after settling" }
    # every period within 1 % of 2 us
    for {set k 1} {$k < [llength $idx]} {incr k} {
        set span [expr {[lindex $t [lindex $idx $k 0]] - [lindex $t [lindex $idx [expr {$k - 1}] 0]]}]
        if {abs($span - $sc::T) > 0.01*$sc::T} { error "p1 period of [format %.3f [expr {$span*1e6}]] us at $k" }
    }
} message]} {
    puts stderr "fdnri_fit: $message"
    exit 1
}

foreach k {2 4} base {1 4} {
    set v {}; set x {}; set q {}
    set prev {}
    foreach pair $idx {
        lassign $pair b a
        set qi [lindex $cols [expr {$base + 2}] $a]
        if {$prev ne ""} {
            lappend v [expr {[lindex $cols $base $b] - $vcm}]
            lappend x [expr {[lindex $cols [expr {$base + 1}] $b] - $vcm}]
            lappend q [expr {$qi - $prev}]
        }
        set prev $qi
    }
    if {[catch {arm::fit_sequences $v $x $q} r]} {
        puts stderr "fdnri_fit: arm $k: $r"
        exit 1
    }
    puts [format "fdnr%d_d_pf = %.4f" $k [expr {[dict get $r d]*1e12}]]
    puts [format "fdnr%d_cr_pf = %.4f" $k [expr {[dict get $r cr]*1e12}]]
    puts [format "fdnr%d_const_ff = %.4f" $k [expr {[dict get $r c]*1e15}]]
    foreach mult {0.5 1.0 1.68} {
        puts [format "fdnr%d_loss_%s_pct = %.4f" $k [string map {. p} $mult] [expr {100*[dict get $r loss_$mult]}]]
    }
    puts [format "fdnr%d_zero_radius = %.5f" $k [dict get $r radius]]
    puts [format "fdnr%d_zero_khz = %.3f" $k [expr {[dict get $r zero_hz]/1e3}]]
    puts [format "fdnr%d_dc_charge_fc = %.4f" $k [expr {[dict get $r q1]*1e15}]]
}
