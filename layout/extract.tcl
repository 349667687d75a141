# Extraction of a drawn block from its GDS
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       layout/extract.tcl CELL lvs|c
# "lvs" writes build/layout/CELL_lvs.spice (devices only), "c" writes the
# flat build/layout/CELL_c.spice with the capacitance of every node to
# ground and between nodes, as a subcircuit in the port order of the labels.

# Merged MOS back to one device of ng fingers, without areas
#
# ext2spice puts the whole diffusion of a node on the first device that it
# visits, and ngspice multiplies that by the device's M. Given w and ng, the
# kit's model computes the areas itself, with the same end and shared strips
# that the generator draws.
proc fold_fingers {path} {
    set file [open $path]
    set lines [split [read -nonewline $file] "\n"]
    close $file
    set folded {}
    foreach line $lines {
        if {[regexp {^(X\S+( \S+){4} sg13_hv_[np]mos) (.*)$} $line -> head -> params]} {
            set values {}
            foreach pair $params {
                lassign [split $pair =] key value
                dict set values [string tolower $key] $value
            }
            set count 1
            if {[dict exists $values m]} {
                set count [dict get $values m]
            }
            if {![regexp {^([0-9.e+-]+)u$} [dict get $values w] -> width]} {
                error "fold_fingers: width [dict get $values w] is not in um: $line"
            }
            set total [format %.10g [expr {$width * $count}]]
            set line "$head w=${total}u l=[dict get $values l] ng=$count"
        }
        lappend folded $line
    }
    set file [open $path w]
    puts $file [join $folded "\n"]
    close $file
}

set cell [lindex $argv end-1]
set mode [lindex $argv end]
cd build/layout
file mkdir extract_$mode
cd extract_$mode
gds read ../$cell.gds
load $cell
extract path .
extract no resistance
if {$mode eq "lvs"} {
    extract no capacitance
    extract no coupling
    extract all
    ext2spice lvs
} else {
    extract all
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice merge conservative
}
ext2spice -o ../${cell}_$mode.spice
if {$mode ne "lvs"} {
    fold_fingers ../${cell}_$mode.spice
}
quit -noprompt
