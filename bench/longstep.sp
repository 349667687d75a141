* Long step: the receiver held at one load to 7 us, stepped in 100 ns and held to its end
.include receiver.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=1.2 amp=2.2 iload=3m iload_step=10m
.param tm_en=0 tmode=0

* Steady start
* The closed loop starts from its regulated levels. A forced mode starts, as
* in the forced deck, from the tank law: mode k clamps each half-cycle near
* k (pi/4) of what the EMF leaves over the coil loss at k times the load.
.param kmode={tmode==3 ? 3 : tmode==1 ? 2 : 1}
.param vforced={kmode*0.7854*(amp - 1.5708*kmode*(iload+0.4m)*1.42)}
.param vrec0={tm_en > 0.5 ? vforced : 3.0}
.param n10={tm_en > 0.5 ? (kmode==3 ? vforced/3 : vforced/2) : 1.5}
.param n20={tm_en > 0.5 ? 2*vforced/3 : 2.0}

* Span
* 3 mA to 7 us, so that the loop has left its reset state's first bursts,
* then the step, and the new load to tend: 4 us is some three tank time
* constants, and longer where the loop changes its state after the step.
* Device voltage from 0.3 us, once the pre-charge holds have faded.
.param tstep=7u tend=11u
.param tstop={tend} tstart=0.3u

ILOAD VREC 0 pwl(0 {iload} {tstep} {iload} {tstep+100n} {iload_step})

* Steps of at most 0.25 ns, as in the regulate deck, unless a row sets tmaxstep
.param tmaxstep=0.25n
.tran 1n {tstop} 0 {tmaxstep} uic
.save v(VREC) v(N1) v(N2) v(STATE1) v(STATE0) i(VCOIL)

.include ../build/monitor/rectifier_drawn_vdev.spice
.csparam tstep_cs={tstep}
.csparam tbefore_cs={tstep-1u}
.csparam tstop_cs={tstop}
.csparam vdd_cs={vdd}
.csparam tlast_cs={tstop-32/6.78e6}

* A run that stopped early gives no figure and fails. VREC is printed over
* the new load, over its last 32 cycles, and with the state at the end. The
* undershoot is the mean over the microsecond before the step less the lowest
* VREC after it.
.control
let t_end = time[length(time)-1]
if t_end lt tstop_cs - 1e-9
  let t_end_us = t_end*1e6
  echo "longstep: the run stopped at $&t_end_us us, before its end"
  quit 1
end
meas tran vrec_after_min min v(VREC) from=$&tstep_cs to=$&tstop_cs
meas tran vrec_after_max max v(VREC) from=$&tstep_cs to=$&tstop_cs
meas tran vrec_last_mean avg v(VREC) from=$&tlast_cs to=$&tstop_cs
meas tran vrec_before avg v(VREC) from=$&tbefore_cs to=$&tstep_cs
let undershoot_mv = 1000*(vrec_before - vrec_after_min)
echo "undershoot_mv = $&undershoot_mv"
let last_point = length(time) - 1
let state_end = 2*(v(STATE1)[last_point] gt vdd_cs/2) + (v(STATE0)[last_point] gt vdd_cs/2)
echo "state_end = $&state_end"
* first time after the step with STATE1 high, 0 if it never rose
let state2_on = (v(STATE1) gt vdd_cs/2)*(time ge tstep_cs)
let t_state2_us = 0
if vecmax(state2_on) gt 0.5
  let t_state2_us = 1e6*vecmin(time + 1*(1 - state2_on))
end
echo "t_state2_us = $&t_state2_us"
quit
.endc
.end
