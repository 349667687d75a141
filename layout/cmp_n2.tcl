# Active-diode comparator cmp_n2 layout
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cmp_n2.tcl
# writes build/layout/cmp_n2.gds, which layout/rhigh_layers.py completes.

set cell cmp_n2
set level N2

# N2 strap left of the block, first
set level_strap_after ""
set level_strap_x -5.0

# CXBT and CXBB equal, like the divider: size and rise above the top track
set cxbt {18.3 12.75}
set cxbb {18.3 12.75}

# Dividers of four legs, halfway to VDDA, all three ends on the left
set legs 4
set vr_left 8.0
set input_rise -7.0

# Reference units, half of the reference width
set ref_unit 1.96

source layout/cmp_n.tcl
