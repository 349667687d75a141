* Settle: the regulating receiver run past its first state changes, then a 3 to 10 mA step
.include receiver.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=1.2 amp=2.2 iload=3m iload_step=10m
.param tm_en=0 tmode=0
.param vrec0=3.0 n10=1.5 n20=2.0

* Span
* After a pre-charge to 3.0 V the state machine first acts some 10 us in, so
* VREC is judged from one tank time constant after power-up until the step
* at 15 us, and the step is taken from wherever that loop has gone.
.param tsettle={tpower+1.5u}
.param tstep={tpower+15u}
.param tstop={tstep+3u} tstart={tsettle}

ILOAD VREC 0 pwl(0 {iload} {tstep} {iload} {tstep+100n} {iload_step})

* Steps of at most 0.25 ns: with 0.5 ns this long run stopped with "timestep
* too small" at a clamp
.tran 1n {tstop} 0 0.25n uic
.save v(VREC) v(xdut.clk)

.include ../build/monitor/rectifier_vdev.spice
.csparam tsettle_cs={tsettle}
.csparam tstep_cs={tstep}
.csparam tbefore_cs={tstep-32/6.78e6}
.csparam tstop_cs={tstop}

* Every figure is printed, drifting or not, because the span is the test.
* A run that stopped early gives none and fails.
.control
let t_end = time[length(time)-1]
if t_end lt tstop_cs - 1e-9
  let t_end_us = t_end*1e6
  echo "settle: the run stopped at $&t_end_us us, before its end"
  quit 1
end
meas tran vrec_min min v(VREC) from=$&tsettle_cs to=$&tstep_cs
meas tran vrec_max max v(VREC) from=$&tsettle_cs to=$&tstep_cs
meas tran vrec_before avg v(VREC) from=$&tbefore_cs to=$&tstep_cs
meas tran vrec_low min v(VREC) from=$&tstep_cs to=$&tstop_cs
let undershoot_mv = 1000*(vrec_before - vrec_low)
echo "undershoot_mv = $&undershoot_mv"
quit
.endc
.end
