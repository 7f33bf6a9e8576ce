# Known answer of the two-island FDNR fit (bench/fdnri_fit.tcl): the product's
# capacitor arrays around an arm of ideal switches and an ideal follower
# (tests/cases/fdnri_ideal.sp, with the phase sources, drive, charge meters and
# transient of bench/fdnri_block.sp put in), run in ngspice, fitted by the
# bench's own script and compared with the charge equations for the same arm. Then the
# same record through a copy of the fit with a deliberate test bug
# (tests/cases/fdnri_fit_meter_in_p1.patch), which the comparison must catch.
#
# About six minutes of one core: some 20 s of ngspice, the rest the two fits of
# the record; needs build/netlist (make netlist) and PDK_ROOT.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here testlib.tcl]
source [file join $root synth fdnr_ladder.tcl]
source [file join $root synth fdnr_arm.tcl]

proc fit_terms {script record} {
    set out [exec tclsh $script $record 2>@1]
    set r [dict create]
    foreach line [split $out \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> k v]} { error "unparsed line of the fit: $line" }
        dict set r $k $v
    }
    return $r
}

# The bench's phase sources (without their complements), its drive and charge
# meters, and the transient that writes its record
proc bench_sections {path} {
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set phases {}
    set drive {}
    set record {}
    set part none
    foreach line $lines {
        if {[regexp {^\.param (tp|dg1a|wp1)=} $line] || [regexp {^[vr](p1|g1a|g1b|p2|g2b) } $line]} {
            lappend phases $line
        }
        switch -regexp -- $line {
            {^\* DRIVE$} { set part drive }
            {^x2 } { set part none }
            {^\* FIT RECORD$} { set part record }
            {^\.endc} { set part none }
        }
        if {$part eq "drive"} { lappend drive $line }
        if {$part eq "record" && ![string match {*$timing*} $line]} { lappend record $line }
    }
    if {[llength $phases] != 13} { error "found [llength $phases] of the 13 phase lines in $path" }
    if {[llength $drive] < 10} { error "no drive and meter section in $path" }
    if {[llength $record] < 5} { error "no fit record section in $path" }
    list @PHASES@ [join $phases \n] @DRIVE@ [join [lrange $drive 0 end-1] \n] @RECORD@ [join $record \n]
}

if {[catch {
    if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    if {![file exists [file join $models cornerCAP.lib]]} { error "no cornerCAP.lib under $models" }
    set dir [file join $root build tests fdnri_ideal]
    file delete -force $dir
    file mkdir $dir

    # the arrays without their estimated strays
    set out [open [file join $dir arrays.spice] w]
    foreach k {2 4} {
        set path [file join $root build netlist beafil_fdnr${k}i.spice]
        if {![file exists $path]} { error "no $path (make netlist)" }
        set f [open $path]
        foreach line [split [read $f] \n] {
            if {![regexp {^Cw} $line]} { puts $out $line }
        }
        close $f
    }
    close $out

    set f [open [file join $here cases fdnri_ideal.sp]]
    set deck [read $f]
    close $f
    set deck [string map [list "cornerCAP.lib" [file join $models cornerCAP.lib]] $deck]
    set deck [string map [bench_sections [file join $root bench fdnri_block.sp]] $deck]
    set out [open [file join $dir run.sp] w]
    puts -nonewline $out $deck
    close $out

    exec sh -c "cd '$dir' && timeout 1800 ngspice -b run.sp >run.log 2>&1"
    set record [file join $dir fdnri_fit.txt]
    if {![file exists $record]} { error "ngspice wrote no record (see $dir/run.log)" }

    set fit [fit_terms [file join $root bench fdnri_fit.tcl] $record]

    # the deliberate test bug, on a copy of the fit
    # (a tree of its own, so that the copy finds the synthesis beside it)
    file mkdir [file join $dir bench]
    foreach name {fdnri_fit.tcl fourier.tcl} {
        file copy -force [file join $root bench $name] [file join $dir bench $name]
    }
    file link -symbolic [file join $dir synth] [file join $root synth]
    exec patch -s [file join $dir bench fdnri_fit.tcl] [file join $here cases fdnri_fit_meter_in_p1.patch]
    set buggy [fit_terms [file join $dir bench fdnri_fit.tcl] $record]
} message]} {
    puts "not ok run ($message)"
    puts "0 passed, 1 failed"
    exit 1
}

# the charge equations for the same arm: first-cut values, holds of 1 pF
set v [ladder::first_cut]
set gain [expr {1e5/(1 + 1e5)}]
foreach k {2 4} {
    set d [dict get $v D$k]
    set eq [arm::terms [arm::build CR [dict get $v CR$k] Cd $d Cj $d C2 $d gain $gain]]
    near fdnr${k}_const [dict get $fit fdnr${k}_const_ff] [expr {[dict get $eq c]*1e15}] 0.1
    near fdnr${k}_d [dict get $fit fdnr${k}_d_pf] [expr {[dict get $eq d]*1e12}] [expr {1e-3*[dict get $eq d]*1e12}]
    near fdnr${k}_cr [dict get $fit fdnr${k}_cr_pf] [expr {[dict get $eq cr]*1e12}] [expr {1e-3*[dict get $eq cr]*1e12}]
    foreach mult {0.5 1.0 1.68} {
        set key [string map {. p} $mult]
        near fdnr${k}_loss_$key [dict get $fit fdnr${k}_loss_${key}_pct] [expr {100*[dict get $eq loss_$mult]}] 0.02
    }
    near fdnr${k}_radius [dict get $fit fdnr${k}_zero_radius] [dict get $eq radius] 1e-4
    # the meter read inside p1 must show as a constant term beyond the row's 0.1 fF
    check fdnr${k}_meter_in_p1_caught {abs([dict get $buggy fdnr${k}_const_ff]) > 0.1}
}

puts "$::passed passed, $::failed failed"
