#!/usr/bin/env tclsh
# Tests of the MOS count and the usage figures of scripts/speed.tcl.

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases speed]

source [file join $root tests checks.tcl]
source [file join $root scripts speed.tcl]

# hierarchy with includes, continuation lines, parameters and m
array set cells {}
read_cells [file join $cases top.spice] cells
check "MOS count through the hierarchy" {[count_mos top cells] == 9} [count_mos top cells]
check "MOS count of a leaf" {[count_mos leaf cells] == 3}

# known report over 4 simulated microseconds
set lines [usage_figures [read_text [file join $cases usage.log]] 4.0]
check "CPU seconds a microsecond" {[lindex $lines 0] eq "cpu_s_per_us = 20.0"} $lines
check "accepted points a microsecond" {[lindex $lines 1] eq "accepted_per_us = 500"} $lines
check "rejected points a microsecond" {[lindex $lines 2] eq "rejected_per_us = 250"} $lines
check "iterations a point, accepted and rejected" {[lindex $lines 3] eq "iterations_per_point = 4.00"} $lines

# a garbled or empty report, or no simulated time, fails
check "garbled report fails" {[catch {usage_figures [read_text [file join $cases usage_garbled.log]] 4.0}]}
check "empty report fails" {[catch {usage_figures "" 4.0}]}
check "no simulated time fails" {[catch {usage_figures [read_text [file join $cases usage.log]] 0}]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
