* tb_cmp_n1: active-diode comparator against N1, delays, turn-off after conduction half-cycles, offsets, input steering, supply current and device voltage

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vrec=3.0
.param vn1=1.0
.include ../ip/cmp_n1.spice
.option method=gear reltol=1e-4

.param per=147.5n
.param tstart=0

* supplies, pins metered separately
VSUP vsup 0 {vrec}
VMDDA vsup vdda 0
VN1 n1s 0 {vn1}
VMN1 n1s n1 0

* bias, 2 uA out of VDDA through a PMOS mirror
IBREF bref 0 2u
XMB1 bref bref vsup vsup sg13_hv_pmos w=2u l=2u
XMB2 ibm bref vsup vsup sg13_hv_pmos w=2u l=2u
VMIB ibm ib 0

VEN en 0 PWL(0 0 0.5u 0 0.501u {vrec})
* ACP selected, except 1.70 to 1.95 us
VSEL sel 0 PWL(0 {vrec} 1.7u {vrec} 1.701u 0 1.95u 0 1.951u {vrec})

* ACP sequence
* 0.55 us: 1 V/ns pulse 50 ns after enable
* 1.0 us: three active-diode cycles, fast rise, then the switch current
*         ramps to zero at 2 mA/ns (1 mV/ns across 0.5 Ohm)
* 1.5 us: 1 V/ns rise and fall
* 1.8 us: held at VREC while ACN is sensed
* 2.0 us: slow triangle at 30 mV/us for the offsets
.param t1=1.0u t2={1.0u+per} t3={1.0u+2*per}
VACP slow 0 PWL(
+ 0 0 0.55u 0 {0.55u+1.3n} {vn1+0.3} 0.58u {vn1+0.3} {0.58u+1.3n} 0
+ {t1} 0 {t1+1.3n} {vn1+0.3} {t1+6.3n} {vn1+0.3} {t1+8.3n} {vn1+0.03}
+ {t1+68.3n} {vn1-0.03} {t1+69.3n} 0
+ {t2} 0 {t2+1.3n} {vn1+0.3} {t2+6.3n} {vn1+0.3} {t2+8.3n} {vn1+0.03}
+ {t2+68.3n} {vn1-0.03} {t2+69.3n} 0
+ {t3} 0 {t3+1.3n} {vn1+0.3} {t3+6.3n} {vn1+0.3} {t3+8.3n} {vn1+0.03}
+ {t3+68.3n} {vn1-0.03} {t3+69.3n} 0
+ 1.5u 0 {1.5u+1.3n} {vn1+0.3} {1.57u} {vn1+0.3} {1.57u+1.3n} 0
+ 1.8u 0 1.803u {vrec} 1.9u {vrec} 1.903u 0
+ 2.0u 0 2.01u {vn1-0.02} 2.2u {vn1-0.02} 4.0u {vn1+0.035} 4.2u {vn1+0.035}
+ 6.0u {vn1-0.02} 6.1u {vn1-0.02} {6.1u+1.3n} 0)
* 6.2 us: four conduction half-cycles at alow, then four at ahigh. Each
* holds ACP low for a half-period, lifts it to N1 in 2 ns, follows
* N1 + A sin(pi t / th) on below N1 to 1.3 th, which is the reverse
* current of a late switch, and drops it back in 2 ns.
.param th=74n alow=20m ahigh=100m tsine=6.2u tcycle={2.3*th+2n}
BPHASE phase 0 V = (time - {tsine}) - {tcycle}*floor((time - {tsine})/{tcycle}) - {th}
BAMP amp 0 V = time < {tsine + 4*tcycle} ? {alow} : {ahigh}
BSINE srcp slow V = (time < {tsine} || time > {tsine + 8*tcycle}) ? 0 :
+ v(phase) < 0 ? 0 :
+ v(phase) < {1.3*th} ? {vn1}*min(v(phase)/2e-9, 1) + v(amp)*sin(pi*v(phase)/{th}) :
+ v(phase) < {1.3*th + 2n} ? ({vn1} + v(amp)*sin(1.3*pi))*({1.3*th + 2n} - v(phase))/2e-9 : 0
RACP srcp acp 20
CACP acp 0 10p

* ACN sequence, 1 V/ns rise and fall while selected
VACN srcn 0 PWL(0 0 1.75u 0 {1.75u+1.3n} {vn1+0.3} 1.82u {vn1+0.3} {1.82u+1.3n} 0)
RACN srcn acn 20
CACN acn 0 10p

X1 vdda 0 n1 acp acn sel ib en out cmp_n1
CL out 0 20f

.tran 0.1n 7.65u
.csparam sine_half={th} sine_start={tsine} sine_cycle={tcycle}
.save v(src) i(vmdda) i(vmn1) i(vmib) v(sel)

* device voltages, from scripts/vdev_monitor.tcl; this also runs the analysis
.include ../build/monitor/cmp_n1_vdev.spice

