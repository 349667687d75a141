* lsup and lsdn: delays at the run's VDDA and at 3.6 V, static current
.include ../ip/lsup.spice
.include ../ip/lsdn.spice
.lib cornerMOShv.lib mos_tt
.param vdd=1.2 vrec=3.0

vdd vdd 0 {vdd}
vha vha 0 {vrec}
vh36 vh36 0 3.6

* core-level input, 200 ps edges through 1 kOhm
vin ins 0 pulse(0 {vdd} 5n 0.2n 0.2n 20n 40n)
rin ins in 1k
xua vdd vha 0 in ua lsup
xu36 vdd vh36 0 in u36 lsup
cua ua 0 20f
cu36 u36 0 20f

* VDDA-level inputs, same timing
vda dsa 0 pulse(0 {vrec} 5n 0.2n 0.2n 20n 40n)
vd36 ds36 0 pulse(0 3.6 5n 0.2n 0.2n 20n 40n)
rda dsa da 1k
rd36 ds36 d36 1k
xda vdd vha 0 da oa lsdn
xd36 vdd vh36 0 d36 o36 lsdn
cda oa 0 20f
cd36 o36 0 20f

.control
tran 2p 90n
let hv = v(vdd)[0]/2
set hvs = "$&hv"

* second cycle, so the first edge from the initial state is not counted
let ti_r = -1
let ti_f = -1
meas tran ti_r when v(in)=$hvs rise=2 > /dev/null
meas tran ti_f when v(in)=$hvs fall=2 > /dev/null

* a: the run's VDDA, the case of the rows; 36: the top of the stress range
foreach n a 36
  let lvl = v(vh$n)[0]
  let hl = lvl/2
  set hls = "$&hl"
  let tr = -1
  let tf = -1
  let up_rise_ns = -1
  let up_fall_ns = -1
  meas tran tr when v(u$n)=$hls rise=2 > /dev/null
  meas tran tf when v(u$n)=$hls fall=2 > /dev/null
  if tr > ti_r and ti_r > 0
    let up_rise_ns = (tr - ti_r)*1e9
  end
  if tf > ti_f and ti_f > 0
    let up_fall_ns = (tf - ti_f)*1e9
  end
  let si_r = -1
  let si_f = -1
  let tr = -1
  let tf = -1
  let dn_rise_ns = -1
  let dn_fall_ns = -1
  meas tran si_r when v(d$n)=$hls rise=2 > /dev/null
  meas tran si_f when v(d$n)=$hls fall=2 > /dev/null
  meas tran tr when v(o$n)=$hvs rise=2 > /dev/null
  meas tran tf when v(o$n)=$hvs fall=2 > /dev/null
  if si_r > 0 and tr > si_r
    let dn_rise_ns = (tr - si_r)*1e9
  end
  if si_f > 0 and tf > si_f
    let dn_fall_ns = (tf - si_f)*1e9
  end

  * A missing edge prints nothing, so the row that needs it fails.
  strcmp isrun $n a
  if $isrun = 0
    if up_rise_ns > 0
      print up_rise_ns
    end
    if up_fall_ns > 0
      print up_fall_ns
    end
    if dn_rise_ns > 0
      print dn_rise_ns
    end
    if dn_fall_ns > 0
      print dn_fall_ns
    end
    if up_rise_ns > 0 and up_fall_ns > 0
      let up_delay_ns = max(up_rise_ns, up_fall_ns)
      print up_delay_ns
    end
    if dn_rise_ns > 0 and dn_fall_ns > 0
      let dn_delay_ns = max(dn_rise_ns, dn_fall_ns)
      print dn_delay_ns
    end
  else
    if up_rise_ns > 0 and up_fall_ns > 0
      let up_delay_ns_36 = max(up_rise_ns, up_fall_ns)
      print up_delay_ns_36
    end
    if dn_rise_ns > 0 and dn_fall_ns > 0
      let dn_delay_ns_36 = max(dn_rise_ns, dn_fall_ns)
      print dn_delay_ns_36
    end
  end
end

* static current with the input high, then low
let ih = -1
let il = -1
meas tran ih avg i(vh36) from=40n to=44n > /dev/null
meas tran il avg i(vh36) from=76n to=84n > /dev/null
let idle_up_na = max(abs(ih), abs(il))*1e9
print idle_up_na
meas tran ih avg i(vdd) from=40n to=44n > /dev/null
meas tran il avg i(vdd) from=76n to=84n > /dev/null
let idle_core_na = max(abs(ih), abs(il))*1e9
print idle_core_na
quit
.endc
.end
