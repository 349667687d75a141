* Load step: 3 to 10 mA in 100 ns at 2.2 V amplitude, from the regulated steady state
.include receiver.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=1.2 amp=2.2 iload=3m iload_step=10m
.param tm_en=0 tmode=0
.param vrec0=3.0 n10=1.5 n20=2.0

* Two detector windows of 3 mA before the step, two after
.param tsettle={tpower+0.3u}
.param tstep={tsettle+16/6.78e6}
.param tstop={tstep+32/6.78e6} tstart={tpower+0.1u}

ILOAD VREC 0 pwl(0 {iload} {tstep} {iload} {tstep+100n} {iload_step})

* Steps of at most 0.25 ns: with 0.5 ns the run at tt stopped with "timestep
* too small" at a clamp after the step
.tran 1n {tstop} 0 0.25n uic
.save v(VREC) v(xdut.clk)

.include ../build/monitor/rectifier_vdev.spice
.csparam tsettle_cs={tsettle}
.csparam tstep_cs={tstep}
.csparam tstop_cs={tstop}
.include clock_edges.spice

* Figures only while the coil clock gives two edges a cycle
.control
if abs(edges_per_cycle - 2) le 0.1
  meas tran vrec_before avg v(VREC) from=$&tsettle_cs to=$&tstep_cs
  meas tran vrec_low min v(VREC) from=$&tstep_cs to=$&tstop_cs
  meas tran vrec_step_mean avg v(VREC) from=$&tsettle_cs to=$&tstop_cs
  let undershoot_mv = 1000*(vrec_before - vrec_low)
  echo "undershoot_mv = $&undershoot_mv"
else
  echo "the coil clock did not give two edges a cycle: no load-step figure"
end
quit
.endc
.end
