#!/usr/bin/env tclsh
# Run one ngspice deck by hand in its own folder under build/run, one thread.
# Usage: tclsh scripts/ngrun.tcl ?-param NAME=VALUE ...? ?-rusage? DECK ?FOLDER?

set overrides {}
set rusage 0
while {[string match -* [lindex $argv 0]]} {
    set option [lindex $argv 0]
    if {$option eq "-param" && [llength $argv] > 1} {
        lappend overrides [lindex $argv 1]
        set argv [lrange $argv 2 end]
    } elseif {$option eq "-rusage"} {
        set rusage 1
        set argv [lrange $argv 1 end]
    } else {
        puts stderr "ngrun: unknown option $option"
        exit 2
    }
}
if {[llength $argv] < 1} {
    puts stderr "usage: ngrun.tcl ?-param NAME=VALUE ...? ?-rusage? DECK ?FOLDER?"
    exit 2
}
set deck [file normalize [lindex $argv 0]]
if {![file readable $deck]} {
    puts stderr "ngrun: no deck $deck"
    exit 2
}
set root [file dirname [file dirname [file normalize [info script]]]]
set name [file rootname [file tail $deck]]
set folder [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : "$root/build/run/$name"}]]
file mkdir $folder

# The project's includes are read in, as the sign-off tool reads them, so
# that $ROOT can stand for the checkout in any of them.
proc expand {path root} {
    set in [open $path]
    set text [read $in]
    close $in
    set lines {}
    foreach line [split $text \n] {
        set line [string map [list {${ROOT}} $root {$ROOT} $root] $line]
        if {[regexp -nocase {^\s*\.include\s+['"]?([^'"\s]+)} $line -> target]} {
            set place [file join [file dirname $path] $target]
            if {[file readable $place]} {
                lappend lines "* from $target" [expand $place $root]
                continue
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Overrides go last, where ngspice takes them over the deck's own values,
# and the usage report goes before the deck's first quit.
set text [expand $deck $root]
if {$rusage} {
    set at [string first "\nquit" $text]
    if {$at < 0} {
        puts stderr "ngrun: $deck has no quit to put the usage report before"
        exit 2
    }
    set text "[string range $text 0 $at]rusage all[string range $text $at end]"
}
foreach override $overrides {
    regsub {\n\.end\s*$} $text "\n.param $override\n.end\n" text
}
set out [open $folder/$name.sp w]
puts $out $text
close $out

# kit start-up file, one thread
set in [open $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit]
set init [read $in]
close $in
set out [open $folder/.spiceinit w]
puts $out $init
puts $out "set num_threads=1"
puts $out "set xtrtol=7"
puts $out "set ng_nomodcheck"
close $out

set ::env(PDK) ihp-sg13g2
set start [clock milliseconds]
set status [catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b '$name.sp' > run.log 2>&1"} message]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

set in [open $folder/run.log]
set log [read $in]
close $in
foreach line [split $log \n] {
    if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> key value] && [string is double -strict $value]} {
        puts "$key = $value"
    }
    if {[regexp -nocase {error|too small|failed} $line]} {
        puts "!! $line"
    }
}
puts "ngrun: $name took $seconds s, log in $folder/run.log"
exit [expr {$status ? 1 : 0}]
