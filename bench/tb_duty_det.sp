* duty_det: five 16-cycle frames, charge thresholds and idle current
.include ../ip/duty_det.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
.param vrec=3.0

vdda vdda 0 {vrec}
vib vib 0 {vrec}
ib vib ib 2u
xdut vdda 0 ib dither rst pup pdown duty_det
cup pup 0 20f
cdn pdown 0 20f

* Frames of 16 cycles of 147.5 ns, each after a half-cycle RST:
* A always high, B always low, C alternate cycles, D low in the last cycle only,
* E low for a quarter cycle only. Reads are 1 ns before the next RST.
vdither dith 0 pwl(
+ 0n {vrec} 2433.75n {vrec} 2434.25n {0} 4867.5n {0} 4868n {vrec} 5088.75n {vrec}
+ 5089.25n {0} 5236.25n {0} 5236.75n {vrec} 5383.75n {vrec} 5384.25n {0} 5531.25n {0}
+ 5531.75n {vrec} 5678.75n {vrec} 5679.25n {0} 5826.25n {0} 5826.75n {vrec} 5973.75n {vrec}
+ 5974.25n {0} 6121.25n {0} 6121.75n {vrec} 6268.75n {vrec} 6269.25n {0} 6416.25n {0}
+ 6416.75n {vrec} 6563.75n {vrec} 6564.25n {0} 6711.25n {0} 6711.75n {vrec} 6858.75n {vrec}
+ 6859.25n {0} 7006.25n {0} 7006.75n {vrec} 7153.75n {vrec} 7154.25n {0} 7301.25n {0}
+ 7301.75n {vrec} 9587.5n {vrec} 9588n {0} 9735n {0} 9735.5n {vrec} 10988.75n {vrec}
+ 10989.25n {0} 11025.625n {0} 11026.125n {vrec} 12168.75n {vrec})
vrst rstsrc 0 pwl(
+ 0n {vrec} 73.75n {vrec} 74.25n {0} 2433.75n {0} 2434.25n {vrec} 2507.5n {vrec}
+ 2508n {0} 4867.5n {0} 4868n {vrec} 4941.25n {vrec} 4941.75n {0} 7301.25n {0}
+ 7301.75n {vrec} 7375n {vrec} 7375.5n {0} 9735n {0} 9735.5n {vrec} 9808.75n {vrec}
+ 9809.25n {0} 12168.75n {0})
rdith dith dither 1k
rrst rstsrc rst 1k

.control
tran 0.5n 12168n
let pu = v(pup)/v(vdda)
let pd = v(pdown)/v(vdda)

* expected PUP and PDOWN per frame
let tread = vector(5)
let tread[0] = 2432.75n
let tread[1] = 4866.5n
let tread[2] = 7300.25n
let tread[3] = 9734n
let tread[4] = 12167.75n
let wantup = vector(5)
let wantdn = vector(5)
let wantup[0] = 1
let wantup[1] = 0
let wantup[2] = 0
let wantup[3] = 0
let wantup[4] = 1
let wantdn[0] = 0
let wantdn[1] = 1
let wantdn[2] = 0
let wantdn[3] = 0
let wantdn[4] = 0
let wrong_reads = 0
let k = 0
while k < 5
  let tk = tread[k]
  let a = -1
  let b = -1
  meas tran a find pu at=$&tk > /dev/null
  meas tran b find pd at=$&tk > /dev/null
  * A failed measure leaves -1, which the level test counts as wrong.
  if abs(a - wantup[k]) > 0.2
    let wrong_reads = wrong_reads + 1
  end
  if abs(b - wantdn[k]) > 0.2
    let wrong_reads = wrong_reads + 1
  end
  let k = k + 1
end
print wrong_reads

* charge thresholds as time of 1 uA into 2 pF from the end of RST, ideal 73.7 ns,
* then the comparator delay from that crossing to the output edge
let c1 = v(xdut.cd1) - v(xdut.vth)
let c2 = v(xdut.cd2) - v(xdut.vth)
let x1 = -1
let x2 = -1
let t1 = -1
let t2 = -1
meas tran x1 when c1=0 rise=1 from=74n to=2400n > /dev/null
meas tran x2 when c2=0 rise=1 from=2508n to=4800n > /dev/null
meas tran t1 when pd=0.5 fall=1 from=74n to=2400n > /dev/null
meas tran t2 when pu=0.5 fall=1 from=2508n to=4800n > /dev/null
if x1 > 74n
  let pdown_thr_ns = (x1 - 74n)*1e9
  print pdown_thr_ns
  if t1 > x1
    let pdown_delay_ns = (t1 - x1)*1e9
    print pdown_delay_ns
  end
end
if x2 > 2508n
  let pup_thr_ns = (x2 - 2508n)*1e9
  print pup_thr_ns
  if t2 > x2
    let pup_delay_ns = (t2 - x2)*1e9
    print pup_delay_ns
  end
end

let iq = -1
meas tran iq avg i(vdda) from=3000n to=4800n > /dev/null
let idle_ua = -iq*1e6
print idle_ua
quit
.endc
.end
