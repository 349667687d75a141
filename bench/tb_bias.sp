* bias: current and bias-good at the run's VDDA against a copy at 3.0 V
.include ../ip/bias.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
.param vrec=3.0

* supplies ramp at 0.1 V/us, about twice as fast as the passive doubler near 1 V
vsup sup 0 pwl(0 0 {vrec*10u} {vrec})
rsup sup vdda 10
vref refsup 0 pwl(0 0 30u 3.0)
rref refsup vddr 10

xbias vdda 0 bgood ib2 ib3 ib4 ib5 ibclk ib1 ibwin ibduty ibdly bias
xref vddr 0 bgoodr rb2 rb3 rb4 rb5 rbclk rb1 rbwin rbduty rbdly bias

* receiving diodes, the CMP1 output metered
vam ib1 ib1m 0
xl1 ib1m ib1m 0 0 sg13_hv_nmos w=2u l=2u
xl2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=2u
xl3 ib3 ib3 0 0 sg13_hv_nmos w=2u l=2u
xl4 ib4 ib4 0 0 sg13_hv_nmos w=2u l=2u
xl5 ib5 ib5 0 0 sg13_hv_nmos w=2u l=2u
xl6 ibclk ibclk 0 0 sg13_hv_nmos w=2u l=2u
xl7 ibwin ibwin 0 0 sg13_hv_nmos w=2u l=2u
xl8 ibduty ibduty 0 0 sg13_hv_nmos w=2u l=2u
xl9 ibdly ibdly 0 0 sg13_hv_nmos w=2u l=2u
cbg bgood 0 20f

vamr rb1 rb1m 0
xr1 rb1m rb1m 0 0 sg13_hv_nmos w=2u l=2u
xr2 rb2 rb2 0 0 sg13_hv_nmos w=2u l=2u
xr3 rb3 rb3 0 0 sg13_hv_nmos w=2u l=2u
xr4 rb4 rb4 0 0 sg13_hv_nmos w=2u l=2u
xr5 rb5 rb5 0 0 sg13_hv_nmos w=2u l=2u
xr6 rbclk rbclk 0 0 sg13_hv_nmos w=2u l=2u
xr7 rbwin rbwin 0 0 sg13_hv_nmos w=2u l=2u
xr8 rbduty rbduty 0 0 sg13_hv_nmos w=2u l=2u
xr9 rbdly rbdly 0 0 sg13_hv_nmos w=2u l=2u
cbgr bgoodr 0 20f

.control
tran 10n 40u

* currents once both ramps have ended
let iout = -1
let iref = -1
meas tran iout avg i(vam) from=38u to=40u > /dev/null
meas tran iref avg i(vamr) from=38u to=40u > /dev/null
if iout > 0 and iref > 0
  let ibias_ua = iout*1e6
  let ibias_ref_ua = iref*1e6
  let ibias_ratio = iout/iref
  print ibias_ua
  print ibias_ref_ua
  print ibias_ratio
end

* VDDA where bias-good rises, nothing if it never does
let tbg = -1
meas tran tbg when v(bgood)=v(vdda)/2 rise=1 > /dev/null
if tbg > 0
  let bgood_v = -1
  meas tran bgood_v find v(vdda) at=$&tbg > /dev/null
  if bgood_v > 0
    print bgood_v
  end
end
quit
.endc
.end
