* Regulate: the receiver from its steady state at one amplitude and load
.include receiver.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=1.2 amp=2.2 iload=3m
.param tm_en=0 tmode=0
.param vrec0=3.0 n10=1.5 n20=2.0

* Window of 32 cycles, two detector windows
* The controller starts in its reset state, which pairs 1X and 2X. Below
* 1.8 V its first detector window steps it up, so the window starts later.
.param tsettle={tpower + (amp < 1.8 ? 3u : 0.5u)}
.param twindow={32/6.78e6}
.param tstop={tsettle+twindow} tstart={tpower+0.1u}
.param drift_bound=20m

ILOAD VREC 0 {iload}

* Steps of at most 0.25 ns: with 0.5 ns runs at 2.7 V stopped with
* "timestep too small" at a clamp
.tran 1n {tstop} 0 0.25n uic
.save v(VREC) i(VIQ) v(xdut.clk)

.meas tran iq avg i(VIQ) from={tsettle} to={tstop}
.meas tran iq_ua param='iq*1e6'
.include ../build/monitor/rectifier_vdev.spice
.csparam drift_bound_cs={drift_bound}
.csparam tsettle_cs={tsettle}
.csparam tmid_cs={tsettle+twindow/2}
.csparam tstop_cs={tstop}

.include clock_edges.spice

* VREC figures only from a window in which VREC no longer drifts and the
* coil clock gives two edges a cycle
.control
meas tran window_min min v(VREC) from=$&tsettle_cs to=$&tstop_cs
meas tran window_max max v(VREC) from=$&tsettle_cs to=$&tstop_cs
meas tran window_mean avg v(VREC) from=$&tsettle_cs to=$&tstop_cs
meas tran first_half avg v(VREC) from=$&tsettle_cs to=$&tmid_cs
meas tran second_half avg v(VREC) from=$&tmid_cs to=$&tstop_cs
let vrec_drift_mv = 1000*(second_half - first_half)
echo "vrec_drift_mv = $&vrec_drift_mv"

if (abs(vrec_drift_mv) le 1000*drift_bound_cs) and (abs(edges_per_cycle - 2) le 0.1)
  let ripple = 1000*(window_max - window_min)
  echo "vrec_min = $&window_min"
  echo "vrec_max = $&window_max"
  echo "vrec_mean = $&window_mean"
  echo "vrec_ripple_mv = $&ripple"
else
  echo "VREC still drifts, or the coil clock did not give two edges a cycle: no VREC figure from this window"
end
quit
.endc
.end
