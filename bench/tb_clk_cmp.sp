* tb_clk_cmp: clock comparator on the series-tuned coil with a Schottky bridge

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include ../ip/clk_cmp.spice
.option method=gear reltol=1e-4

.param vrec=3.0
.param amp=2.2
.param freq=6.78meg
.param tstart=0.1u
* the bias block gives 2.02, 1.66 and 2.58 uA at tt, ss_cold and ff_hot
.param ibias=2u

* supply and bias, block pins metered
VSUP vsup 0 {vrec}
VMDDA vsup vdda 0
VMDDA2 vsup vdda2 0
IBREF bref 0 {ibias}
XMB1 bref bref vsup vsup sg13_hv_pmos w=2u l=2u
XMB2 ibm1 bref vsup vsup sg13_hv_pmos w=2u l=2u
XMB3 ib2 bref vsup vsup sg13_hv_pmos w=2u l=2u
VMIB ibm1 ib1 0

* coil, EMF in series with 1.42 Ohm, 1 uH and 551 pF
* At 2.2 V and VREC 3.0 V the bridge does not conduct, so the terminals carry
* a clean sine. An amp of 4.5 makes the bridge conduct and the coil ring.
VEMF emf acn SIN(0 {amp} {freq})
RCOIL emf c1 1.42
LCOIL c1 c2 1u
CTUNE c2 acp 551p

* bridge onto the pre-charged rail
XDP1 acp rail 0 schottky_nbl1 Nx=200
XDN1 acn rail 0 schottky_nbl1 Nx=200
XDP0 0 acp 0 schottky_nbl1 Nx=200
XDN0 0 acn 0 schottky_nbl1 Nx=200
CRAIL rail 0 220n
ILOAD rail 0 3m
.ic v(rail)={vrec}

X1 vdda 0 acp acn ib1 clk clk_cmp
CL1 clk 0 50f

* second comparator on a source, 0.5 V either side of half of VREC
* 0.3 us: a rising step that falls back 10 ns later, so CLK2 falls when
*         the blanking after its rising edge ends
* 0.7 us: the same for a falling step
* 1.0 us: 150 ns of 40 MHz ringing across zero
* 1.25 us: ramps at 1 mV/ns up and down for the hysteresis
.param vlo={vrec/2-0.5} vhi={vrec/2+0.5} vrlo={vrec/2-0.2} vrhi={vrec/2+0.2}
VBN bn 0 {vrec/2}
RBN bn acn2 50
CBN acn2 0 10p
VBP bp 0 PWL(0 {vlo} 0.3u {vlo} 0.301u {vhi} 0.311u {vhi} 0.312u {vlo}
+ 0.5u {vlo} 0.501u {vhi} 0.7u {vhi} 0.701u {vlo} 0.711u {vlo} 0.712u {vhi}
+ 0.9u {vhi} 0.901u {vlo}
+ 1.0u {vlo} 1.001u {vhi} 1.0125u {vhi} 1.0135u {vlo} 1.025u {vlo} 1.026u {vhi} 1.0375u {vhi} 1.0385u {vlo}
+ 1.05u {vlo} 1.051u {vhi} 1.0625u {vhi} 1.0635u {vlo} 1.075u {vlo} 1.076u {vhi} 1.0875u {vhi} 1.0885u {vlo}
+ 1.1u {vlo} 1.101u {vhi} 1.1125u {vhi} 1.1135u {vlo} 1.125u {vlo} 1.126u {vhi} 1.1375u {vhi} 1.1385u {vlo}
+ 1.2u {vlo} 1.25u {vrlo} 1.65u {vrhi} 1.7u {vrhi} 2.1u {vrlo})
RBP bp acp2 50
CBP acp2 0 10p
X2 vdda2 0 acp2 acn2 ib2 clk2 clk_cmp
CL2 clk2 0 50f

