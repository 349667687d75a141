* Hierarchy with a known MOS count: 2 + 2 * 3 + 1 = 9
.include leaf.spice

.subckt pair a b gnd
XN1 a b gnd gnd sg13_hv_nmos w=1u l=0.45u
XP1 a b
+ gnd gnd sg13_hv_pmos w=2u l=0.4u ng=2
.ends

.subckt top a b c gnd
XA a b gnd pair
XB b c gnd leaf
XC c a gnd leaf w=3u
XR a gnd gnd rppd w=1u l=10u
XM a c gnd gnd sg13_hv_nmos m=4
.ends
