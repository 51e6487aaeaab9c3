startup: start-up of vasbiasref from zero current, worst of seventeen cases
* Prints worst_us, peak_ratio and master_ua, and for each case case_us_<case>,
* case_margin_ns_<case> and case_peak_<case>. Each case is its own transient in this deck
* (alterparam and reset keep the sample):
*   en1_q0, en1_q1      en rises with a 1 ns edge from power-down; ready store forced to 0, 1 by .ic
*   en100_q0, en100_q1  the same with a 100 ns edge
*   glitch03_q1         en rises (1 ns); 0.3 us later it falls for 50 ns, then rises again; store 1
*   glitch1_q1          the same with the glitch 1 us after en
*   pd100               en rises (1 ns), 15 us later en falls for 100 ns, then rises again
*   pd300, pd3u         the same with power-downs of 0.3 and 3 us, 10 us after en
*   ramp1_q0, ramp1_q1  supply and en ramp together from 0 in 1 us; store 0, 1 (uic)
*   ramp10_q0, ramp10_q1, ramp100_q0, ramp100_q1   the same in 10 and 100 us
*   sag_cv0, sag_cvdd   a steady run with en high; from 2 us the supply (and en with it) falls
*                       to 1.2 V in 20 us and returns in 20 us; cv forced to 0 and to vdd
* The sag cases start from an operating point with en high and the loop running, the store and
* the latch ran set and cv forced by .ic: a case that woke from power-down would pre-charge cv
* itself and leave it at vdd, so the forced charge must be on cv when the steady run starts.
* XCP, on while cv is off vg, takes cv to vdd within about 0.3 us; XCS must stay open while
* running falls and returns on the sag. A switch that followed running would join cv to vg
* there, and a cv left floating while running would keep the forced charge until then
* (design review S10). The case fails unless the run before the sag is steady (every output
* within 2 % and ready high over the 0.5 us before it).
* With xramp > 0 (make crossings) only two other cases run, supply and en ramping together in
* xramp: rampx_q0 and rampx_q1, stores as in ramp1_q0 and ramp1_q1.
* The event is en at the pin (50 % of the supply) for the edge cases, its last rise for the
* glitch and power-down cases, the end of the ramp for the supply ramps and the supply's return
* to its final value for the sags. final_k is the mean of output k over the last 1 us of the
* case; case_us_<case> runs from the event to the later of the last moment any output is
* outside 2 % of its final and ready's last rise; case_peak_<case> is the largest output over
* its own final in the case (for the power-downs and sags, from ready's clear after the
* power-down or the sag's start; for the supply ramps, from the moment the supply passes half
* its final value, since the pins' junctions conduct below it).
* Ready counts as high above half the final supply. From the start of the case (for the
* power-downs and sags: from ready's clear after en's fall or the sag's start, which must come
* before any output drops below 90 %) ready must stay low up to the last moment any output is
* below 90 % of its final (case_margin_ns_<case>, the first moment ready is high less that
* moment, must not be negative) and must be high at the end; otherwise the case fails and
* worst_us and peak_ratio are none. Any case whose master current is below 0.3 uA makes every
* figure none.
.param xramp=0 vs0=0 trmp=1u es0=0 ten=100n tedge=1u tpd=1 tpw=100n epd=0 qic=0 qbic=0
.param tsg=1 vsg=1.2 sgk=0 cvic=0 ranic=0 ranbic=0
Vdd vdd 0 pwl(0 {vs0} 100n {vs0} {100n+trmp} {vdd} {tsg} {vdd} {tsg+20u} {vsg} {tsg+40u} {vdd})
* en's driver sags with the supply in the sag cases
Vens ens 0 pwl(0 0 {tsg} 0 {tsg+20u} {sgk*(vsg-vdd)} {tsg+40u} 0)
Ven enr ens pwl(0 {es0} {ten} {es0} {ten+tedge} {vdd} {tpd} {vdd} {tpd+1n} {epd} {tpd+1n+tpw} {epd} {tpd+2n+tpw} {vdd})
* the final supply, read by the control block (a bench-only reference)
Vref vref 0 {vdd}
Rref vref 0 1meg
Vxr xr 0 {xramp}
Rxr xr 0 1meg
Vt0 ts0r 0 0
Vt1 ts1r 0 0
Vt2 ts2r 0 0
Vt3 ts3r 0 0
.param vload=0.6
.include ../cells/vbr_top.spice
.include vbr_fixture.inc
.ic v(xdut.xready.q)={qic} v(xdut.xready.qb)={qbic}
.ic v(xdut.xbias.xstart.cv)={cvic} v(xdut.xbias.xstart.ran)={ranic} v(xdut.xbias.xstart.ranb)={ranbic}
.control
save v(vref) v(xr) v(vdd) v(en) v(ready) v(xdut.vb) v(xdut.xbias.ve2) v(rr0) vl1#branch vl2#branch vl3#branch vl4#branch vl5#branch vl6#branch vl7#branch vl8#branch
* the final supply, from an operating point of the bench reference
* accumulators are variables (set), since each run makes a new plot
op
let vfin = v(vref)
set vfs = "$&vfin"
let xrv = v(xr)
set xrs = "$&xrv"
set klist = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 )
if xrv > 0
  set klist = ( 18 19 )
