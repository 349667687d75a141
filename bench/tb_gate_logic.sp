* tb_gate_logic: gate logic into the power stage, edge-to-gate delay, overlap and boost intervals

.include ../ip/gate_logic.spice
.include ../ip/power_stage.spice
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.lib cornerRES.lib res_typ
.option method=gear reltol=1e-3 rshunt=1e12 gmin=1e-11

.param vdd=1.2 vrec=3.0
.param tper={1/6.78meg}
* A hold is only recognised when it closes before the comparators rise, so tcmp must exceed
* the edge-to-gate delay (30 ns for a run at VDDA 1.4 V).
.param t0=20n tcfg=3n tcmp=10n
.param ncycle=13
.param tstart={t0+tper/2-1n}

* tb(k): the configuration of cycle k is set tcfg after the falling edge ahead of its rising edge
.func tb(k) {t0 + (k-0.5)*tper + tcfg}

* supplies, gate logic pin metered
VREC vrec 0 {vrec}
VDDA vdda 0 {vrec}
VMDDA vdda vdda_gl 0
IBD vdda ibdly 2u

* clock comparator stand-in, rising edges at t0 + k*tper
VCLK clks 0 PULSE(0 {vrec} {t0-0.5n} 1n 1n {tper/2-1n} {tper})
RCLK clks clk 1k

* configuration sequence by cycle
* 0 1X, 1 2X bottom, 2 2X upper, 3 2X bottom, 4 3X bottom, 5 3X middle, 6 3X top,
* 7 and 8 1X, 9 to 11 boosted 1X, 12 1X
VCL0 cl0s 0 PWL(0 0 {tb(2)} 0 {tb(2)+0.5n} {vrec} {tb(3)} {vrec} {tb(3)+0.5n} 0
+ {tb(5)} 0 {tb(5)+0.5n} {vrec} {tb(6)} {vrec} {tb(6)+0.5n} 0)
VCL1 cl1s 0 PWL(0 0 {tb(6)} 0 {tb(6)+0.5n} {vrec} {tb(7)} {vrec} {tb(7)+0.5n} 0)
VCH0 ch0s 0 PWL(0 {vrec} {tb(5)} {vrec} {tb(5)+0.5n} 0 {tb(6)} 0 {tb(6)+0.5n} {vrec})
VCH1 ch1s 0 PWL(0 {vrec} {tb(1)} {vrec} {tb(1)+0.5n} 0 {tb(2)} 0 {tb(2)+0.5n} {vrec}
+ {tb(3)} {vrec} {tb(3)+0.5n} 0 {tb(5)} 0 {tb(5)+0.5n} {vrec})
VBST bsts 0 PWL(0 0 {tb(4)} 0 {tb(4)+0.5n} {vrec} {tb(7)} {vrec} {tb(7)+0.5n} 0
+ {tb(9)} 0 {tb(9)+0.5n} {vrec} {tb(12)} {vrec} {tb(12)+0.5n} 0)
RCL0 cl0s cl0 1k
RCL1 cl1s cl1 1k
RCH0 ch0s ch0 1k
RCH1 ch1s ch1 1k
RBST bsts bst 1k

* RUN drops in the middle of phase A of cycle 7, as an asynchronous controller reset does,
* and returns after the falling edge of cycle 8, as the controller releases it
VRUN runs 0 PWL(0 {vrec} {t0+7*tper+30n} {vrec} {t0+7*tper+30.5n} 0 {tb(9)} 0 {tb(9)+0.5n} {vrec})
VST sts 0 {vrec}
RRUN runs run 1k
RST sts st 1k

* active-diode comparators, high tcmp after each phase start
* C4 and C5 open the N1 and N2 switches 40 ns later. C2 and C3 stay high across the next
* edge, so the edge itself opens Mp1 and Mp2 just before the held switch of that terminal closes.
VCNS cns 0 PULSE(0 {vrec} {t0+tcmp-0.25n} 0.5n 0.5n 40n {tper/2})
VCPA cpas 0 PULSE(0 {vrec} {t0+tcmp-0.25n} 0.5n 0.5n {tper/2+5n-tcmp} {tper})
VCPB cpbs 0 PULSE(0 {vrec} {t0+tper/2+tcmp-0.25n} 0.5n 0.5n {tper/2+5n-tcmp} {tper})
RC2 cpbs c2 1k
RC3 cpas c3 1k
RC4 cns c4 1k
RC5 cns c5 1k

