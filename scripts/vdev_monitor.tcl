#!/usr/bin/env tclsh
# Write the ngspice fragment that measures vdev_max of one macro instance.

set usage "usage: vdev_monitor.tcl ?-o FILE? ?-ran? ?-extracted CELL=FILE ...? SPICE TOPCELL INSTANCE ?NODE ...?
  -ran: the bench runs its analysis itself before this fragment, so it has no run command
  -extracted: CELL is taken from the extracted netlist FILE in place of its schematic;
   its capacitors are wiring and no device
  NODE: the bench node of each port of TOPCELL, in port order (default: the port names)"

# terminals of the kit devices, by subcircuit name
array set device_pins {
    sg13_hv_nmos   4
    sg13_hv_pmos   4
    sg13_lv_nmos   4
    sg13_lv_pmos   4
    schottky_nbl1  3
    rhigh          3
    rppd           3
    rsil           3
    cap_cmim       2
}

proc fail {message} {
    puts stderr "vdev_monitor: $message"
    exit 1
}

# file reading
# Comments go before continuation lines are joined, and every line but the
# file name of an include is lowercased.
proc read_lines {path} {
    if {![file readable $path]} {
        return -code error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set result {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set raw [string trimright $raw "\r"]
        if {[regexp {^\s*\*} $raw]} {
            continue
        }
        if {[regexp -nocase {^\s*\.inc(lude)?\s+(.*)$} $raw -> - name]} {
            set name [string trim [regsub {\s[;$].*$} $name ""]]
            lappend result [list $number include [string trim $name "\"'"]]
            continue
        }
        regsub {(^|\s)\$.*$} $raw "" line
        regsub {;.*$} $line "" line
        regsub {//.*$} $line "" line
        set line [string tolower [string trim $line]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0 || [lindex $result end 1] ne "text"} {
                return -code error "$path:$number: continuation without a line"
            }
            lset result end 2 "[lindex $result end 2] [string range $line 1 end]"
            continue
        }
        lappend result [list $number text $line]
    }

    set cleaned {}
    foreach entry $result {
        lassign $entry number kind line
        if {$kind eq "text"} {
            regsub -all {\s*=\s*} $line "=" line
        }
        lappend cleaned [list $number $kind $line]
    }
    return $cleaned
}

# subcircuit collection
proc load_file {path} {
    global cells cell_source globals visited extracted wiring

    set path [file normalize $path]
    if {[info exists visited($path)]} {
        return
    }
    set visited($path) 1
    if {[catch {read_lines $path} lines]} {
        fail $lines
    }

    set current ""
    set skipping 0
    foreach entry $lines {
        lassign $entry number kind line
        set where "[file tail $path]:$number"

        if {$kind eq "include"} {
            set target $line
            if {[file pathtype $target] ne "absolute"} {
                set target [file join [file dirname $path] $target]
            }
            if {![file readable $target]} {
                fail "$where: included file $line not found"
            }
            load_file $target
            continue
        }

        set words [regexp -all -inline {\S+} $line]
        set head [lindex $words 0]
        # a cell that an extracted netlist replaces: its schematic is passed over
        if {$skipping} {
            if {$head eq ".ends"} {
                set skipping 0
            }
            continue
        }
        if {$head eq ".subckt" && [info exists extracted([lindex $words 1])]
            && $extracted([lindex $words 1]) ne $path} {
            set skipping 1
            continue
        }
        switch -glob -- $head {
            .subckt {
                if {$current ne ""} {
                    fail "$where: nested .subckt inside $current"
                }
                set name [lindex $words 1]
                if {$name eq ""} {
                    fail "$where: .subckt without a name"
                }
                if {[info exists cells($name)]} {
                    fail "$where: subcircuit $name defined twice (also $cell_source($name))"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {$word eq "params:" || [string first = $word] >= 0} {
                        break
                    }
                    lappend ports $word
                }
                set current $name
                set cells($name) [list $ports {}]
                set cell_source($name) $where
            }
            .ends {
                if {$current eq ""} {
                    fail "$where: .ends without .subckt"
                }
                set current ""
            }
            .global {
                foreach node [lrange $words 1 end] {
                    set globals($node) 1
                }
            }
            .* {
            }
            default {
                if {$current ne "" && [info exists extracted($current)]
                    && [string index $head 0] eq "c"} {
                    incr wiring
                    continue
                }
                if {$current ne ""} {
                    lassign $cells($current) ports body
                    lappend body [list $where $words]
                    set cells($current) [list $ports $body]
                }
            }
        }
    }
    if {$current ne ""} {
        fail "[file tail $path]: subcircuit $current has no .ends"
    }
}

# node naming
proc node_name {node map prefix} {
    global globals
    if {$node eq "0" || $node eq "gnd"} {
        return 0
    }
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    if {[info exists globals($node)]} {
        return $node
    }
    return $prefix.$node
}

proc check_nodes {where nodes} {
    foreach node $nodes {
        if {![regexp {^[^=(){},]+$} $node]} {
            fail "$where: bad node name '$node'"
        }
    }
}

proc add_device {nodes} {
    global pairs device_count
    incr device_count
    set count [llength $nodes]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set a [lindex $nodes $i]
            set b [lindex $nodes $j]
            if {$a eq $b} {
                continue
            }
            set pairs([lsort [list $a $b]]) 1
        }
    }
}

