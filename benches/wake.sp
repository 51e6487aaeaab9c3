wake: wake-up of vasbiasref from power-down, en rising with a 1 ns edge
* Prints wake_us, ready_margin_ns, startup_pct, peak_ratio, trip_pct, undershoot_pct,
* ready_falls and master_ua.
* The macro starts from its own operating point with en low (power-down); en rises at
* 1 us with a 1 ns edge through the fixture's 1 kohm; the run ends 15 us after en.
*   final_k         mean of output k over the last 1 us (15 to 16 us)
*   wake_us         en at the pin (50 %) to the later of: the last moment any output is
*                   outside 2 % of its final, and ready's last rise
*   ready_margin_ns ready's first rise less the last moment any output is below 90 %
*   startup_pct     the injector's current, mean over 8 to 10 us after en, over the master
*   peak_ratio      the largest output current over its own final
*   trip_pct        the mean of the outputs at ready's first rise, in % of their finals
*   undershoot_pct  after the first peak (the top of the first excursion of any output above
*                   its final), the deepest fall of any output below its own final, in % of
*                   final; 0 if none falls below, or none ever rises above its final
*   ready_falls     the falls of ready after its first rise, to the end of the run
* Every figure is none when the master current is below 0.3 uA or ready never rises.
* The injector current is read from a replica of vbr_start's XINJ (nfet_01v8 W 1 L 2) whose gate
* and drain follow the kick line and vg: extraction renumbers the macro's own devices.
Vdd vdd 0 {vdd}
Ven enr 0 pwl(0 0 1u 0 1.001u {vdd})
Vt0 ts0r 0 0
Vt1 ts1r 0 0
Vt2 ts2r 0 0
Vt3 ts3r 0 0
.param vload=0.6
.include ../cells/vbr_top.spice
.include vbr_fixture.inc
* injector replica
Brg rg 0 v=v(xdut.xbias.kick)
Brd rdd 0 v=v(xdut.xbias.vg)
Vri rdd rd 0
XRI rd rg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
save v(vdd) v(en) v(ready) v(xdut.vb) v(xdut.xbias.ve2) v(rr0) vl1#branch vl2#branch vl3#branch vl4#branch vl5#branch vl6#branch vl7#branch vl8#branch vri#branch
tran 2n 16u 0 2n
let big = 1
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let tm = (time[1,n-1] + time[0,n-2])/2
let tr = time[1,n-1]
* window means by the trapezoid rule: final window 15..16 us, injector window 9..11 us
let wf = (tm ge 15u) * (tm le 16u)
let wfs = mean(dt*wf)
let wi = (tm ge 9u) * (tm le 11u)
let wis = mean(dt*wi)
let imaster = (v(xdut.vb) - v(xdut.xbias.ve2))*1e-6/v(rr0)
let y = imaster
let mu = mean(dt*wf*(y[1,n-1] + y[0,n-2])/2)/wfs
let y = vri#branch
let iinj = mean(dt*wi*(y[1,n-1] + y[0,n-2])/2)/wis
* outputs: the current into each next-stage source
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
let master_ua = mu*1e6
print master_ua
let ok = 1
if mu < 0.3u
  let ok = 0
end
* finals must be positive before any ratio is taken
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
if fmin < 0.1u
  let ok = 0
end
* en at the pin: first time above vdd/2
let vh = v(vdd)[0]/2
let m = v(en) gt vh
let ten = vecmin(time*m + 1*(1-m))
if ten > 0.99
  let ok = 0
end
* ready: rises between samples
let r = v(ready) gt vh
let ru = (r[1,n-1] - r[0,n-2]) gt 0.5
let tr1 = vecmin(tr*ru + 1*(1-ru))
let trl = vecmax(tr*ru)
if tr1 > 0.99
  let ok = 0
end
if ok > 0.5
  * share of each output against its final, and the worst of the eight at each moment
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
  * last moment any output is outside 2 %, and below 90 %
  let out2 = (smax gt 1.02) + (smin lt 0.98)
  let out2 = out2 gt 0.5
  let tout = vecmax(time*out2)
  let lo90 = smin lt 0.9
  let t90 = vecmax(time*lo90)
  let tw = tout
  if trl > tw
    let tw = trl
  end
  let wake_us = (tw - ten)*1e6
  let ready_margin_ns = (tr1 - t90)*1e9
  let startup_pct = 100*iinj/mu
  let peak_ratio = vecmax(smax)
  * mean share at ready's first rise (the sample that ends the rising step)
  let sel = time eq tr1
  let smean = (s1 + s2 + s3 + s4 + s5 + s6 + s7 + s8)/8
  let trip_pct = 100*vecmax(smean*sel)
  * first peak: the top of smax between its first rise past 1 and its next fall below 1
  let up = smax ge 1
  let upr = (up[1,n-1] - up[0,n-2]) gt 0.5
  let tup = vecmin(tr*upr + big*(1-upr))
  let dnr = (up[0,n-2] - up[1,n-1]) gt 0.5
  let dna = dnr*(tr gt tup)
  let tdn = vecmin(tr*dna + big*(1-dna))
  let undershoot_pct = 0
  if tup < 0.99
    let win = (time ge tup)*(time le tdn)
    let pkv = vecmax(smax*win)
    let pks = win*(smax ge pkv)
    let tpk = vecmin(time*pks + big*(1-pks))
    let aft = time gt tpk
    let undershoot_pct = 100*vecmax((1 - smin)*aft)
  end
  * falls of ready after its first rise
  let rdn = (r[0,n-2] - r[1,n-1]) gt 0.5
  let rdn = rdn*(tr gt tr1)
  let ready_falls = mean(rdn)*length(rdn)
  * waveform for the datasheet's plot (make datasheet-plots)
  wrdata wake_wave.txt smin smax v(ready) v(en)
  print wake_us
  print ready_margin_ns
  print startup_pct
  print peak_ratio
  print trip_pct
  print undershoot_pct
  print ready_falls
else
  echo "wake_us = none"
  echo "ready_margin_ns = none"
  echo "startup_pct = none"
  echo "peak_ratio = none"
  echo "trip_pct = none"
  echo "undershoot_pct = none"
  echo "ready_falls = none"
end
.endc
.end
