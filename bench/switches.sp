* Switches: on-resistance of each path at its node voltages, switching charge
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../ip/power_stage.spice
.param vrec=3.0 vlow=1.4 itest=10m
.option klu method=gear reltol=1e-4 rshunt=1e9

* Each power stage below holds one switch on at the levels it meets in a
* mode, and 10 mA through it gives the on-resistance. Port order: ACP ACN
* VREC N1 N2 GND, then ON_MN1 ON_MN2 ON_MP1 ON_MP2 ON_MP3 ON_S5 ON_S6 ON_S7.
VR1 r1 0 {vrec}

* 1X, low side to GND and high side to VREC
XMN a1 b1 r1 m1 q1 0 r1 0 0 0 0 0 0 0 power_stage
IMN 0 a1 {itest}
XMP a2 b2 r1 m2 q2 0 0 0 r1 0 0 0 0 0 power_stage
IMP a2 0 {itest}

* N1 switches at VREC/2 (2X) and VREC/3 (3X), N2 switch at 2 VREC/3 (3X)
VN2X n2x 0 {vrec/2}
XMP3A a3 b3 r1 n2x q3 0 0 0 0 0 r1 0 0 0 power_stage
IMP3A 0 a3 {itest}
VN3X n3x 0 {vrec/3}
XMP3B a4 b4 r1 n3x q4 0 0 0 0 0 r1 0 0 0 power_stage
IMP3B 0 a4 {itest}
XS5 a6 b6 r1 n3x q6 0 0 0 0 0 0 r1 0 0 power_stage
IS5 b6 0 {itest}
VN23X n23x 0 {2*vrec/3}
XS6 a5 b5 r1 m5 n23x 0 0 0 0 0 0 0 r1 0 power_stage
IS6 0 a5 {itest}

* 2X at the hand-over supply, VREC and VDDA at 1.4 V
VR2 r2 0 {vlow}
VNL nl 0 {vlow/2}
XLMN a7 b7 r2 nl q7 0 r2 0 0 0 0 0 0 0 power_stage
ILMN 0 a7 {itest}
XLMP3 a8 b8 r2 nl q8 0 0 0 0 0 r2 0 0 0 power_stage
ILMP3 0 a8 {itest}
XLMP a9 b9 r2 nl q9 0 0 0 r2 0 0 0 0 0 power_stage
ILMP a9 0 {itest}

* Switching charge of 1X: one low side and one high side a phase, with
* 2 ns between them, terminals free
.param tclk={1/6.78e6}
VRQ rq 0 {vrec}
VPA pa 0 pulse(0 {vrec} 2n 1n 1n {tclk/2-4n} {tclk})
VPB pb 0 pulse(0 {vrec} {tclk/2+2n} 1n 1n {tclk/2-4n} {tclk})
XQ aq bq rq nq qq 0 pb pa pa pb 0 0 0 0 power_stage
RNQ nq 0 1meg
RQQ qq 0 1meg

* Switching charge of 3X over one rotation (bottom, middle, top), levels at
* a third and two thirds of VREC, 2 ns between configurations, no boost
.param t3x={3*tclk} th={tclk/2} ton={tclk/2-4n}
VTR tr 0 {vrec}
VTN1 tn1 0 {vrec/3}
VTN2 tn2 0 {2*vrec/3}
VMN1T tmn1 0 pulse(0 {vrec} {th+2n} 1n 1n {ton} {t3x})
VMN2T tmn2 0 pulse(0 {vrec} 2n 1n 1n {ton} {t3x})
VMP1T tmp1 0 pulse(0 {vrec} {2*tclk+2n} 1n 1n {ton} {t3x})
VMP2T tmp2 0 pulse(0 {vrec} {2*tclk+th+2n} 1n 1n {ton} {t3x})
VS5T ts5 0 pulse(0 {vrec} {th+2n} 1n 1n {tclk-4n} {t3x})
VS7T ts7 0 pulse(0 {vrec} {tclk+th+2n} 1n 1n {tclk-4n} {t3x})
BMP3T tmp3 0 V='v(tmp3a) + v(tmp3b)'
VMP3A tmp3a 0 pulse(0 {vrec} 2n 1n 1n {ton} {t3x})
VMP3B tmp3b 0 pulse(0 {vrec} {tclk+th+2n} 1n 1n {ton} {t3x})
BS6T ts6 0 V='v(ts6a) + v(ts6b)'
VS6A ts6a 0 pulse(0 {vrec} {tclk+2n} 1n 1n {ton} {t3x})
VS6B ts6b 0 pulse(0 {vrec} {2*tclk+th+2n} 1n 1n {ton} {t3x})
XT at bt tr tn1 tn2 0 tmn1 tmn2 tmp1 tmp2 tmp3 ts5 ts6 ts7 power_stage

.csparam itest_cs={itest}
.csparam vrec_cs={vrec}
.csparam tclk_cs={tclk}
.control
op
let ron_mn = v(a1)/itest_cs
let ron_mp = (v(r1)-v(a2))/itest_cs
let ron_mp3_2x = (v(a3)-v(n2x))/itest_cs
let ron_mp3_3x = (v(a4)-v(n3x))/itest_cs
let ron_s5_3x = (v(n3x)-v(b6))/itest_cs
let ron_s6_3x = (v(a5)-v(n23x))/itest_cs
let path_bottom = ron_mn + ron_mp3_3x
let path_middle = ron_s5_3x + ron_s6_3x
let path_top = ron_s6_3x + ron_mp
let path_3x_ohm = path_bottom
if path_middle gt path_3x_ohm
  let path_3x_ohm = path_middle
end
if path_top gt path_3x_ohm
  let path_3x_ohm = path_top
end
let ron_mn_low = v(a7)/itest_cs
let ron_mp3_low = (v(a8)-v(nl))/itest_cs
let ron_mp_low = (v(r2)-v(a9))/itest_cs
let path_2x_low_ohm = ron_mn_low + ron_mp3_low
if ron_mp3_low + ron_mp_low gt path_2x_low_ohm
  let path_2x_low_ohm = ron_mp3_low + ron_mp_low
end
print ron_mn ron_mp ron_mp3_2x ron_mp3_3x ron_s5_3x ron_s6_3x
print path_3x_ohm path_2x_low_ohm ron_mn_low ron_mp3_low ron_mp_low

let t3 = 6*tclk_cs
tran 0.2n $&t3
let t1 = tclk_cs
let t2 = 2*tclk_cs
meas tran charge_1x integ i(vrq) from=$&t1 to=$&t2
let switch_cap_1x_pf = -1e12*charge_1x/vrec_cs
print switch_cap_1x_pf

* second rotation, per cycle
let t4 = 3*tclk_cs
let t5 = 6*tclk_cs
meas tran charge_3x integ i(vtr) from=$&t4 to=$&t5
let switch_cap_3x_pf = -1e12*charge_3x/(3*vrec_cs)
print switch_cap_3x_pf
quit
.endc
.end