# hierarchy walk
proc expand {cell map prefix stack} {
    global cells device_pins

    if {[lsearch -exact $stack $cell] >= 0} {
        fail "subcircuit $cell instantiates itself ([join [concat $stack $cell] { > }])"
    }
    lappend stack $cell
    lassign $cells($cell) ports body

    foreach entry $body {
        lassign $entry where words
        set name [lindex $words 0]
        set rest [lrange $words 1 end]
        switch -- [string index $name 0] {
            x {
                set plain {}
                foreach word $rest {
                    if {[string first = $word] < 0} {
                        lappend plain $word
                    }
                }
                if {[llength $plain] < 2} {
                    fail "$where: instance $name has no nodes or no subcircuit"
                }
                set target [lindex $plain end]
                set nodes [lrange $plain 0 end-1]
                check_nodes $where $nodes
                set mapped {}
                foreach node $nodes {
                    lappend mapped [node_name $node $map $prefix]
                }
                if {[info exists device_pins($target)]} {
                    if {[llength $nodes] != $device_pins($target)} {
                        fail "$where: $target instance $name has [llength $nodes] nodes, expected $device_pins($target)"
                    }
                    add_device $mapped
                } elseif {[info exists cells($target)]} {
                    set inner_ports [lindex $cells($target) 0]
                    if {[llength $nodes] != [llength $inner_ports]} {
                        fail "$where: instance $name of $target has [llength $nodes] nodes, expected [llength $inner_ports]"
                    }
                    set inner_map [dict create]
                    foreach port $inner_ports node $mapped {
                        dict set inner_map $port $node
                    }
                    expand $target $inner_map $prefix.$name $stack
                } else {
                    fail "$where: subcircuit $target of instance $name is not defined"
                }
            }
            r - c - d {
                if {[llength $rest] < 3} {
                    fail "$where: element $name needs two nodes and a value or model"
                }
                set nodes [lrange $rest 0 1]
                check_nodes $where $nodes
                add_device [list [node_name [lindex $nodes 0] $map $prefix] \
                                 [node_name [lindex $nodes 1] $map $prefix]]
            }
            a {
                # XSPICE bridges and the co-simulated controller: core logic,
                # whose pins are loaded by plain capacitors
            }
            default {
                fail "$where: element $name is not a kit device, R, C, D or XSPICE bridge"
            }
        }
    }
}

# fragment text
proc term {pair} {
    lassign $pair a b
    if {$a eq "0"} {
        return "abs(v($b))"
    }
    return "abs(v($a)-v($b))"
}

