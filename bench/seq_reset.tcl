#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build seq]
file mkdir $work
set image [file join $work seq_reset.vvp]
file delete -force $image

# A failed run must not leave a result line behind, even on stderr.
proc fail {message} {
  regsub -all -line {^unknown_outputs = .*$} $message {(result line dropped)} message
  puts stderr "seq_reset: $message"
  exit 1
}

# COMPILE
if {[catch {exec iverilog -g2012 -Wall -o $image -s seq_reset_tb \
      [file join $root rtl beafil_seq.sv] \
      [file join $root tests seq seq_reset_tb.sv] 2>@1} log]} {
  fail "iverilog failed\n$log"
}

# RUN
# vvp is started from the scratch folder, so any file it writes stays there.
set here [pwd]
cd $work
set status [catch {exec vvp -n $image 2>@1} log]
cd $here
if {$status} {
  fail "vvp failed\n$log"
}

set found [regexp -all -inline -line {^unknown_outputs = ([0-9]+)$} $log]
if {[llength $found] != 2 || [regexp -line {^(FATAL|ERROR)} $log]} {
  fail "no single result line from vvp\n$log"
}
puts "unknown_outputs = [lindex $found 1]"