* third comparator at the end of a half-cycle
* The active high side has opened at zero current and the coil current
* reverses at 7 mA/ns, which is omega times 170 mA of tank current. It first
* slews the free terminal from VREC through the held one, then grows into the
* Schottky clamp at GND until the held side takes over 30 ns later. The held
* side is 0.6 Ohm to GND, and each terminal carries 20 pF of switch drains.
* Half-cycles of 73.7 ns follow each other, so the blanking timers are only
* half a cycle past their last edge, as in the receiver.
* e1: ACP is free and falls (CLK3 falls, timers long released)
* e2: ACN is free and falls (CLK3 rises)
* e3: ACP is free and falls (CLK3 falls)
.param islew=7e6 thalf=73.7n e1=0.3u e2={e1+thalf} e3={e1+2*thalf}
VHIGHP hpc 0 PWL(0 1 {e1} 1 {e1+0.1n} 0 {e2+31n} 0 {e2+31.1n} 1 {e3} 1 {e3+0.1n} 0)
VLOWP lpc 0 PWL(0 0 {e1+31n} 0 {e1+31.1n} 1 {e2+31n} 1 {e2+31.1n} 0 {e3+31n} 0 {e3+31.1n} 1)
VHIGHN hnc 0 PWL(0 0 {e1+31n} 0 {e1+31.1n} 1 {e2} 1 {e2+0.1n} 0)
VLOWN lnc 0 PWL(0 1 {e1+31n} 1 {e1+31.1n} 0 {e2+31n} 0 {e2+31.1n} 1)
SHIGHP vsup acp3 hpc 0 swhigh
SLOWP acp3 0 lpc 0 swlow
SHIGHN vsup acn3 hnc 0 swhigh
SLOWN acn3 0 lnc 0 swlow
.model swhigh sw vt=0.5 vh=0.1 ron=1 roff=1e9
.model swlow sw vt=0.5 vh=0.1 ron=0.6 roff=1e9
ICOILP acp3 acn3 PWL(0 0 {e1} 0 {e1+30n} {islew*30n} {e1+30.5n} 0 {e3} 0 {e3+30n} {islew*30n} {e3+30.5n} 0)
ICOILN acn3 acp3 PWL(0 0 {e2} 0 {e2+30n} {islew*30n} {e2+30.5n} 0)
CTERMP acp3 0 20p
CTERMN acn3 0 20p
VCLAMPP 0 clampp 0
VCLAMPN 0 clampn 0
XDLOWP clampp acp3 0 schottky_nbl1 Nx=20 Ny=20
XDLOWN clampn acn3 0 schottky_nbl1 Nx=20 Ny=20
XDHIGHP acp3 vsup 0 schottky_nbl1 Nx=20 Ny=20
XDHIGHN acn3 vsup 0 schottky_nbl1 Nx=20 Ny=20
VMDDA3 vsup vdda3 0
XMB4 ib3 bref vsup vsup sg13_hv_pmos w=2u l=2u
X3 vdda3 0 acp3 acn3 ib3 clk3 clk_cmp
CL3 clk3 0 50f

.tran 0.5n 2.1u
.save v(acp) v(acn) v(clk) v(acp2) v(acn2) v(clk2) v(vdda) i(vmdda) i(vmib)
.save v(acp3) v(acn3) v(clk3) i(vclampp) i(vclampn)

* device voltages of X1, from scripts/vdev_monitor.tcl; this also runs the analysis
.include ../build/monitor/clk_cmp_vdev.spice

.control
let vmid = v(vdda)[0]/2
let tper = 1/6.78e6
let t0 = 0.62e-6
let t1 = t0 + 8*tper

* Every measure is reset first, because a failed one keeps its old value.
let tx_r = 0
let tc_r = 0
let tx_f = 0
let tc_f = 0
let tb1 = 0
let tb2 = 0
let tb3 = 0
let tb4 = 0
let tr1 = 0
let tr2 = 0
let th_r = 0
let th_f = 0

* CLK edges on the coil over eight cycles
let n = length(time)
let up = v(clk) gt vmid
let flips = abs(up[1,n-1] - up[0,n-2]) * (time[1,n-1] gt t0) * (time[1,n-1] lt t1)
let edges_per_cycle = mean(flips)*length(flips) / 8

* delay from the first zero crossing of ACP minus ACN to CLK
* At amplitudes where the coil rings, the terminals cross zero several times
* within 10 ns, so the crossing is sought in the 40 ns before each CLK edge.
let vd = v(acp) - v(acn)
meas tran tc_r when v(clk)=vmid rise=1 from=$&t0
meas tran tc_f when v(clk)=vmid fall=1 from=$&t0
let tw_r = tc_r - 40e-9
let tw_f = tc_f - 40e-9
meas tran tx_r when vd=0 rise=1 from=$&tw_r to=$&tc_r
meas tran tx_f when vd=0 fall=1 from=$&tw_f to=$&tc_f
let t_rise_ns = (tc_r - tx_r)*1e9
let t_fall_ns = (tc_f - tx_f)*1e9

* blanking after each edge of CLK2
meas tran tb1 when v(clk2)=vmid rise=1 from=0.29u to=0.45u
meas tran tb2 when v(clk2)=vmid fall=1 from=0.29u to=0.45u
meas tran tb3 when v(clk2)=vmid fall=1 from=0.69u to=0.85u
meas tran tb4 when v(clk2)=vmid rise=1 from=0.69u to=0.85u
let blank_rise_ns = (tb2 - tb1)*1e9
let blank_fall_ns = (tb4 - tb3)*1e9

