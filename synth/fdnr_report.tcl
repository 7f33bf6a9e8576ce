# Terms of the two-island FDNR arm and the ladder built from it, at the
# first-cut values, in the charge equations with ideal switches
#
#   tclsh synth/fdnr_report.tcl

source [file join [file dirname [file normalize [info script]]] fdnr_ladder.tcl]

set v [ladder::first_cut]
foreach k {2 4} {
    set d [dict get $v D$k]
    set cr [dict get $v CR$k]
    puts [format "Arm %d (CR %.3f pF, Cd = Cj = C2 = %.3f pF, holds 1 pF)" $k [expr {$cr*1e12}] [expr {$d*1e12}]]
    foreach {title opts} [list \
        ideal {} \
        "buffer input 24 fF" {strays {bin 24e-15}} \
        "and 20 fF on rb" {strays {bin 24e-15 rb 20e-15}} \
        "and 20 fF on t" {strays {bin 24e-15 t 20e-15}} \
        "and g1a residue 0.25 %" {settle 0.0025 strays {bin 24e-15}} \
        "and gain 1 - 1e-4" [list gain [expr {1 - 1e-4}] strays {bin 24e-15}] \
        "and 5 mV offset" {vos 5e-3 strays {bin 24e-15}}] {
        set r [arm::terms [arm::build CR $cr Cd $d Cj $d C2 $d {*}$opts]]
        arm::report "  $title" $r
    }
}

puts "Ladder, first-cut values, 150 Hz bleeds"
ladder::report "  ideal" [ladder::figures [ladder::build $v]]
set strays {strays {bin 24e-15 rb 5e-15 t 5e-15}}
ladder::report "  24 fF on bin, 5 fF on rb and t" [ladder::figures [ladder::build $v $strays $strays]]

puts "Buffer offset to vout, |D / vos| at the end of p1, 24 fF on bin"
set net [ladder::build $v {strays {bin 24e-15}} {strays {bin 24e-15}}]
set per [scp::period $net]
foreach tag {a2. a4.} {
    set row {}
    foreach f {20 200 2000 10000 18000} {
        set z [sc::cexpj [expr {2*$sc::pi*$f*$sc::T}]]
        set u [lrepeat [llength [dict get $net inputs]] {0.0 0.0}]
        lset u [scp::input_index $net ${tag}buf.vos] {1.0 0.0}
        lappend row [format "%g Hz %.2f" $f [sc::cabs [scp::node_voltage $net $per D $u $z 0]]]
    }
    puts "  arm [string index $tag 1]: [join $row {, }]"
}
