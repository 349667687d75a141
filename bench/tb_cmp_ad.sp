* tb_cmp_ad: active-diode comparator against VREC, delays, offsets, turn-off after conduction half-cycles, supply current and device voltage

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
* 6.2 us: eight conduction half-cycles as in the receiver (below)
.param t1=1.0u t2={1.0u+per} t3={1.0u+2*per}
VIN step 0 PWL(
+ 0 0 0.55u 0 {0.55u+3.3n} {vrec+0.3} 0.58u {vrec+0.3} {0.58u+3.3n} 0
+ {t1} 0 {t1+3.3n} {vrec+0.3} {t1+8.3n} {vrec+0.3} {t1+10.3n} {vrec+0.03}
+ {t1+70.3n} {vrec-0.03} {t1+73.3n} 0
+ {t2} 0 {t2+3.3n} {vrec+0.3} {t2+8.3n} {vrec+0.3} {t2+10.3n} {vrec+0.03}
+ {t2+70.3n} {vrec-0.03} {t2+73.3n} 0
+ {t3} 0 {t3+3.3n} {vrec+0.3} {t3+8.3n} {vrec+0.3} {t3+10.3n} {vrec+0.03}
+ {t3+70.3n} {vrec-0.03} {t3+73.3n} 0
+ 1.5u 0 {1.5u+3.3n} {vrec+0.3} {1.57u} {vrec+0.3} {1.57u+3.3n} 0
+ 2.0u 0 2.01u {vrec-0.02} 2.2u {vrec-0.02} 4.0u {vrec+0.035} 4.2u {vrec+0.035}
+ 6.0u {vrec-0.02} 6.1u {vrec-0.02} 6.11u 0)

* conduction half-cycles
* Each cycle holds the terminal at GND for a half-cycle, lifts it to VREC in
* 2 ns and adds A sin(pi t/thalf), about 0.7 mV for each mA in the switch.
* It goes on past the zero crossing to 1.3 thalf, as under a late switch,
* and then drops to GND in 2 ns. Four cycles at 20 mA come first, then four
* at 90 mA. A .func that calls another .func fails to parse, so the sources
* nest them.
.param thalf=74n tcycle={2.3*thalf+2n} tlow=6.2u thigh={tlow+4*tcycle}
.param alow=14m ahigh=60m
.func sine_phase(t) {t - tcycle*floor(t/tcycle) - thalf}
.func sine_wave(s, a) {s < 0 ? 0 : s <= 1.3*thalf ? vrec*min(s/2n, 1) + a*sin(pi*s/thalf) : (vrec + a*sin(1.3*pi))*max(1 - (s - 1.3*thalf)/2n, 0)}
BLOW src mid V=time >= tlow && time < thigh ? sine_wave(sine_phase(time - tlow), alow) : 0
BHIGH mid step V=time >= thigh && time < thigh + 4*tcycle ? sine_wave(sine_phase(time - thigh), ahigh) : 0
.csparam thalf={thalf} tcycle={tcycle} tlow={tlow}
RIN src in 20
CIN in 0 10p

X1 vdda 0 vrec in ib en out cmp_ad
CL out 0 20f

.tran 0.1n 7.6u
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

* conduction half-cycles, against the zero crossing of each
* The earliest fall of the low cycles and the latest of the high ones count.
let t_sine_low = 1
let t_sine_high = -1
let sine_switched = 0
let k = 0
while k lt 8
  let t_lift = tlow + k*tcycle + thalf
  let t_zero = t_lift + thalf
  let t_drop = t_lift + 1.3*thalf + 30e-9
  let to_rise = 0
  let to_fall = 0
  meas tran to_rise when v(out)=vmid rise=1 from=$&t_lift to=$&t_zero
  if to_rise gt 0
    let sine_switched = sine_switched + 1
    if k lt 4
      meas tran to_fall when v(out)=vmid fall=1 from=$&to_rise to=$&t_drop
      if to_fall - t_zero lt t_sine_low
        let t_sine_low = to_fall - t_zero
      end
    else
      meas tran to_fall when v(out)=vmid fall=last from=$&to_rise to=$&t_drop
      if to_fall - t_zero gt t_sine_high
        let t_sine_high = to_fall - t_zero
      end
    end
    if to_fall eq 0
      let sine_switched = sine_switched - 1
    end
  end
  let k = k + 1
end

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
* A cycle without an output edge gives no turn-off figure, so the count is
* printed for the rows on the other figures to stand alone.
print sine_switched
if sine_switched lt 8
  echo "tb_cmp_ad: OUT did not switch in every conduction half-cycle"
else
  print t_sine_low
  print t_sine_high
end
quit
.endc
.end