# command line
set output ""
set ran 0
set extracted_files {}
while {[string match -* [lindex $argv 0]]} {
    set option [lindex $argv 0]
    set value [lindex $argv 1]
    set argv [lrange $argv 2 end]
    switch -- $option {
        -o {
            set output $value
        }
        -ran {
            set ran 1
            set argv [linsert $argv 0 $value]
        }
        -extracted {
            if {![regexp {^([^=]+)=(.+)$} $value -> cell file]} {
                puts stderr $usage
                exit 2
            }
            lappend extracted_files [string tolower $cell] $file
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
}
if {[llength $argv] < 3} {
    puts stderr $usage
    exit 2
}
lassign $argv spice top instance
set top [string tolower $top]
set instance [string tolower $instance]
set bench_nodes [string tolower [lrange $argv 3 end]]

array set cells {}
array set globals {}
array set extracted {}
set device_count 0
set wiring 0
foreach {cell file} $extracted_files {
    if {![file readable $file]} {
        fail "cannot read $file"
    }
    set extracted($cell) [file normalize $file]
}
foreach {cell file} $extracted_files {
    load_file $file
    if {![info exists cells($cell)]} {
        fail "subcircuit $cell is not defined in $file"
    }
}
if {![file readable $spice]} {
    fail "cannot read $spice"
}
load_file $spice
if {![info exists cells($top)]} {
    fail "subcircuit $top is not defined in $spice or its includes"
}

# top ports to bench nodes
set top_ports [lindex $cells($top) 0]
if {[llength $bench_nodes] == 0} {
    set bench_nodes $top_ports
}
if {[llength $bench_nodes] != [llength $top_ports]} {
    fail "$top has [llength $top_ports] ports ($top_ports), [llength $bench_nodes] bench nodes given"
}
set top_map [dict create]
foreach port $top_ports node $bench_nodes {
    if {$node eq "gnd"} {
        set node 0
    }
    dict set top_map $port $node
}

expand $top $top_map $instance {}

set pair_list [lsort [array names pairs]]
if {[llength $pair_list] == 0} {
    fail "$top holds no device with two distinct nodes"
}

# post-processing block
# The figure is taken from the saved node voltages after the run, so it adds
# nothing to the simulation itself. Behavioural sources on every pair had
# cost 75% more time a Newton iteration on the whole receiver.
set nodes {}
foreach pair $pair_list {
    foreach node $pair {
        if {$node ne "0"} {
            set seen($node) 1
        }
    }
}
set nodes [lsort [array names seen]]

set lines {}
lappend lines "* vdev_max of $instance ($top): [llength $pair_list] node pairs, $device_count devices"
foreach {cell file} $extracted_files {
    lappend lines "* $cell from the extracted netlist $file"
}
if {$wiring > 0} {
    lappend lines "* $wiring wiring capacitors of the extracted netlists left out"
}
lappend lines "* Written by scripts/vdev_monitor.tcl; the bench defines tstart and ends with quit."
lappend lines ".csparam vdev_tstart=\{tstart\}"
for {set i 0} {$i < [llength $nodes]} {incr i 8} {
    set group {}
    foreach node [lrange $nodes $i [expr {$i + 7}]] {
        lappend group "v($node)"
    }
    lappend lines ".save [join $group { }]"
}
lappend lines ".control"
if {!$ran} {
    lappend lines "run"
}
lappend lines "let vdev_on = time ge vdev_tstart"
lappend lines "let vdev_all = vector([llength $pair_list])*0"
set index 0
set pair_lines {}
foreach pair $pair_list {
    lappend pair_lines "* pair $index: [term $pair]"
    lappend lines "let vdev_all\[$index\] = vecmax([term $pair]*vdev_on)"
    incr index
}
lappend lines "let vdev_max = vecmax(vdev_all)"
lappend lines "echo \"vdev_max = \$&vdev_max\""
# where it was, for reading: the pair behind the index is a comment line of this file
lappend lines "let vdev_index = 0"
lappend lines "let vdev_worst = 0"
lappend lines "while vdev_index < length(vdev_all)"
lappend lines "  if vdev_all\[vdev_index\] ge vdev_max"
lappend lines "    let vdev_worst = vdev_index"
lappend lines "  end"
lappend lines "  let vdev_index = vdev_index + 1"
lappend lines "end"
lappend lines "echo \"vdev_max is pair \$&vdev_worst of the monitor\""
lappend lines ".endc"
set lines [concat $lines $pair_lines]

set text [join $lines \n]\n
if {$output eq ""} {
    puts -nonewline $text
} else {
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}
