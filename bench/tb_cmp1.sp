* cmp1: threshold, delay, idle current and the level at the run's supply
.include ../ip/cmp1.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
.param vrec=3.0

vref ref 0 1.2
rref ref vref 10k

* threshold: VREC and VDDA together on a slow triangle
vrec1 rec1 0 pwl(0 2.9 100u 3.1 200u 2.9)
ib1 rec1 ib1 2u
x1 rec1 0 rec1 vref ib1 out1 cmp1
cl1 out1 0 20f

* delay: VREC steps of 50 mV either side of 3.0 V at a fixed VDDA
vdda2 vdda2 0 3.0
vrec2 rec2 0 pwl(0 3.05 100u 3.05 100.001u 2.95 150u 2.95 150.001u 3.05)
vib vib 0 3.0
ib2 vib ib2 2u
x2 vdda2 0 rec2 vref ib2 out2 cmp1
cl2 out2 0 20f

* the run's supply on VREC and VDDA together, 1.4 V for the hand-over
vrail rail3 0 {vrec}
ib3 rail3 ib3 2u
x3 rail3 0 rail3 vref ib3 out3 cmp1
cl3 out3 0 20f

.control
tran 5n 200u
let vth_rise = -1
let vth_fall = -1
let ton = -1
let toff = -1
let thi = -1
let tlo = -1
let half1 = v(out1) - v(rec1)/2
meas tran thi when half1=0 fall=1 > /dev/null
meas tran tlo when half1=0 rise=1 > /dev/null
if thi > 0
  meas tran vth_rise find v(rec1) at=$&thi > /dev/null
  print vth_rise
end
if tlo > 0
  meas tran vth_fall find v(rec1) at=$&tlo > /dev/null
  print vth_fall
end
meas tran ton when v(out2)=1.5 rise=1 from=100u > /dev/null
meas tran toff when v(out2)=1.5 fall=1 from=150u > /dev/null
if ton > 100u
  let t_on_ns = (ton - 100.0005u)*1e9
  print t_on_ns
end
if toff > 150u
  let t_off_ns = (toff - 150.0005u)*1e9
  print t_off_ns
end
let iq = -1
let ir = -1
meas tran iq avg i(vdda2) from=140u to=150u > /dev/null
meas tran ir avg i(vrec2) from=90u to=100u > /dev/null
let idle_ua = -(iq + ir)*1e6
print idle_ua

* OUT3 must be a full logic level on the side of 3.0 V that the run's VREC is on
* Within 50 mV of the threshold no side is expected, and nothing is printed.
let vr = v(rail3)[0]
let out_level = -1
meas tran out_level avg v(out3) from=190u to=200u > /dev/null
if out_level > -0.5
  let out_frac = out_level/vr
  print out_frac
  if vr < 2.95
    let wrong_outputs = out_frac lt 0.9
    print wrong_outputs
  end
  if vr > 3.05
    let wrong_outputs = out_frac gt 0.1
    print wrong_outputs
  end
end
quit
.endc
.end
