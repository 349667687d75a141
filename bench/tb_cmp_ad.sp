* tb_cmp_ad: active-diode comparator against VREC, delays, offsets, supply current and device voltage

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vrec=3.0
.include ../ip/cmp_ad.spice
.option method=gear reltol=1e-4

.param per=147.5n
.param tstart=0

* supplies, pins metered separately
VSUP vsup 0 {vrec}
VMDDA vsup vdda 0
VMREC vsup vrec 0

* bias, 2 uA out of VDDA through a PMOS mirror
IBREF bref 0 2u
XMB1 bref bref vsup vsup sg13_hv_pmos w=2u l=2u
XMB2 ibm bref vsup vsup sg13_hv_pmos w=2u l=2u
VMIB ibm ib 0

VEN en 0 PWL(0 0 0.5u 0 0.501u {vrec})

* input sequence
* 0.55 us: 1 V/ns pulse 50 ns after enable
* 1.0 us: three active-diode cycles, fast rise, then the switch current
*         ramps to zero at 2 mA/ns (1 mV/ns across 0.5 Ohm)
* 1.5 us: 1 V/ns rise and fall
* 2.0 us: slow triangle at 30 mV/us for the offsets
.param t1=1.0u t2={1.0u+per} t3={1.0u+2*per}
VIN src 0 PWL(
+ 0 0 0.55u 0 {0.55u+3.3n} {vrec+0.3} 0.58u {vrec+0.3} {0.58u+3.3n} 0
+ {t1} 0 {t1+3.3n} {vrec+0.3} {t1+8.3n} {vrec+0.3} {t1+10.3n} {vrec+0.03}
+ {t1+70.3n} {vrec-0.03} {t1+73.3n} 0
+ {t2} 0 {t2+3.3n} {vrec+0.3} {t2+8.3n} {vrec+0.3} {t2+10.3n} {vrec+0.03}
+ {t2+70.3n} {vrec-0.03} {t2+73.3n} 0
+ {t3} 0 {t3+3.3n} {vrec+0.3} {t3+8.3n} {vrec+0.3} {t3+10.3n} {vrec+0.03}
+ {t3+70.3n} {vrec-0.03} {t3+73.3n} 0
+ 1.5u 0 {1.5u+3.3n} {vrec+0.3} {1.57u} {vrec+0.3} {1.57u+3.3n} 0
+ 2.0u 0 2.01u {vrec-0.02} 2.2u {vrec-0.02} 4.0u {vrec+0.035} 4.2u {vrec+0.035}
+ 6.0u {vrec-0.02} 6.1u {vrec-0.02})
RIN src in 20
CIN in 0 10p

X1 vdda 0 vrec in ib en out cmp_ad
CL out 0 20f

.tran 0.1n 6.1u
.save v(src) i(vmdda) i(vmrec) i(vmib)

* device voltages, from scripts/vdev_monitor.tcl; this also runs the analysis
.include ../build/monitor/cmp_ad_vdev.spice

.control
let vr = v(vrec)[0]
let vmid = v(vdda)[0]/2
let t1 = 1.0e-6
let t2 = 1.1475e-6
let tp = 1.295e-6
let t4 = 1.4425e-6
let ipin = i(vmdda) + i(vmrec) + i(vmib)

* Every measure is reset first, because a failed one keeps its old value.
let tx_en = 0
let to_en = 0
let tx_on = 0
let to_on = 0
let tx_off = 0
let to_off = 0
let tx_ramp = 0
let to_ramp = 0
let tos_on = 0
let tos_off = 0

* turn-on 50 ns after enable
meas tran tx_en when v(in)=vr rise=1 from=0.54u to=0.6u
meas tran to_en when v(out)=vmid rise=1 from=0.54u to=0.6u
let t_on_en = to_en - tx_en

* delays at 1 V/ns
meas tran tx_on when v(in)=vr rise=1 from=1.5u to=1.6u
meas tran to_on when v(out)=vmid rise=1 from=1.5u to=1.6u
meas tran tx_off when v(in)=vr fall=1 from=1.5u to=1.6u
meas tran to_off when v(out)=vmid fall=1 from=1.5u to=1.6u
let t_on = to_on - tx_on
let t_off = to_off - tx_off

* turn-off on the current ramp, negative when OUT falls ahead of zero current
meas tran tx_ramp when v(in)=vr fall=1 from=$&t2 to=$&tp
meas tran to_ramp when v(out)=vmid fall=1 from=$&t2 to=$&tp
let t_ramp = to_ramp - tx_ramp

* three cycles and the fast pulse must give exactly four rising edges
let nt = length(time)
let above = v(out) gt vmid
let after = time ge 0.9e-6
let before = time le 1.6e-6
let up = (above[1,nt-1] gt above[0,nt-2]) * after[1,nt-1] * before[1,nt-1]
let rises = floor(mean(up)*(nt-1) + 0.5)

* offsets on the slow triangle
meas tran tos_on when v(out)=vmid rise=1 from=2.2u to=4.0u
meas tran vin_on find v(in) at=tos_on
meas tran tos_off when v(out)=vmid fall=1 from=4.2u to=6.0u
meas tran vin_off find v(in) at=tos_off
let vos_on = vin_on - vr
let vos_off = vin_off - vr

* supply current at the pins
meas tran idd_off avg ipin from=0.2u to=0.45u
meas tran idd_on avg ipin from=$&t1 to=$&t4
let iq_ua = idd_on*1e6
let iq_ua_off = idd_off*1e6

let found = (tx_en gt 0) * (to_en gt 0) * (tx_on gt 0) * (to_on gt 0) * (tx_off gt 0) * (to_off gt 0) * (tx_ramp gt 0) * (to_ramp gt 0) * (tos_on gt 0) * (tos_off gt 0)
print found
print t_on_en
print t_on
print t_off
print t_ramp
print rises
print vos_on
print vos_off
print iq_ua
print iq_ua_off
quit
.endc
.end
