
package require json

set blocks {
    loops beafil_amp/ampout
    amp_loop beafil_ampi/ampouti
    clkgen_run beafil_clkgen
    clkgen_stop beafil_clkgen
    clkgeni_run beafil_clkgeni
    clkgeni_stop beafil_clkgeni
    phsel_run beafil_phsel
    bias_start beafil_bias
    ls_pwrgood_op beafil_ls/pwrgood
    supply_order_blocks beafil_ls/pwrgood
    pwrgood_release beafil_ls/pwrgood
}

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh bench/crossings_table.tcl REPORT.json CONFIG.toml"
    exit 2
}
lassign $argv report_path config_path
if {[catch {json::json2dict [slurp $report_path]} report]} {
    puts stderr "cannot read $report_path: $report"
    exit 1
}
if {![dict exists $report checks spec items]} {
    puts stderr "$report_path holds no spec check"
    exit 1
}

# CONFIGURATION
# corners in their order, and each row's figure, limits and corners
set corners {}
set rows {}
set section ""
foreach line [split [slurp $config_path] \n] {
    if {[regexp {^\[\[(\w+)\]\]} $line -> section]} {
        if {$section eq "spec"} { lappend rows [dict create corners {}] }
        continue
    }
    if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} continue
    set value [string trim $value "\" "]
    if {$section eq "corner" && $key eq "name"} {
        lappend corners $value
    } elseif {$section eq "spec" && $key in {name figure min max unit}} {
        lset rows end [dict replace [lindex $rows end] $key $value]
    } elseif {$section eq "spec" && $key eq "corners"} {
        lset rows end [dict replace [lindex $rows end] corners [regexp -all -inline {[\w.]+} $value]]
    }
}
if {[llength $corners] == 0 || [llength $rows] == 0} {
    puts stderr "$config_path: no corners or no rows"
    exit 1
}

# VALUES AND VERDICTS
set values [dict create]
set csv [file join [file dirname $report_path] spec values.csv]
if {[file exists $csv]} {
    foreach line [lrange [split [string trim [slurp $csv]] \n] 1 end] {
        lassign [split $line ,] row where value
        dict set values $row $where $value
    }
}
set verdicts [dict create]
foreach item [dict get $report checks spec items] {
    dict set verdicts [dict get $item name] [dict get $item status]
}

# TABLE
set header [list block bench row {*}$corners limit result]
set lines [list $header]
set counts [dict create met 0 missed 0 stopped 0]
foreach row $rows {
    set name [dict get $row name]
    set bench [lindex [split [dict get $row figure] .] 0]
    set cells {}
    foreach corner $corners {
        if {[llength [dict get $row corners]] && $corner ni [dict get $row corners]} {
            lappend cells -
            continue
        }
        if {[dict exists $values $name $corner]} {
            lappend cells [format %.4g [dict get $values $name $corner]]
            continue
        }
        # no value: either the bench gave nothing there, or this figure is missing
        set ran 0
        foreach other $rows {
            if {[string match $bench.* [dict get $other figure]]
                && [dict exists $values [dict get $other name] $corner]} {
                set ran 1
            }
        }
        lappend cells [expr {$ran ? "missing" : "stopped"}]
    }
    set limit {}
    if {[dict exists $row min]} { lappend limit ">= [dict get $row min]" }
    if {[dict exists $row max]} { lappend limit "<= [dict get $row max]" }
    set limit [join $limit ", "]
    if {[dict exists $row unit]} { append limit " [dict get $row unit]" }
    set verdict [expr {[dict exists $verdicts $name] ? [dict get $verdicts $name] : "absent"}]
    switch -- $verdict {
        pass { set result met }
        fail { set result missed }
        default { set result stopped }
    }
    if {$result eq "met" && ("stopped" in $cells || "missing" in $cells)} {
        set result stopped
    }
    dict incr counts $result
    set block [expr {[dict exists $blocks $bench] ? [dict get $blocks $bench] : "?"}]
    lappend lines [list $block $bench $name {*}$cells $limit $result]
}

set widths {}
foreach column [lindex $lines 0] { lappend widths 0 }
foreach line $lines {
    set k 0
    foreach cell $line {
        lset widths $k [expr {max([lindex $widths $k], [string length $cell])}]
        incr k
    }
}
foreach line $lines {
    set out {}
    foreach cell $line width $widths { lappend out [format %-*s $width $cell] }
    puts [string trimright [join $out "  "]]
}
puts "\n[dict get $counts met] met, [dict get $counts missed] missed, [dict get $counts stopped] stopped"
exit [expr {[dict get $counts missed] + [dict get $counts stopped] > 0}]
