* cmp_ad: common-gate active-diode comparator against VREC

.subckt cmp_ad VDDA GND VREC IN IB EN OUT

* enable
* Every NMOS source sits on S, so one switch with the full EN swing on its
* gate turns the whole block off. A switch in series with IB starves at
* VDDA 1.4 V (ss, 0 C).
XMEN S EN GND GND sg13_hv_nmos w=4u l=0.45u
XMBD IB IB S GND sg13_hv_nmos w=0.5u l=0.5u

* common-gate pair
XMREF VG VG VREC VREC sg13_hv_pmos w=8u l=0.5u ng=2
XMSEN Y VG IN VREC sg13_hv_pmos w=8u l=0.5u ng=2
* holds VG to VREC against the kick of fast IN edges
XCVG VREC VG cap_cmim w=8u l=8u

* sinks, 16 uA and 17.4 uA
* Two fingers each, as drawn. As single fingers the pair has a 6 to 9 mV
* lower offset, so the schematic would hide that of the layout.
XMKREF VG IB S GND sg13_hv_nmos w=4u l=0.5u ng=2
* 4.36u against 4u: 1.5 to 2.7 mV, so Mp1 holds a 10 mA half-cycle at ff_hot
XMKSEN Y IB S GND sg13_hv_nmos w=4.36u l=0.5u ng=2

* output
* The NAND trips near the top of Y, so a falling Y is caught early. With EN
* low its NMOS stack is open, so a floating Y draws no current.
XMNP1 YB Y VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMNP2 YB EN VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u
XMNN1 YB Y YN GND sg13_hv_nmos w=0.3u l=1u
XMNN2 YN EN GND GND sg13_hv_nmos w=0.5u l=0.45u
XMOP OUT YB VDDA VDDA sg13_hv_pmos w=2u l=0.4u
XMON OUT YB GND GND sg13_hv_nmos w=1u l=0.45u

.ends cmp_ad