XGL vdda_gl 0 clk run st cl0 cl1 ch0 ch1 bst c2 c3 c4 c5 ibdly sel
+ on_mn1 on_mn2 on_mp1 on_mp2 on_mp3 on_s5 on_s6 on_s7 gate_logic boost_1x=20n boost_3x=25n
CSEL sel 0 20f

* power stage, terminals on mid-level sources
XPS acp acn vrec n1 n2 0 on_mn1 on_mn2 on_mp1 on_mp2 on_mp3 on_s5 on_s6 on_s7 power_stage
VACP acps 0 {vrec/2}
VACN acns 0 {vrec/2}
RACP acps acp 10
RACN acns acn 10
VN1 n1 0 {vrec/2}
VN2 n2 0 {2*vrec/3}

.tran 0.2n {t0+ncycle*tper+25n}
.save v(clk) v(run) v(c4) v(vrec) i(vmdda) v(xps.g_mn1) v(xps.g_mn2) v(xps.g_mp1) v(xps.g_mp2)
+ v(xps.g_mp3n) v(xps.g_mp3p) v(xps.g_s5n) v(xps.g_s5p) v(xps.g_s6) v(xps.g_s7)

* device voltages of the gate logic, from scripts/vdev_monitor.tcl; this also runs the analysis
.include ../build/monitor/gate_logic_vdev.spice

.control
let vhalf = v(vrec)[0]/2
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let tw = time[0,n-2]

* switch states, positive while on
let s_mn1 = v(xps.g_mn1) - vhalf
let s_mn2 = v(xps.g_mn2) - vhalf
let s_mp1 = vhalf - v(xps.g_mp1)
let s_mp2 = vhalf - v(xps.g_mp2)
let s_s6 = vhalf - v(xps.g_s6)
let s_s7 = vhalf - v(xps.g_s7)
let a = v(xps.g_mp3n) - vhalf
let b = vhalf - v(xps.g_mp3p)
let s_mp3 = (a + b + abs(a - b))/2
let a = v(xps.g_s5n) - vhalf
let b = vhalf - v(xps.g_s5p)
let s_s5 = (a + b + abs(a - b))/2

* event lists, each with a leading -1 so that none is empty
let s_clk = v(clk) - vhalf
let s_run = v(run) - vhalf
let s_cmp = v(c4) - vhalf
foreach sig clk run cmp mn1 mn2 mp1 mp2 mp3 s5 s6 s7
  let on = s_$sig gt 0
  let nup = floor(mean(on[1,n-1] gt on[0,n-2])*(n-1) + 0.5)
  let ndn = floor(mean(on[1,n-1] lt on[0,n-2])*(n-1) + 0.5)
  let ev = unitvec(nup+1) * -1
  let k = 1
  while k <= nup
    set ks = "$&k"
    let tt = -1
    meas tran tt when s_$sig=0 rise=$ks > /dev/null
    if tt < 0
      echo "meas failed: $sig rise $ks"
    end
    let ev[k] = tt
    let k = k + 1
  end
  let ton_$sig = ev
  let ev = unitvec(ndn+1) * -1
  let k = 1
  while k <= ndn
    set ks = "$&k"
    let tt = -1
    meas tran tt when s_$sig=0 fall=$ks > /dev/null
    if tt < 0
      echo "meas failed: $sig fall $ks"
    end
    let ev[k] = tt
    let k = k + 1
  end
  let toff_$sig = ev
end

* clock edges in order, then the end of the run; measurements start at the first falling edge
let nrise = length(ton_clk) - 1
let nfall = length(toff_clk) - 1
let edges = unitvec(nrise + nfall + 2) * -1
let ev = ton_clk
let ew = toff_clk
let k = 1
while k <= nrise
  let edges[2*k-1] = ev[k]
  if k <= nfall
    let edges[2*k] = ew[k]
  end
  let k = k + 1
end
let edges[nrise+nfall+1] = time[n-1]
let tstart = edges[2] - 1n

* held switches: delay from the clock edge, boost hold width
* A switch counts as held when it closes after a clock edge with no comparator or RUN edge since.
* Boost holds of cycles 4 to 6 are 3X, those of cycles 9 to 11 boosted 1X.
let t_edge_gate = 0
let tfirst = ton_clk[1]
let tcycle = ton_clk[2] - ton_clk[1]
foreach mode one three
  let b_min_$mode = 1
  let b_max_$mode = 0
  let b_sum_$mode = 0
  let b_n_$mode = 0
