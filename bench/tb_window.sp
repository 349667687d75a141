* window: both thresholds, delays, idle current and the levels at the run's supply
.include ../ip/window.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
.param vrec=3.0

vref ref 0 1.2
rref ref vref 10k

* thresholds: VREC and VDDA together on a slow triangle
vrec1 rec1 0 pwl(0 2.85 200u 3.15 400u 2.85)
ib1 rec1 ib1 2u
x1 rec1 0 rec1 vref ib1 hi1 lo1 window
ch1 hi1 0 20f
cl1 lo1 0 20f

* delay: VREC steps 50 mV across each threshold at a fixed VDDA
vdda2 vdda2 0 3.0
vrec2 rec2 0 pwl(0 3.03 100u 3.03 100.001u 3.13 150u 3.13 150.001u 3.03 200u 3.03
+ 200.001u 2.87 250u 2.87 250.001u 2.97)
vib vib 0 3.0
ib2 vib ib2 2u
x2 vdda2 0 rec2 vref ib2 hi2 lo2 window
ch2 hi2 0 20f
cl2 lo2 0 20f

* the run's supply on VREC and VDDA together, 1.4 V for the hand-over
vrail rail3 0 {vrec}
ib3 rail3 ib3 2u
x3 rail3 0 rail3 vref ib3 hi3 lo3 window
ch3 hi3 0 20f
cl3 lo3 0 20f

.control
tran 5n 400u
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let dhi = v(hi1) - v(rec1)/2
let dlo = v(lo1) - v(rec1)/2
meas tran t1 when dhi=0 rise=1 > /dev/null
meas tran t2 when dhi=0 fall=1 > /dev/null
meas tran t3 when dlo=0 fall=1 > /dev/null
meas tran t4 when dlo=0 rise=1 > /dev/null
if t1 > 0
  meas tran vhi_rise find v(rec1) at=$&t1 > /dev/null
  print vhi_rise
end
if t2 > 0
  meas tran vhi_fall find v(rec1) at=$&t2 > /dev/null
  print vhi_fall
end
if t3 > 0
  meas tran vlo_rise find v(rec1) at=$&t3 > /dev/null
  print vlo_rise
end
if t4 > 0
  meas tran vlo_fall find v(rec1) at=$&t4 > /dev/null
  print vlo_fall
end

let s1 = -1
let s2 = -1
let s3 = -1
let s4 = -1
meas tran s1 when v(hi2)=1.5 rise=1 from=100u > /dev/null
meas tran s2 when v(hi2)=1.5 fall=1 from=150u > /dev/null
meas tran s3 when v(lo2)=1.5 rise=1 from=200u > /dev/null
meas tran s4 when v(lo2)=1.5 fall=1 from=250u > /dev/null
if s1 > 100u
  let hi_on_ns = (s1 - 100.0005u)*1e9
  print hi_on_ns
end
if s2 > 150u
  let hi_off_ns = (s2 - 150.0005u)*1e9
  print hi_off_ns
end
if s3 > 200u
  let lo_on_ns = (s3 - 200.0005u)*1e9
  print lo_on_ns
end
if s4 > 250u
  let lo_off_ns = (s4 - 250.0005u)*1e9
  print lo_off_ns
end

let iq = -1
let ir = -1
meas tran iq avg i(vdda2) from=140u to=150u > /dev/null
meas tran ir avg i(vrec2) from=90u to=100u > /dev/null
let idle_ua = -(iq + ir)*1e6
print idle_ua

* HI3 and LO3 must be full logic levels on the sides of 3.08 and 2.92 V that the
* run's VREC is on. Within 50 mV of a threshold that output is not counted.
let vr = v(rail3)[0]
let hi_level = -1
let lo_level = -1
meas tran hi_level avg v(hi3) from=390u to=400u > /dev/null
meas tran lo_level avg v(lo3) from=390u to=400u > /dev/null
if hi_level > -0.5 and lo_level > -0.5
  let hi_frac = hi_level/vr
  let lo_frac = lo_level/vr
  print hi_frac
  print lo_frac
  let wrong_outputs = 0
  if vr > 3.13
    let wrong_outputs = wrong_outputs + (hi_frac lt 0.9)
  end
  if vr < 3.03
    let wrong_outputs = wrong_outputs + (hi_frac gt 0.1)
  end
  if vr < 2.87
    let wrong_outputs = wrong_outputs + (lo_frac lt 0.9)
  end
  if vr > 2.97
    let wrong_outputs = wrong_outputs + (lo_frac gt 0.1)
  end
  print wrong_outputs
end
quit
.endc
.end
