* Start-up: the receiver from 0 V at 1.8 V amplitude and 1 mA, until VREC has stayed in its window for 2 us
.include receiver.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=1.2 amp=1.8 iload=1m
.param tm_en=0 tmode=0
.param vrec0=0 n10=0 n20=0
* from 0 V, so the EMF starts at once
.param tpower=0
.param tstart=0.2u tlimit=62u thold=2u tcheck=0.5u

ILOAD VREC 0 {iload}

.save v(VREC) v(STATE1) v(STATE0)
.csparam tlimit_cs={tlimit}
.csparam thold_cs={thold}
.csparam tcheck_cs={tcheck}

* Run in steps, until VREC has stayed inside 2.85 to 3.15 V for thold
* A pause every tcheck looks back over the last thold, and the run ends at the
* first look that finds VREC inside, at tlimit, or when the simulator has
* stopped and a resume no longer moves time on.
.control
let t_pause = thold_cs
stop when time > $&t_pause
tran 1n $&tlimit_cs
let settled = 0
let running = 1
let t_before = 0
while running
  let t_last = time[length(time)-1]
  if (t_last ge tlimit_cs - tcheck_cs) or (t_last le t_before)
    let running = 0
  else
    let t_before = t_last
    let t_from = t_last - thold_cs
    meas tran recent_min min v(VREC) from=$&t_from to=$&t_last
    meas tran recent_max max v(VREC) from=$&t_from to=$&t_last
    if (recent_min ge 2.85) and (recent_max le 3.15)
      let settled = 1
      let running = 0
    else
      delete all
      let t_pause = t_last + tcheck_cs
      stop when time > $&t_pause
      resume
    end
  end
end

* Entry into the window: the last rise through 2.85 V, or the last fall
* through 3.15 V where VREC overshot
let t_end = time[length(time)-1]
let vrec_top = vecmax(v(VREC))
echo "vrec_peak = $&vrec_top"
let state_end = 2*(v(STATE1)[length(time)-1] gt 0.6) + (v(STATE0)[length(time)-1] gt 0.6)
echo "state_end = $&state_end"
if settled
  meas tran entry_low when v(VREC)=2.85 rise=last
  let t_entry = entry_low
  if vrec_top gt 3.15
    meas tran entry_high when v(VREC)=3.15 fall=last
    if entry_high gt t_entry
      let t_entry = entry_high
    end
  end
  let t_window_us = t_entry*1e6
  echo "t_window_us = $&t_window_us"
else
  echo "VREC did not stay in its window for 2 us before the run's limit: no start-up time"
end
.endc
.include ../build/monitor/rectifier_vdev_ran.spice
.control
quit
.endc
.end
