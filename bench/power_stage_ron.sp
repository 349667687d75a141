* power_stage_ron: worst 3X path of the power stage alone, from its on-resistances at their node voltages
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param itest=10m
.option klu method=gear reltol=1e-4 rshunt=1e9

* One power stage for each switch, held on at the levels it meets in 3X.
* Port order: ACP ACN VREC N1 N2 GND, then ON_MN1 ON_MN2 ON_MP1 ON_MP2
* ON_MP3 ON_S5 ON_S6 ON_S7.
VR1 r1 0 {vrec}
VN1 n1 0 {vrec/3}
VN2 n2 0 {2*vrec/3}

* low side to GND and high side to VREC
XMN a1 b1 r1 m1 q1 0 r1 0 0 0 0 0 0 0 power_stage
IMN 0 a1 {itest}
XMP a2 b2 r1 m2 q2 0 0 0 r1 0 0 0 0 0 power_stage
IMP a2 0 {itest}

* N1 switches at VREC/3, N2 switch at 2 VREC/3
XMP3 a3 b3 r1 n1 q3 0 0 0 0 0 r1 0 0 0 power_stage
IMP3 0 a3 {itest}
XS5 a4 b4 r1 n1 q4 0 0 0 0 0 0 r1 0 0 power_stage
IS5 b4 0 {itest}
XS6 a5 b5 r1 m5 n2 0 0 0 0 0 0 0 r1 0 power_stage
IS6 0 a5 {itest}

.csparam itest_cs={itest}
.control
op
let ron_mn = v(a1)/itest_cs
let ron_mp = (v(r1)-v(a2))/itest_cs
let ron_mp3 = (v(a3)-v(n1))/itest_cs
let ron_s5 = (v(n1)-v(b4))/itest_cs
let ron_s6 = (v(a5)-v(n2))/itest_cs
let path_3x_ohm = ron_mn + ron_mp3
if ron_s5 + ron_s6 gt path_3x_ohm
  let path_3x_ohm = ron_s5 + ron_s6
end
if ron_s6 + ron_mp gt path_3x_ohm
  let path_3x_ohm = ron_s6 + ron_mp
end
print ron_mn ron_mp ron_mp3 ron_s5 ron_s6
print path_3x_ohm
quit
.endc
.end
