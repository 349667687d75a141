# Extraction of a drawn block from its GDS
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       layout/extract.tcl CELL lvs|c
# "lvs" writes build/layout/CELL_lvs.spice (devices only), "c" writes the
# flat build/layout/CELL_c.spice with the capacitance of every node to
# ground and between nodes, as a subcircuit in the port order of the labels.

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
quit -noprompt
