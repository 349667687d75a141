* Leaf of the speed test hierarchy: 3 MOS and a capacitor
.subckt leaf a b gnd w=1u
XN a b gnd gnd sg13_hv_nmos w={w} l=0.45u
XP a b gnd gnd sg13_hv_pmos w={2*w} l=0.4u
XS a b gnd gnd sg13_lv_nmos w=1u l=0.13u
XC a gnd cap_cmim w=2u l=2u
.ends