* edges during the 40 MHz burst and their spacing
let up2 = v(clk2) gt vmid
let burst = abs(up2[1,n-1] - up2[0,n-2]) * (time[1,n-1] gt 0.99e-6) * (time[1,n-1] lt 1.2e-6)
let ring_edges = mean(burst)*length(burst)
meas tran tr1 when v(clk2)=vmid cross=1 from=0.99u to=1.2u
meas tran tr2 when v(clk2)=vmid cross=2 from=0.99u to=1.2u
let ring_spacing_ns = (tr2 - tr1)*1e9

* hysteresis at ACP minus ACN on the slow ramps
let vd2 = v(acp2) - v(acn2)
meas tran th_r when v(clk2)=vmid rise=1 from=1.25u to=1.65u
meas tran vh_rise find vd2 at=th_r
meas tran th_f when v(clk2)=vmid fall=1 from=1.7u to=2.1u
meas tran vh_fall find vd2 at=th_f
let vh_rise_mv = vh_rise*1e3
let vh_fall_mv = vh_fall*1e3

* supply and bias pin current of X1 while it switches
meas tran idd avg i(vmdda) from=$&t0 to=$&t1
meas tran ibpin avg i(vmib) from=$&t0 to=$&t1
let iq_ua = (idd + ibpin)*1e6

* largest excursion of an inner node beyond GND or VDDA of X1
* The divider nodes are left out, because they follow the terminals.
let won = time ge $&vdev_tstart
let rail_excess = -1
foreach node tail mirror stage1 hyst sign rise fall up down latch pb detect_bias detect_p detect_n
  let above = vecmax((v(x1.$node) - v(vdda)) * won)
  let below = vecmax(-v(x1.$node) * won)
  if above gt rail_excess
    let rail_excess = above
  end
  if below gt rail_excess
    let rail_excess = below
  end
end
let rail_excess_mv = rail_excess*1e3

* half-cycle end: crossing to CLK3 and the clamp current at that edge
let te1 = 0.3e-6
let te2 = te1 + 73.7e-9
let te3 = te1 + 2*73.7e-9
let te1b = te1 + 30e-9
let te2b = te2 + 30e-9
let te3b = te3 + 30e-9
let tx_h1 = 0
let tc_h1 = 0
let tx_h2 = 0
let tc_h2 = 0
let tx_h3 = 0
let tc_h3 = 0
let vd3 = v(acp3) - v(acn3)
meas tran tx_h1 when vd3=0 fall=1 from=$&te1 to=$&te1b
meas tran tc_h1 when v(clk3)=vmid fall=1 from=$&te1 to=$&te1b
meas tran tx_h2 when vd3=0 rise=1 from=$&te2 to=$&te2b
meas tran tc_h2 when v(clk3)=vmid rise=1 from=$&te2 to=$&te2b
meas tran tx_h3 when vd3=0 fall=1 from=$&te3 to=$&te3b
meas tran tc_h3 when v(clk3)=vmid fall=1 from=$&te3 to=$&te3b
meas tran iclamp_1 find i(vclampp) at=tc_h1
meas tran iclamp_2 find i(vclampn) at=tc_h2
meas tran iclamp_3 find i(vclampp) at=tc_h3
let t_end_first_ns = (tc_h1 - tx_h1)*1e9
let t_end_rise_ns = (tc_h2 - tx_h2)*1e9
let t_end_fall_ns = (tc_h3 - tx_h3)*1e9
let iclamp_first_ma = iclamp_1*1e3
let iclamp_rise_ma = iclamp_2*1e3
let iclamp_fall_ma = iclamp_3*1e3
let up3 = v(clk3) gt vmid
let flips3 = abs(up3[1,n-1] - up3[0,n-2]) * (time[1,n-1] gt 0.29e-6) * (time[1,n-1] lt 0.9e-6)
let end_edges = mean(flips3)*length(flips3)

let found = (tx_r gt 0) * (tc_r gt 0) * (tx_f gt 0) * (tc_f gt 0) * (tb1 gt 0) * (tb2 gt 0) * (tb3 gt 0) * (tb4 gt 0) * (tr1 gt 0) * (tr2 gt 0) * (th_r gt 0) * (th_f gt 0) * (tx_h1 gt 0) * (tc_h1 gt 0) * (tx_h2 gt 0) * (tc_h2 gt 0) * (tx_h3 gt 0) * (tc_h3 gt 0)
print found
print edges_per_cycle
print t_rise_ns
print t_fall_ns
print blank_rise_ns
print blank_fall_ns
print ring_edges
print ring_spacing_ns
print vh_rise_mv
print vh_fall_mv
print iq_ua
print rail_excess_mv
print t_end_first_ns
print t_end_rise_ns
print t_end_fall_ns
print iclamp_first_ma
print iclamp_rise_ma
print iclamp_fall_ma
print end_edges
quit
.endc
.end
