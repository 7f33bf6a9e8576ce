# Print the one .subckt block named by the first argument from an xschem netlist
lassign $argv cell path
set in [open $path]
set keep 0
set found 0
while {[gets $in line] >= 0} {
    if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
        set keep 1
        set found 1
    }
    if {$keep && [string match "*IS MISSING*" $line]} {
        puts stderr "unresolved symbol in $path: $line"
        exit 1
    }
    if {$keep} { puts $line }
    if {$keep && [regexp -nocase {^\.ends} $line]} { set keep 0 }
}
close $in
if {!$found} {
    puts stderr "no subcircuit $cell in $path"
    exit 1
}
