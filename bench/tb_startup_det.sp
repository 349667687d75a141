* startup_det: rising and falling thresholds, idle current
.include ../ip/startup_det.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.option method=gear reltol=1e-4

* slow triangle so the thresholds read as DC values
vsup vdda 0 pwl(0 0 300u 3.15 600u 0)
xdet vdda 0 st startup_det
cst st 0 20f

.control
tran 50n 600u
let von = -1
let voff = -1
let tup = -1
let tdn = -1
let t09 = -1
let diff = v(st) - v(vdda)/2

* search from VDDA = 0.9 V on, below that ST and VDDA/2 both sit near zero
meas tran t09 when v(vdda)=0.9 rise=1 > /dev/null
if t09 > 0
  meas tran tup when diff=0 rise=1 from=$&t09 > /dev/null
  meas tran tdn when diff=0 fall=1 from=300u > /dev/null
end
if tup > 0
  meas tran von find v(vdda) at=$&tup > /dev/null
  print von
end
if tdn > 0
  meas tran voff find v(vdda) at=$&tdn > /dev/null
  print voff
end
let iq = -1
meas tran iq avg i(vsup) from=290u to=310u > /dev/null
let idle_ua = -iq*1e6
print idle_ua
quit
.endc
.end