.control
let vr = v(vdda)[0]
let vn = v(n1)[0]
let vmid = vr/2
* the level pin counts only while the block draws from it
let ipin = i(vmdda) + i(vmib) + (abs(i(vmn1)) + i(vmn1))/2
let t1 = 1.0e-6
let t2 = 1.1475e-6
let tp = 1.295e-6
let t4 = 1.4425e-6

* Every measure is reset first, because a failed one keeps its old value.
let tx_en = 0
let to_en = 0
let tx_on = 0
let to_on = 0
let tx_off = 0
let to_off = 0
let txn_on = 0
let ton_on = 0
let txn_off = 0
let ton_off = 0
let tx_ramp = 0
let to_ramp = 0
let tos_on = 0
let tos_off = 0

* turn-on 50 ns after enable
meas tran tx_en when v(acp)=vn rise=1 from=0.54u to=0.6u
meas tran to_en when v(out)=vmid rise=1 from=0.54u to=0.6u
let t_on_en = to_en - tx_en

* delays at 1 V/ns, ACP then ACN
meas tran tx_on when v(acp)=vn rise=1 from=1.5u to=1.6u
meas tran to_on when v(out)=vmid rise=1 from=1.5u to=1.6u
meas tran tx_off when v(acp)=vn fall=1 from=1.5u to=1.6u
meas tran to_off when v(out)=vmid fall=1 from=1.5u to=1.6u
let t_on = to_on - tx_on
let t_off = to_off - tx_off
meas tran txn_on when v(acn)=vn rise=1 from=1.7u to=1.95u
meas tran ton_on when v(out)=vmid rise=1 from=1.7u to=1.95u
meas tran txn_off when v(acn)=vn fall=1 from=1.7u to=1.95u
meas tran ton_off when v(out)=vmid fall=1 from=1.7u to=1.95u
let t_on_acn = ton_on - txn_on
let t_off_acn = ton_off - txn_off

* ACP at VREC while ACN is selected must not show
meas tran out_unsel max v(out) from=1.83u to=1.95u

* turn-off on the current ramp, negative when OUT falls ahead of zero current
meas tran tx_ramp when v(acp)=vn fall=1 from=$&t2 to=$&tp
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
meas tran vin_on find v(acp) at=tos_on
meas tran tos_off when v(out)=vmid fall=1 from=4.2u to=6.0u
meas tran vin_off find v(acp) at=tos_off
let vos_on = vin_on - vn
let vos_off = vin_off - vn

* turn-off after each conduction half-cycle, the first OUT fall after its
* rise against ACP falling through N1
let sine_missing = 0
let t_sine_low = 1
let t_sine_high = -1
let k = 0
while k lt 8
  let tc = sine_start + k*sine_cycle
  let tr = tc + sine_half
  let tz = tc + 2*sine_half
  let tx_from = tz - sine_half/2
  let te = tc + sine_cycle + sine_half/2
  let to_up = 0
  let tx_down = 0
  let to_down = 0
  meas tran to_up when v(out)=vmid rise=1 from=$&tr to=$&tz
  if to_up gt 0
    meas tran tx_down when v(acp)=vn fall=1 from=$&tx_from to=$&te
    meas tran to_down when v(out)=vmid fall=1 from=$&to_up to=$&te
  end
  if (to_up gt 0) * (tx_down gt 0) * (to_down gt 0)
    let t_sine = to_down - tx_down
    if (k lt 4) * (t_sine lt t_sine_low)
      let t_sine_low = t_sine
    end
    if (k ge 4) * (t_sine gt t_sine_high)
      let t_sine_high = t_sine
    end
  else
    let sine_missing = sine_missing + 1
  end
  let k = k + 1
end

* supply current at the pins
meas tran idd_off avg ipin from=0.2u to=0.45u
meas tran idd_on avg ipin from=$&t1 to=$&t4
let iq_ua = idd_on*1e6
let iq_ua_off = idd_off*1e6

let found = (tx_en gt 0) * (to_en gt 0) * (tx_on gt 0) * (to_on gt 0) * (tx_off gt 0) * (to_off gt 0) * (txn_on gt 0) * (ton_on gt 0) * (txn_off gt 0) * (ton_off gt 0) * (tx_ramp gt 0) * (to_ramp gt 0) * (tos_on gt 0) * (tos_off gt 0)
print found

print t_on_en
print t_on
print t_off
print t_on_acn
print t_off_acn
print t_ramp
print vos_on
print vos_off
print rises
print out_unsel
print iq_ua
print iq_ua_off
* A cycle without an output edge gives no turn-off figure, so the count is
* printed for the rows on the other figures to stand alone.
print sine_missing
if sine_missing gt 0
  echo "tb_cmp_n1: OUT did not rise and fall in every conduction half-cycle"
else
  print t_sine_low
  print t_sine_high
end
quit
.endc
.end
