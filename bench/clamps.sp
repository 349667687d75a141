* Clamps: Schottky clamp drop at 20 mA and leakage
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../ip/power_stage.spice
.param vrec=3.0
.option klu method=gear reltol=1e-4 rshunt=1e9
VR1 r1 0 {vrec}

* Clamps of two stages with every switch off, 20 mA past each rail. Port
* order: ACP ACN VREC N1 N2 GND, then ON_MN1 ON_MN2 ON_MP1 ON_MP2 ON_MP3
* ON_S5 ON_S6 ON_S7.
XCLA cla clb r1 m10 q10 0 0 0 0 0 0 0 0 0 power_stage
ICLA cla 0 20m
ICLB 0 clb 20m
XCLC clc cld r1 m11 q11 0 0 0 0 0 0 0 0 0 power_stage
ICLC 0 clc 20m
ICLD cld 0 20m

* One clamp as the power stage draws it (Nx=20, Ny=40: 800 units),
* reverse-biased at VREC
VCR cr 0 {vrec}
XCR 0 cr 0 schottky_nbl1 Nx=20 Ny=40

.control
op
let clamp_drop_v = -v(cla)
if v(clb) - v(r1) gt clamp_drop_v
  let clamp_drop_v = v(clb) - v(r1)
end
if v(clc) - v(r1) gt clamp_drop_v
  let clamp_drop_v = v(clc) - v(r1)
end
if -v(cld) gt clamp_drop_v
  let clamp_drop_v = -v(cld)
end
let clamp_leak_ua = -1e6*i(vcr)
print clamp_drop_v clamp_leak_ua
quit
.endc
.end
