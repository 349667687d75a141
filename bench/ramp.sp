* Amplitude ramp: 1.4 to 3.0 V over 40 us at 3 mA, from the regulated steady state
.include receiver.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=1.2 amp=1.4 amp_end=3.0 iload=3m
.param tm_en=0 tmode=0
.param vrec0=3.0 n10=1.0 n20=2.0
.param ramp_on=1 tramp0={tpower+0.5u} tramp=40u tstart={tpower+0.2u}
.param tstop={tramp0+tramp}
.param ramp_span={amp_end-amp}

ILOAD VREC 0 {iload}

.tran 1n {tstop} uic
.save v(VREC)

.meas tran vrec_peak max v(VREC) from={tramp0} to={tstop}
.meas tran vrec_low min v(VREC) from={tramp0} to={tstop}
.include ../build/monitor/rectifier_vdev.spice
.control
quit
.endc
.end