end
foreach sw mn1 mn2 mp1 mp2 mp3 s5 s6 s7
  let ev = ton_$sw
  let k = 1
  while k < length(ev)
    let t = ev[k]
    let tclk = vecmax(edges * (edges lt t))
    let tcmp = vecmax(ton_cmp * (ton_cmp lt t))
    let trun = vecmax(toff_run * (toff_run lt t))
    let trun2 = vecmax(ton_run * (ton_run lt t))
    if tclk > tstart and tclk > tcmp and tclk > trun and tclk > trun2
      if t - tclk > t_edge_gate
        let t_edge_gate = t - tclk
      end
      let ew = toff_$sw
      let toffn = vecmin(ew + 10*(ew le t))
      let tnext = vecmin(edges + 10*(edges le t))
      let trunn = vecmin(ton_run + 10*(ton_run le t))
      let trunf = vecmin(toff_run + 10*(toff_run le t))
      if toffn < tnext and toffn < trunn and toffn < trunf
        let width = toffn - t
        let cycle = floor((t - tfirst)/tcycle)
        set mode = none
        if cycle ge 4 and cycle le 6
          set mode = three
        end
        if cycle ge 9 and cycle le 11
          set mode = one
        end
        strcmp other $mode none
        if $other = 0
          echo "hold of $sw outside a boosted cycle at $&t s"
        else
          let b_n_$mode = b_n_$mode + 1
          let b_sum_$mode = b_sum_$mode + width
          if width < b_min_$mode
            let b_min_$mode = width
          end
          if width > b_max_$mode
            let b_max_$mode = width
          end
        end
      end
    end
    let k = k + 1
  end
end

* break-before-make gap, over the transitions that do not overlap
let t_gap = 1
foreach term acp acn
  strcmp isacp $term acp
  if $isacp = 0
    set group = ( mn1 mp1 mp3 s6 )
  else
    set group = ( mn2 mp2 s5 s7 )
  end
  foreach sw $group
    let ev = ton_$sw
    foreach other $group
      strcmp same $sw $other
      if $same ne 0
        let ew = toff_$other
        let ex = ton_$other
        let k = 1
        while k < length(ev)
          let t = ev[k]
          let lastoff = vecmax(ew * (ew lt t))
          let laston = vecmax(ex * (ex lt t))
          if t > tstart and lastoff > laston and lastoff > 0 and t - lastoff < t_gap
            let t_gap = t - lastoff
          end
          let k = k + 1
        end
      end
    end
  end
end

* overlap of two switches of one terminal, the largest over pairs and half-cycles
foreach sw mn1 mn2 mp1 mp2 mp3 s5 s6 s7
  let ev = s_$sw
  let o_$sw = ev[0,n-2] gt 0
end
let t_overlap = 0
foreach term acp acn
  strcmp isacp $term acp
  if $isacp = 0
    set group = ( mn1 mp1 mp3 s6 )
  else
    set group = ( mn2 mp2 s5 s7 )
  end
  foreach sw $group
    foreach other $group
      strcmp order $sw $other
      if $order < 0
        let both = o_$sw * o_$other * dt
        let k = 2
        while k < length(edges) - 1
          let ov = mean(both * (tw ge edges[k]) * (tw lt edges[k+1])) * (n-1)
          if ov > 0
            let ov_ns = ov*1e9
            let at_ns = edges[k]*1e9
            echo "overlap $sw with $other in the half-cycle from $&at_ns ns: $&ov_ns ns"
          end
          if ov > t_overlap
            let t_overlap = ov
          end
          let k = k + 1
        end
      end
    end
  end
end

* VDDA current of the gate logic
let iq = mean(i(vmdda)[0,n-2] * dt * (tw ge tstart)) * (n-1) / (time[n-1] - tstart)

let t_edge_gate_ns = t_edge_gate*1e9
let t_overlap_ns = t_overlap*1e9
let t_gap_ns = t_gap*1e9
let iq_ua = iq*1e6
let boost_1x_ns = b_sum_one/max(b_n_one, 1)*1e9
let boost_3x_ns = b_sum_three/max(b_n_three, 1)*1e9
foreach mode one three
  let lo = b_min_$mode*1e9
  let hi = b_max_$mode*1e9
  let count = b_n_$mode
  echo "boost holds, $mode: $&count, $&lo to $&hi ns"
end
echo "t_edge_gate_ns = $&t_edge_gate_ns"
echo "t_overlap_ns = $&t_overlap_ns"
echo "t_gap_ns = $&t_gap_ns"
echo "boost_1x_ns = $&boost_1x_ns"
echo "boost_3x_ns = $&boost_3x_ns"
echo "iq_ua = $&iq_ua"
rusage time
quit
.endc
.end
