* tb_active_diode: cmp_ad closing Mp1 on low coil currents, share of each half-cycle left to the clamp

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vrec=3.0
.include ../ip/bias.spice
.include ../ip/cmp_ad.spice
.include ../ip/gate_logic.spice
.include ../ip/power_stage.spice
.option method=gear reltol=1e-4

* supplies
VSUP vsup 0 {vrec}
VMDDA vsup vdda 0
VN1 N1 0 1.5
VN2 N2 0 2.0

* bias, from the receiver's own reference
XBIAS vdda 0 bgood ibcmp2 ibcmp3 ibcmp4 ibcmp5 ibclk ibcmp1 ibwin ibduty ibdly bias

* CMP3 and its path to Mp1
* The gate logic passes the comparator to ON_MP1 through a NAND4 and a NOR3.
* Two of its inverter cells stand in for them, without the lockout, so a
* switch that opens early closes again on the clamp and the first opening
* is the figure.
X1 vdda 0 vdda ACP ibcmp3 en out cmp_ad
XG1 out outb vdda 0 gl_inv
XG2 outb on vdda 0 gl_inv wn=1u wp=2u
VEN en 0 {vrec}

* power stage in 1X: ACN held on GND, ACP held on GND in the negative halves
RMN2 vsup on_mn2 1k
XPS ACP ACN vdda N1 N2 0 on_mn1 on_mn2 on off off off off off power_stage
VOFF off 0 0

* coil current
* Half-sine currents at 6.78 MHz into ACP, two cycles of each peak. Mn1
* holds ACP on GND from 10 ns after each falling zero crossing to 5 ns
* before the next rising one.
.param period={1/6.78e6} thalf={0.5/6.78e6}
.param ilow=10m imid=20m tstart=0
.func peak(t) {t < 2*period ? ilow : imid}
BCOIL 0 ACP I=peak(time)*sin(2*pi*6.78e6*time)
.func cycle_time(t) {t - period*floor(t/period)}
BMN1 mn1 0 V=vrec*(cycle_time(time) > thalf + 10n && cycle_time(time) < period - 5n ? 1 : 0)
RMN1 mn1 on_mn1 1k
CMN1 on_mn1 0 20f

.tran 0.05n {4*period}
.save v(ACP) v(vdda) v(on) v(out)
.csparam period={period} thalf={thalf}

* device voltages of the power stage, from scripts/vdev_monitor.tcl; this also runs the analysis
.include ../build/monitor/active_diode_vdev.spice

* First opening of Mp1 in the second cycle of each peak, against the zero
* crossing of the current. The charge of the half-cycle that is left after
* it goes to the clamp, because the gate logic locks the switch out.
.control
let vmid = v(vdda)[0]/2
let k = 1
while k lt 4
  let t_start = k*period
  let t_zero = t_start + thalf
  let t_close = 0
  let t_open = 0
  meas tran t_close when v(on)=vmid rise=1 from=$&t_start to=$&t_zero
  if t_close gt 0
    meas tran t_open when v(on)=vmid fall=1 from=$&t_close to=$&t_zero
    if t_open gt 0
      let left = (1 + cos(pi*(t_open - t_start)/thalf))/2
    else
      let left = 0
    end
  else
    let left = 1
  end
  if k eq 1
    let q_left_10ma = left
    echo "q_left_10ma = $&q_left_10ma"
  end
  if k eq 3
    let q_left_20ma = left
    echo "q_left_20ma = $&q_left_20ma"
  end
  let k = k + 2
end
quit
.endc
.end