end
set allok = 1
set worst = 0
set mumin = 1
set pkw = 0
foreach k $klist
  * cases by number: 1 en1_q0, 2 en1_q1, 3 en100_q0, 4 en100_q1, 5 glitch03_q1, 6 glitch1_q1,
  * 7 pd100, 8 ramp1_q0, 9 ramp1_q1, 10 ramp10_q0, 11 ramp10_q1, 12 ramp100_q0, 13 ramp100_q1,
  * 14 pd300, 15 pd3u, 16 sag_cv0, 17 sag_cvdd, 18 rampx_q0, 19 rampx_q1
  set case = en1_q0
  * defaults: constant supply, en from 0 at 1 us with a 1 ns edge, no power-down pulse, no sag
  set tstop = 16e-6
  set tstep = 2e-9
  set uic = ""
  set tpdv = 1
  set tpwv = 100e-9
  set tedv = 1e-9
  set tenv = 1e-6
  set vsv = 1
  set esv = 0
  set trv = 1e-9
  set qv = 0
  set qbv = 1
  set tevmin = 0
  set tevf = 0
  set tstart = 0
  set clrk = 0
  set tsgv = 1
  set sgv = 0
  * .ic fractions of cv, ran, ranb: as power-down leaves them
  set cvv = 1
  set ranv = 0
  set ranbv = 1
  set rampk = 0
  if $k > 7
    if $k < 14
      set rampk = 1
    end
  end
  if $k > 17
    set rampk = 1
  end
  if $k = 2
    set case = en1_q1
    set qv = 1
    set qbv = 0
  end
  if $k = 3
    set case = en100_q0
    set tedv = 100e-9
  end
  if $k = 4
    set case = en100_q1
    set tedv = 100e-9
    set qv = 1
    set qbv = 0
  end
  if $k = 5
    set case = glitch03_q1
    set tpdv = 1.3e-6
    set tpwv = 50e-9
    set tevmin = 1.35e-6
    set qv = 1
    set qbv = 0
  end
  if $k = 6
    set case = glitch1_q1
    set tpdv = 2.0e-6
    set tpwv = 50e-9
    set tevmin = 2.05e-6
    set qv = 1
    set qbv = 0
  end
  if $k = 7
    set case = pd100
    set tpdv = 15e-6
    set tstop = 31e-6
    set tevmin = 15.05e-6
    set tstart = 15e-6
    set clrk = 1
  end
  if $k = 14
    set case = pd300
    set tpdv = 10e-6
    set tpwv = 0.3e-6
    set tstop = 25.3e-6
    set tevmin = 10.15e-6
    set tstart = 10e-6
    set clrk = 1
  end
  if $k = 15
    set case = pd3u
    set tpdv = 10e-6
    set tpwv = 3e-6
    set tstop = 28e-6
    set tevmin = 11.5e-6
    set tstart = 10e-6
    set clrk = 1
  end
  if $k > 15
    if $k < 18
      set case = sag_cv0
      set cvv = 0
      set ranv = 1
      set ranbv = 0
      set qv = 1
      set qbv = 0
      set esv = 1
      set sgv = 1
      set tsgv = 2e-6
      set tstart = 2e-6
      set tevf = 42e-6
      set tstop = 57e-6
      set tstep = 5e-9
      set clrk = 1
    end
  end
  if $k = 17
    set case = sag_cvdd
    set cvv = 1
  end
  if $rampk > 0.5
    set vsv = 0
    set tenv = 100e-9
    set uic = uic
    set cvv = 0
    set ranv = 0
    set ranbv = 0
  end
  if $k = 8
    set case = ramp1_q0
    set trv = 1e-6
  end
  if $k = 9
    set case = ramp1_q1
    set trv = 1e-6
  end
  if $k = 10
    set case = ramp10_q0
    set trv = 10e-6
    set tstop = 26e-6
    set tstep = 4e-9
  end
  if $k = 11
    set case = ramp10_q1
    set trv = 10e-6
    set tstop = 26e-6
    set tstep = 4e-9
  end
  if $k = 12
    set case = ramp100_q0
    set trv = 100e-6
    set tstop = 116e-6
    set tstep = 10e-9
  end
  if $k = 13
    set case = ramp100_q1
    set trv = 100e-6
    set tstop = 116e-6
    set tstep = 10e-9
  end
  if $k > 17
    set case = rampx_q0
    set trv = $xrs
    let tsx = $xrs + 16e-6
    set tstop = "$&tsx"
    let tpx = 2e-9 + $xrs/1e4
    set tstep = "$&tpx"
  end
  if $rampk > 0.5
    set tedv = $trv
  end
  if $k = 9
    set qv = 1
    set qbv = 0
  end
  if $k = 11
    set qv = 1
    set qbv = 0
  end
  if $k = 13
    set qv = 1
    set qbv = 0
  end
  if $k = 19
    set case = rampx_q1
    set qv = 1
    set qbv = 0
  end
  alterparam trmp = $trv
  alterparam ten = $tenv
  alterparam tedge = $tedv
  alterparam tpd = $tpdv
  alterparam tpw = $tpwv
  alterparam tsg = $tsgv
  alterparam sgk = $sgv
  alterparam epd = 0
  * vs0, es0, qic, qbic, cvic, ranic, ranbic are fractions of the supply
  let vsn = $vsv*$vfs
  let esn = $esv*$vfs
  let qn = $qv*$vfs
  let qbn = $qbv*$vfs
  let cvn = $cvv*$vfs
  let rn = $ranv*$vfs
  let rbn = $ranbv*$vfs
  alterparam vs0 = $&vsn
  alterparam es0 = $&esn
  alterparam qic = $&qn
  alterparam qbic = $&qbn
  alterparam cvic = $&cvn
  alterparam ranic = $&rn
  alterparam ranbic = $&rbn
  reset
  tran $tstep $tstop 0 $tstep $uic
  let n = length(time)
  let tend = time[n-1]
  let dt = time[1,n-1] - time[0,n-2]
  let tm = (time[1,n-1] + time[0,n-2])/2
  let tr = time[1,n-1]
  let wf = (tm ge tend - 1e-6)
  let wfs = mean(dt*wf)
  let y = (v(xdut.vb) - v(xdut.xbias.ve2))*1e-6/v(rr0)
  let mu = mean(dt*wf*(y[1,n-1] + y[0,n-2])/2)/wfs
  let i1 = vl1#branch
  let i2 = vl2#branch
  let i3 = vl3#branch
  let i4 = vl4#branch
  let i5 = vl5#branch
  let i6 = vl6#branch
  let i7 = vl7#branch
  let i8 = vl8#branch
  let y = i1
  let f1 = mean(dt*wf*(y[1,n-1] + y[0,n-2])/2)/wfs
  let y = i2
  let f2 = mean(dt*wf*(y[1,n-1] + y[0,n-2])/2)/wfs
  let y = i3
  let f3 = mean(dt*wf*(y[1,n-1] + y[0,n-2])/2)/wfs
  let y = i4
  let f4 = mean(dt*wf*(y[1,n-1] + y[0,n-2])/2)/wfs
  let y = i5
  let f5 = mean(dt*wf*(y[1,n-1] + y[0,n-2])/2)/wfs
  let y = i6
  let f6 = mean(dt*wf*(y[1,n-1] + y[0,n-2])/2)/wfs
  let y = i7
  let f7 = mean(dt*wf*(y[1,n-1] + y[0,n-2])/2)/wfs
  let y = i8
  let f8 = mean(dt*wf*(y[1,n-1] + y[0,n-2])/2)/wfs
  let ok = 1
  if mu < $mumin
    set mumin = "$&mu"
  end
  if mu < 0.3e-6
    let ok = 0
  end
  let fmin = f1
  if f2 < fmin
    let fmin = f2
  end
  if f3 < fmin
    let fmin = f3
  end
  if f4 < fmin
    let fmin = f4
  end
  if f5 < fmin
    let fmin = f5
  end
  if f6 < fmin
    let fmin = f6
  end
  if f7 < fmin
    let fmin = f7
  end
  if f8 < fmin
    let fmin = f8
  end
  if fmin < 0.1e-6
    let ok = 0
  end
  let vh = $vfs/2
  * the event
  if $trv > 0.5e-6
    let tev = 100e-9 + $trv
  else
    let m = (v(en) gt vh)*(time ge $tevmin)
    let tev = vecmin(time*m + 1*(1-m))
  end
  if $tevf > 0
    let tev = $tevf
  end
  if tev > tend
    let ok = 0
  end
  * power-downs and sags: the window opens when ready has cleared after en's fall or the
  * sag's start, which must come before any output drops below 90 %; the forced-1 edge
  * cases: 10 ns after the store's release
  let tst = $tstart
  if $clrk > 0.5
    let rl = (v(ready) lt vh)*(time ge $tstart)
    let tst = vecmin(time*rl + 1*(1-rl))
    let s0 = vl1#branch/f1
    let s0 = (s0 + vl2#branch/f2 - abs(s0 - vl2#branch/f2))/2
    let s0 = (s0 + vl3#branch/f3 - abs(s0 - vl3#branch/f3))/2
    let s0 = (s0 + vl4#branch/f4 - abs(s0 - vl4#branch/f4))/2
    let s0 = (s0 + vl5#branch/f5 - abs(s0 - vl5#branch/f5))/2
    let s0 = (s0 + vl6#branch/f6 - abs(s0 - vl6#branch/f6))/2
    let s0 = (s0 + vl7#branch/f7 - abs(s0 - vl7#branch/f7))/2
    let s0 = (s0 + vl8#branch/f8 - abs(s0 - vl8#branch/f8))/2
    let lw = (s0 lt 0.9)*(time ge $tstart)
    let tlow = vecmin(time*lw + 1*(1-lw))
    if tst > tlow
      let ok = 0
    end
    * the sags: a steady run over the 0.5 us before the sag, every output within 2 % and
    * ready high
    if $sgv > 0.5
      let x0 = vl1#branch/f1
      let x0 = (x0 + vl2#branch/f2 + abs(x0 - vl2#branch/f2))/2
      let x0 = (x0 + vl3#branch/f3 + abs(x0 - vl3#branch/f3))/2
      let x0 = (x0 + vl4#branch/f4 + abs(x0 - vl4#branch/f4))/2
      let x0 = (x0 + vl5#branch/f5 + abs(x0 - vl5#branch/f5))/2
      let x0 = (x0 + vl6#branch/f6 + abs(x0 - vl6#branch/f6))/2
      let x0 = (x0 + vl7#branch/f7 + abs(x0 - vl7#branch/f7))/2
      let x0 = (x0 + vl8#branch/f8 + abs(x0 - vl8#branch/f8))/2
      let pre = (time ge $tstart - 0.5e-6)*(time le $tstart)
      let pmin = vecmin(s0*pre + 2*(1-pre))
      let pmax = vecmax(x0*pre)
      let prdy = vecmin(v(ready)*pre + 10*(1-pre))
      if pmin < 0.98
        let ok = 0
      end
      if pmax > 1.02
        let ok = 0
      end
      if prdy < vh
        let ok = 0
      end
    end
  end
  if $qv > 0.5
    if $trv < 0.5e-6
      if $clrk < 0.5
        let tst = 10e-9
      end
    end
  end
  * peaks of the supply ramps count from the moment the supply passes half its final value
  let ph = v(vdd) gt vh
  let tph = vecmin(time*ph + 1*(1-ph))
  let inw = time ge tst
  let rh = (v(ready) gt vh)*inw
  let ru = ((rh[1,n-1] - rh[0,n-2]) gt 0.5)
  let trl = vecmax(tr*ru)
  if rh[n-1] < 0.5
    let ok = 0
  end
  if ok > 0.5
    let s1 = i1/f1
    let s2 = i2/f2
    let s3 = i3/f3
    let s4 = i4/f4
    let s5 = i5/f5
    let s6 = i6/f6
    let s7 = i7/f7
    let s8 = i8/f8
    let smin = s1
    let smax = s1
    let smin = (smin + s2 - abs(smin - s2))/2
    let smax = (smax + s2 + abs(smax - s2))/2
    let smin = (smin + s3 - abs(smin - s3))/2
    let smax = (smax + s3 + abs(smax - s3))/2
    let smin = (smin + s4 - abs(smin - s4))/2
    let smax = (smax + s4 + abs(smax - s4))/2
    let smin = (smin + s5 - abs(smin - s5))/2
    let smax = (smax + s5 + abs(smax - s5))/2
    let smin = (smin + s6 - abs(smin - s6))/2
    let smax = (smax + s6 + abs(smax - s6))/2
    let smin = (smin + s7 - abs(smin - s7))/2
    let smax = (smax + s7 + abs(smax - s7))/2
    let smin = (smin + s8 - abs(smin - s8))/2
    let smax = (smax + s8 + abs(smax - s8))/2
    let out2 = ((smax gt 1.02) + (smin lt 0.98)) gt 0.5
    let tout = vecmax(time*out2*inw)
    let t90 = vecmax(time*(smin lt 0.9)*inw)
    * first moment ready is high in the window
    let trh = vecmin(time*rh + 1*(1-rh))
    let tw = tout
    if trl > tw
      let tw = trl
    end
    let c_us = (tw - tev)*1e6
    let c_margin_ns = (trh - t90)*1e9
    if c_us < 0
      let c_us = 0
    end
    let c_peak = vecmax(smax*inw*(time ge tph))
    echo case_us_$case = $&c_us
    echo case_margin_ns_$case = $&c_margin_ns
    echo case_peak_$case = $&c_peak
    if c_peak > $pkw
      set pkw = "$&c_peak"
    end
    if c_margin_ns < 0
      set allok = 0
    end
    if c_us > $worst
      set worst = "$&c_us"
    end
  else
    echo case_us_$case = none
    echo case_margin_ns_$case = none
    echo case_peak_$case = none
    set allok = 0
  end
end
let master_ua = $mumin*1e6
print master_ua
if $mumin < 0.3e-6
  set allok = 0
end
if $allok > 0.5
  let worst_us = $worst
  let peak_ratio = $pkw
  print worst_us
  print peak_ratio
else
  echo "worst_us = none"
  echo "peak_ratio = none"
end
.endc
.end
