# Active-diode comparator cmp_n1 layout
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cmp_n1.tcl
# writes build/layout/cmp_n1.gds, which layout/rhigh_layers.py completes.

set cell cmp_n1
set level N1

# N1 strap right of the drops of CXBB
set level_strap_after VN
set level_strap_x {max($vn_x + 1.4, 53.0)}

# CXBT and CXBB split 3:2 like the divider: size and rise above the top track
set cxbt {20 13.6}
set cxbb {16.3 11.75}

# Dividers of five legs, 0.6 of the way to VDDA
set legs 5
set vr_left 5.0
set input_rise 2.4

# Reference units, half of the reference width
set ref_unit 2.04

source layout/cmp_n.tcl
