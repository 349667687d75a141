#!/usr/bin/env tclsh
# Tests of scripts/vdev_monitor.tcl; the known answers need ngspice and the kit.

set root [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root scripts vdev_monitor.tcl]
set ngrun [file join $root scripts ngrun.tcl]
set cases [file join $root tests cases]
set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set work [file join $tmp vdev_monitor_test_[pid]]
file mkdir $work

source [file join $root tests checks.tcl]

# generator call, as {status stdout stderr}
proc generate {args} {
    global generator work
    set errors [file join $work stderr.txt]
    set status 0
    if {[catch {exec tclsh $generator {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    return [list $status $output $message]
}

# bench run, returns vdev_max or an empty string
proc measure {name file cell fragment sources {tstart 0}} {
    global ngrun work cases
    set deck [file join $work $name.sp]
    set channel [open $deck w]
    puts $channel "vdev monitor test $name"
    puts $channel ".lib cornerMOShv.lib mos_tt"
    puts $channel ".lib cornerRES.lib res_typ"
    puts $channel ".lib cornerCAP.lib cap_typ"
    puts $channel ".lib cornerDIO.lib dio_tt"
    puts $channel ".include [file join $cases $file]"
    puts $channel ".include $fragment"
    puts $channel ".param tstart=$tstart"
    set nodes {}
    foreach {node value} $sources {
        puts $channel "V$node $node 0 $value"
        lappend nodes $node
    }
    puts $channel "xdut $nodes $cell"
    puts $channel ".tran 0.1n 2n"
    puts $channel ".control"
    puts $channel "quit"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    catch {exec tclsh $ngrun $deck [file join $work run_$name]} log
    if {[regexp {vdev_max = (\S+)} $log -> value]} {
        return $value
    }
    puts "  ngrun output: $log"
    return ""
}

proc write_fragment {name text} {
    global work
    set path [file join $work $name.inc]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected} {
    expr {$value ne "" && abs($value - $expected) <= 1e-3}
}

# flat netlist, known answer
lassign [generate [file join $cases vdev_flat.spice] mon_flat xdut vp vq vm] status flat message
check "flat: generator exits 0" {$status == 0} $message
check "flat: 14 node pairs" {[string match "*: 14 node pairs, 14 devices*" $flat]}
check "flat: ports map to bench nodes" {[string first "v(vp)" $flat] >= 0 && [string first "v(xdut.p)" $flat] < 0}
check "flat: ground pair needs no v(0)" {[string first "v(0)" $flat] < 0}
set flat_value [measure flat vdev_flat.spice mon_flat [write_fragment flat $flat] {vp 3.0 vq 0.5 vm -1.0}]
check "flat: vdev_max 3.5 V" {[near $flat_value 3.5]} "got '$flat_value'"

# same devices, other order
lassign [generate [file join $cases vdev_flat_reversed.spice] mon_flat xdut vp vq vm] status reversed message
check "reversed: generator exits 0" {$status == 0} $message
check "reversed: same fragment" {$reversed eq $flat}
set reversed_value [measure reversed vdev_flat_reversed.spice mon_flat [write_fragment reversed $reversed] {vp 3.0 vq 0.5 vm -1.0}]
check "reversed: same vdev_max" {$reversed_value ne "" && $flat_value ne "" && abs($reversed_value - $flat_value) < 1e-6} "got '$reversed_value'"

# three levels in three files, default bench nodes
lassign [generate [file join $cases vdev_hier.spice] mon_hier xdut] status hier message
check "hier: generator exits 0" {$status == 0} $message
check "hier: 9 node pairs" {[string match "*: 9 node pairs, 9 devices*" $hier]}
check "hier: inner node names" {[string first "v(xdut.x1.xa.hi)" $hier] >= 0 && [string first "v(xdut.x1.n9)" $hier] >= 0}
set hier_value [measure hier vdev_hier.spice mon_hier [write_fragment hier $hier] {p 3.2 q 0.5 m -0.6}]
check "hier: vdev_max 3.325 V" {[near $hier_value 3.325]} "got '$hier_value'"

# a 5 V spike before tstart is left out, the same spike after it is not
set spike "pwl(0 0 0.2n 5 0.4n 0 2n 0)"
set early [measure early vdev_flat.spice mon_flat [write_fragment early $flat] [list vp $spike vq 0.5 vm 0] 1n]
check "window: spike before tstart left out" {[near $early 0.5]} "got '$early'"
set late [measure late vdev_flat.spice mon_flat [write_fragment late $flat] [list vp $spike vq 0.5 vm 0] 0]
check "window: spike after tstart counted" {[near $late 5.0]} "got '$late'"

# the figure is post-processing only: nothing is added to the circuit
check "no behavioural sources" {![regexp -line {^[bB]} $flat]}
check "one run in one control block" {[regexp -all -line {^run$} $flat] == 1 && [regexp -all -line {^\.control$} $flat] == 1}
check "every pair in the answer" {[regexp -all -line {^let vdev_all\[} $flat] == 14}

# failures
lassign [generate [file join $cases vdev_nowhere.spice] mon_flat xdut] status - message
check "missing file: non-zero exit" {$status != 0}
check "missing file: message" {[string match "*vdev_nowhere.spice*" $message]} $message

lassign [generate [file join $cases vdev_missing_include.spice] mon_include xdut] status - message
check "missing include: non-zero exit" {$status != 0}
check "missing include: message" {[string match "*nowhere.spice not found*" $message]} $message

lassign [generate [file join $cases vdev_missing_cell.spice] mon_missing xdut] status - message
check "missing subcircuit: non-zero exit" {$status != 0}
check "missing subcircuit: message" {[string match "*mon_nowhere*not defined*" $message]} $message

lassign [generate [file join $cases vdev_flat.spice] mon_other xdut] status - message
check "missing top cell: non-zero exit" {$status != 0}
check "missing top cell: message" {[string match "*mon_other is not defined*" $message]} $message

lassign [generate [file join $cases vdev_garbled.spice] mon_garbled xdut] status - message
check "garbled device: non-zero exit" {$status != 0}
check "garbled device: message" {[string match "*vdev_garbled.spice:3:*xm1*expected 4*" $message]} $message

lassign [generate [file join $cases vdev_flat.spice] mon_flat xdut vp vq] status - message
check "bench node count: non-zero exit" {$status != 0}
check "bench node count: message" {[string match "*3 ports*2 bench nodes*" $message]} $message

# a bench that runs its own analysis first gets a fragment without run
lassign [generate -ran [file join $cases vdev_flat.spice] mon_flat xdut vp vq vm] status after message
check "-ran: exit 0" {$status == 0} $message
check "-ran: no run command" {![regexp -line {^run$} $after]} $after
check "plain: one run command" {[regexp -all -line {^run$} $flat] == 1}
check "-ran: the same figure lines" {[string map [list "\nrun\n" "\n"] $flat] eq $after}

# an extracted netlist in place of a cell's schematic, its capacitors left out
set extracted_mid [file join $cases vdev_extracted_mid.spice]
lassign [generate -extracted mon_mid=$extracted_mid [file join $cases vdev_hier.spice] mon_hier xdut] status swapped message
check "extracted: generator exits 0" {$status == 0} $message
check "extracted: the extracted cell's nets" {[string first "v(xdut.x1.a_hi)" $swapped] >= 0 && [string first "v(xdut.x1.n9)" $swapped] < 0} $swapped
check "extracted: wiring capacitors left out" {[string first "q_far" $swapped] < 0 && [string match "*2 wiring capacitors*" $swapped]} $swapped
check "extracted: 6 node pairs" {[string match "*: 6 node pairs, 5 devices*" $swapped]} $swapped
set swapped_value [measure swapped vdev_hier.spice mon_hier [write_fragment swapped $swapped] {p 3.2 q 0.5 m -0.6}]
check "extracted: vdev_max 3.8 V" {[near $swapped_value 3.8]} "got '$swapped_value'"

lassign [generate -extracted mon_mid=[file join $cases vdev_nowhere.spice] [file join $cases vdev_hier.spice] mon_hier xdut] status - message
check "extracted, missing file: non-zero exit" {$status != 0}
check "extracted, missing file: message" {[string match "*vdev_nowhere.spice*" $message]} $message

lassign [generate -extracted mon_other=$extracted_mid [file join $cases vdev_hier.spice] mon_hier xdut] status - message
check "extracted, cell not in file: non-zero exit" {$status != 0}
check "extracted, cell not in file: message" {[string match "*mon_other is not defined in*" $message]} $message

if {$failed == 0} {
    file delete -force $work
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
