* Forced mode: test mode holds one mode from a steady start, efficiency and conversion ratio
.include receiver.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=1.2 amp=3.0 iload=6m tmode=0
.param tm_en=1

* Steady start from the tank law
* Mode k clamps each half-cycle near k (pi/4) of what the EMF leaves over the
* coil loss at k times the output current. Codes as TM_MODE: 0 1X, 2 boosted 1X, 1 2X, 3 3X.
.param kmode={tmode==3 ? 3 : tmode==1 ? 2 : 1}
.param vrec0={kmode*0.7854*(amp - 1.5708*kmode*(iload+0.4m)*1.42)}
.param n10={kmode==3 ? vrec0/3 : vrec0/2}
.param n20={2*vrec0/3}

* Window of 24 cycles
* The controller leaves reset two cycles after the EMF starts, and until then
* the passive doubler pumps the tank. In 1X, which runs near its ceiling of
* (pi/4) of the EMF, the charge that this puts on COUT drains only slowly, so
* its window starts 8 us in.
.param tsettle={tpower + (tmode == 0 ? 8u : 0.5u)}
.param twindow={24/6.78e6}
.param tstop={tsettle+twindow} tstart={tpower+0.1u}
.param drift_bound=30m

ILOAD VREC 0 {iload}

* Steps of at most 0.5 ns: with 1 ns the closed loop stopped with "timestep
* too small" where a switch lets go into a clamp
.tran 1n {tstop} 0 0.5n uic
.save v(VREC) v(N1) v(N2) v(pcoil) i(VCORE) i(VCOIL) v(xdut.clk)

* Power into the macro at the coil terminals
BPCOIL pcoil 0 V='(v(ACP)-v(ACN))*i(VCOIL)'
.meas tran i_coil_mean avg i(VCOIL) from={tsettle} to={tstop}
.include ../build/monitor/rectifier_vdev.spice
.csparam drift_bound_cs={drift_bound}
.csparam amp_cs={amp}
.csparam vdd_cs={vdd}
.csparam iload_cs={iload}
.csparam twindow_cs={twindow}
.csparam tsettle_cs={tsettle}
.csparam tmid_cs={tsettle+twindow/2}
.csparam tstop_cs={tstop}

.include clock_edges.spice

* Figures only from a window in which VREC no longer drifts and the coil
* clock gives two edges a cycle
.control
meas tran p_coil_w avg v(pcoil) from=$&tsettle_cs to=$&tstop_cs
meas tran i_core_a avg i(VCORE) from=$&tsettle_cs to=$&tstop_cs
meas tran vrec_window avg v(VREC) from=$&tsettle_cs to=$&tstop_cs
meas tran vrec_start find v(VREC) at=$&tsettle_cs
meas tran n1_start find v(N1) at=$&tsettle_cs
meas tran n2_start find v(N2) at=$&tsettle_cs
* ends at the last time point, which rounding can leave a few fs short of tstop
let last_point = length(time) - 1
let vrec_end = v(VREC)[last_point]
let n1_end = v(N1)[last_point]
let n2_end = v(N2)[last_point]
meas tran first_half avg v(VREC) from=$&tsettle_cs to=$&tmid_cs
meas tran second_half avg v(VREC) from=$&tmid_cs to=$&tstop_cs
let vrec_drift_mv = 1000*(second_half - first_half)
echo "vrec_drift_mv = $&vrec_drift_mv"

if (abs(vrec_drift_mv) le 1000*drift_bound_cs) and (abs(edges_per_cycle - 2) le 0.1)
  let vcr = vrec_window/amp_cs
  * energy the capacitors gained over the window
  let stored = 0.5*(220n*(vrec_end^2-vrec_start^2) + 100n*(n1_end^2-n1_start^2) + 100n*((n2_end-n1_end)^2-(n2_start-n1_start)^2))
  let p_stored = stored/twindow_cs
  let pce = 100*vrec_window*iload_cs/(p_coil_w - vdd_cs*i_core_a - p_stored)
  echo "vcr = $&vcr"
  echo "pce_pct = $&pce"
else
  echo "VREC still drifts, or the coil clock did not give two edges a cycle: no VCR or PCE figure from this window"
end
quit
.endc
.end
