# beafil ladder synthesis: fit of the drawn capacitors to 0.5 times the elliptic
# target, with the parasitics of the schematic in the charge equations
#
#   tclsh synth/beafil_synth.tcl [-write]
#
# With -write it also writes synth/beafil_caps.tcl, the generated capacitor table.

set here [file dirname [file normalize [info script]]]
source [file join $here beafil_params.tcl]

set write [expr {"-write" in $argv}]

# FIT
# Passband in dB against the target, and the two arm resonances on the
# prototype's transmission zeros.

set pass_f {}
for {set i 0} {$i < 24} {incr i} {
    lappend pass_f [expr {500.0 + $i*(19.8e3 - 500.0)/23}]
}
set zero_f [list \
    [expr {$sc::edge/sqrt([dict get $sc::proto L2]*[dict get $sc::proto C2])}] \
    [expr {$sc::edge/sqrt([dict get $sc::proto L4]*[dict get $sc::proto C4])}]]
set names {CR1 CR2 CR3 CR4 CR5 D2 D4 CLt}

proc residuals {e predistort} {
    global pass_f zero_f
    set p [drawn_set $e $predistort]
    set r {}
    foreach f $pass_f {
        lappend r [expr {[sc::db [sc::response $p $f]] - [sc::db [sc::target $f]]}]
    }
    foreach k {2 4} fz $zero_f {
        lassign [sc::arm_zero $p $k] radius f
        lappend r [expr {10.0*($f/$fz - 1)*100}]
    }
    return $r
}

proc sumsq {r} { set s 0.0; foreach x $r { set s [expr {$s + $x*$x}] }; return $s }

# Levenberg-Marquardt on the log of each value
proc fit {e predistort} {
    global names
    set lambda 1e-3
    set r [residuals $e $predistort]
    set cost [sumsq $r]
    for {set iter 0} {$iter < 40} {incr iter} {
        set jac {}
        foreach n $names {
            set e2 $e
            dict set e2 $n [expr {[dict get $e $n]*1.0001}]
            set r2 [residuals $e2 $predistort]
            set col {}
            foreach a $r2 b $r { lappend col [expr {($a - $b)/1e-4}] }
            lappend jac $col
        }
        set np [llength $names]
        set improved 0
        while {$lambda < 1e6} {
            # normal equations (J^T J + lambda diag) step = -J^T r
            set m {}
            set g {}
            for {set i 0} {$i < $np} {incr i} {
                set row {}
                for {set j 0} {$j < $np} {incr j} {
                    set s 0.0
                    foreach a [lindex $jac $i] b [lindex $jac $j] { set s [expr {$s + $a*$b}] }
                    if {$i == $j} { set s [expr {$s*(1 + $lambda)}] }
                    lappend row [list $s 0.0]
                }
                lappend m $row
                set s 0.0
                foreach a [lindex $jac $i] b $r { set s [expr {$s - $a*$b}] }
                lappend g [list $s 0.0]
            }
            set step [sc::csolve $m $g]
            set e2 $e
            foreach n $names s $step {
                dict set e2 $n [expr {[dict get $e $n]*exp([lindex $s 0])}]
            }
            set r2 [residuals $e2 $predistort]
            set cost2 [sumsq $r2]
            if {$cost2 < $cost} {
                set e $e2; set r $r2
                set lambda [expr {$lambda/3}]
                set improved [expr {$cost - $cost2 > 1e-12*$cost}]
                set cost $cost2
                break
            }
            set lambda [expr {$lambda*4}]
        }
        if {!$improved} break
    }
    return $e
}

# REPORT

proc report {title p} {
    global zero_f
    set resp [list sc::response $p]
    puts "$title"
    puts [format "  gain at 2 kHz          %8.3f dB   (designed %.3f dB)" \
        [sc::gain_db $resp 2e3] [sc::db [sc::target 2e3]]]
    puts [format "  gain at 18 kHz         %8.3f dB   (designed %.3f dB)" \
        [sc::gain_db $resp 18e3] [sc::db [sc::target 18e3]]]
    foreach k {2 4} {
        lassign [sc::arm_zero $p $k] radius f
        puts [format "  arm %d zero             radius %.5f at %.2f kHz" $k $radius [expr {$f/1e3}]]
    }
    if {[catch {sc::edge $resp} edge]} {
        puts "  edge                   none (no gain within 0.25 dB of -6.02 dB below 32 kHz)"
    } else {
        puts [format "  edge                   %8.3f kHz" [expr {$edge/1e3}]]
    }
    puts [format "  attenuation at 32 kHz  %8.2f dB (from 2 kHz)" [sc::attenuation $resp 32e3 [sc::gain_db $resp 2e3]]]
    lassign [sc::least_attenuation $resp] att f
    puts [format "  least attenuation      %8.2f dB at %.2f kHz (32.0 to 250 kHz, from 2 kHz)" $att [expr {$f/1e3}]]
}

# fitted without parasitics, then drawn with the parasitics left in
set e [sc::first_cut $ct]
dict set e CLt [dict get $e CL]
foreach k {2 4} { dict set e D$k [dict get $e D$k] }
set e [dict remove $e Cs CL]
set ideal [fit $e -1]
report "Ideal capacitors, no parasitics" [drawn_set $ideal -1]
report "Without predistortion (the same values drawn, schematic parasitics present)" [drawn_set $ideal 0]

set pre [fit $ideal 1]
set final [drawn_set $pre 1]
report "With predistortion" $final

puts "Drawn capacitors (fF)"
foreach name {Cs CL CR1 CR3 CR5 CR2 Ch2 Ck2 Cs2 CR4 Ch4 Ck4 Cs4 Cbs CbL} {
    puts [format "  %-4s %10.2f" $name [expr {[dict get $final $name]*1e15}]]
}

if {$write} {
    set out [open [file join $here beafil_caps.tcl] w]
    puts $out "# Generated by synth/beafil_synth.tcl -write; do not edit."
    puts $out "# Each capacitor: drawn value, unit count of [format %.0f $unit_w] um cap_cmim, trim cap_cmim w l (um) or 0."
    puts $out "set beafil_caps {"
    foreach name {Cs CL CR1 CR3 CR5 CR2 Ch2 Ck2 Cs2 CR4 Ch4 Ck4 Cs4 Cbs CbL} {
        set c [dict get $final $name]
        set n [expr {int(floor($c/$unit))}]
        set rest [expr {$c - $n*$unit}]
        set tw 0.0; set tl 0.0
        if {$rest > 1.0e-15} {
            # square below one unit side, else a strip of unit width
            set side [expr {(-4*$cperim + sqrt(16*$cperim*$cperim + 4*$carea*$rest*1e12))/(2*$carea*1e12)}]
            set side [expr {$side*1e6}]
            if {$side <= $unit_w} {
                set tw $side; set tl $side
                if {$tw < $min_side} { set tw $min_side; set tl $min_side }
            } else {
                set tw $unit_w
                set tl [expr {($rest/1e-15 - 0.08*$unit_w)/(1.5*$unit_w + 0.08)}]
            }
        }
        puts $out [format "    %-4s {value %.4e units %d trim_w %.3f trim_l %.3f}" $name $c $n $tw $tl]
    }
    puts $out "}"
    close $out
    puts "wrote [file join $here beafil_caps.tcl]"
}
