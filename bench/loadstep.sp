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
.param tsettle=0.3u
.param tstep={tsettle+16/6.78e6}
.param tstop={tstep+32/6.78e6} tstart=0.1u

ILOAD VREC 0 pwl(0 {iload} {tstep} {iload} {tstep+100n} {iload_step})

.tran 1n {tstop}
.save v(VREC)

.meas tran vrec_before avg v(VREC) from={tsettle} to={tstep}
.meas tran vrec_low min v(VREC) from={tstep} to={tstop}
.meas tran vrec_step_mean avg v(VREC) from={tsettle} to={tstop}
.meas tran undershoot_mv param='1000*(vrec_before-vrec_low)'
.include ../build/monitor/rectifier_vdev.spice
.control
quit
.endc
.end
