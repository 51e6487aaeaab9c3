vbr_ready trip: coarse detection, the settling delay and the loss filter, on the core fed at a share of final
* vbr_core carries x i_f in each branch from two sources (100 Mohm across each, a cascoded
* mirror's output), as the mirror feeds it at a share x of final; the bias diode (nfet W4 L4, as
* the mirror's) carries x i_f too. i_f = delta-VBE / R at this corner, from an operating point at
* 1 uA. vbr_ready reads va, vb and nbias as in vbr_top; nrun and pd are driven here. h comes from
* a vbr_sgood watching a replica of the reference branch as cells/vbr_mirror.spice sizes it (two
* units with their cascodes into xmn, mnd fed x i_f as mp feeds it, vcas from its own bias).
*   i_f_ua      i_f
*   x_c         x at coarse detection's rise (crs above half the supply), x ramped from 0.3 to
*               1.2 of final in 40 us
*   x_cf        x at its fall, x ramped back down in 40 us
*   t_c_ns      crs's rise after a step of x from 0.4 to 1 (1 ns); none if crs is high before it
*   td_ns       ready's rise after crs's rise in the same step: the settling delay
*   td_clear_ns ready's rise after a 50 ns pulse of nrun (not running) 4 us after the step, from
*               the pulse's end
*   restart_pct ready's rise after the later of the pulse's end and crs's return over td_ns, in %:
*               100 when the delay restarts from zero
*   t_loss_ns   ready's fall after crs's fall, x stepped from 1 back to 0.4 at 9 us: the loss
*               filter's time; none if ready is not high before or never falls
* A low supply, the core at full share: the supply ramps from 1.0 V to vdd in 60 us with x = 1 and
* running; the replica is starved while its reference current is below 90 % of its value at vdd.
*   low_set     1 if ready is high at any moment while the replica is starved, else 0
*   low_crs     1 if coarse detection is high at any moment while the replica is starved (the
*               case then reaches h), else 0
*   set_v       the supply at ready's first rise in the ramp; none if ready never rises
*   set_pct     the replica's reference current at that moment over its value at vdd, in %
* Every figure is none when i_f is below 0.3 uA, and each one whose edge never comes.
.param if=1u
Vdd vdd 0 pwl(0 {vdd} 1 {vdd})
Ia vdd na {if}
Roa vdd na 100meg
Vsa na va 0
Ib vdd nb {if}
Rob vdd nb 100meg
Vsb nb vb 0
Cwa va 0 20f
Cwb vb 0 20f
Xcore va vb ve2 0 vbr_core
Inb vdd nbias {if}
XND nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwn nbias 0 20f
* replica of the reference branch: units and cascodes, xmn, mnd, as vbr_mirror
XRU1 rs1 rg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC1 rg rcas rs1 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XRU2 rs2 rg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC2 rg rcas rs2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XRN rg rnd rms 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmn rms 0 0
XRD rnd rnd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mp's output: x i_f, 100 Mohm across it
Ind vdd nd0 {if}
Rond vdd nd0 100meg
Vsn nd0 rnd 0
* vcas: the mirror's cascode bias, its supply switch and park clamp on nrun
XRSB rxb nrun vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRMB rcas rcas rxb vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNB rcas nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRPK rcas nrun 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* vg's load: the other thirteen units' gates, 138 um2, two thirds of cox, and wire
Cwg rg 0 0.8p
Cwd rnd 0 5f
Cwv rcas 0 40f
Xsg vdd 0 rg rnd nrun h vbr_sgood
Cwh h 0 10f
* not running until 0.5 us
Vnr nrun 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
Vpd pd 0 0
Xdut vdd 0 va vb nbias nrun pd h ready crs vbr_ready
* ready into a synchroniser's gate and wire; crs into the start-up's gates and wire
Cwr ready 0 15f
Cwc crs 0 15f
.control
set num_threads=1
op
let dv = v(va) - v(ve2)
let ib0 = i(vsb)
let r = (v(vb) - v(ve2))/ib0
let i_f = dv/r
let ifu = i_f*1e6
echo "i_f_ua = $&ifu"
set ifs = "$&i_f"
let ok = 1
if i_f < 0.3e-6
  let ok = 0
end
set oks = "$&ok"
let vfull = v(vdd)
set vds = "$&vfull"
* 1. x from 0.3 to 1.2 of final in 40 us, and back
let x0 = 0.3*$ifs
let x1 = 1.2*$ifs
alter @ia[pwl] = [ 0 $&x0 1u $&x0 41u $&x1 42u $&x1 82u $&x0 ]
alter @ib[pwl] = [ 0 $&x0 1u $&x0 41u $&x1 42u $&x1 82u $&x0 ]
alter @inb[pwl] = [ 0 $&x0 1u $&x0 41u $&x1 42u $&x1 82u $&x0 ]
alter @ind[pwl] = [ 0 $&x0 1u $&x0 41u $&x1 42u $&x1 82u $&x0 ]
tran 10n 82u 0 10n
let vh = $vds/2
let xs = i(vsb)/$ifs
let n = length(time)
let up = (v(crs) gt vh)*(time ge 1u)*(time le 41.5u)
let dn = (v(crs) lt vh)*(time ge 42u)
let kup = vecmin(time*up + 1*(1 - up))
let kdn = vecmin(time*dn + 1*(1 - dn))
if kup < 1
  let x_c = vecmax(xs*(time eq kup))
  if $oks > 0.5
    print x_c
  else
    echo "x_c = none"
  end
else
  echo "x_c = none"
end
if kdn < 1
  let x_cf = vecmax(xs*(time eq kdn))
  if $oks > 0.5
    print x_cf
  else
    echo "x_cf = none"
  end
else
  echo "x_cf = none"
end
* 2. a step of x from 0.4 to 1 at 2 us, a 50 ns pulse of nrun at 6 us, x back to 0.4 at 9 us
let s0 = 0.4*$ifs
let s1 = 1.0*$ifs
set s1s = "$&s1"
alter @ia[pwl] = [ 0 $&s0 2u $&s0 2.001u $&s1 9u $&s1 9.001u $&s0 ]
alter @ib[pwl] = [ 0 $&s0 2u $&s0 2.001u $&s1 9u $&s1 9.001u $&s0 ]
alter @inb[pwl] = [ 0 $&s0 2u $&s0 2.001u $&s1 9u $&s1 9.001u $&s0 ]
alter @ind[pwl] = [ 0 $&s0 2u $&s0 2.001u $&s1 9u $&s1 9.001u $&s0 ]
alter @vnr[pwl] = [ 0 $vds 0.5u $vds 0.501u 0 6u 0 6.001u $vds 6.051u $vds 6.052u 0 ]
tran 2n 14u 0 2n
let vh = $vds/2
let c1 = (v(crs) gt vh)*(time ge 2u)
let r1 = (v(ready) gt vh)*(time ge 2u)*(time lt 6u)
let r2 = (v(ready) gt vh)*(time ge 6.052u)
let rl = (v(ready) lt vh)*(time ge 6u)*(time lt 6.052u)
let tc = vecmin(time*c1 + 1*(1 - c1))
let tr = vecmin(time*r1 + 1*(1 - r1))
let tr2 = vecmin(time*r2 + 1*(1 - r2))
let low = vecmax(rl)
* crs's return after the pulse: its first high moment from the pulse's end on
let c2 = (v(crs) gt vh)*(time ge 6.052u)
let tc2 = vecmin(time*c2 + 1*(1 - c2))
let tst = 6.052u
if tc2 > tst
  let tst = tc2
end
* coarse detection must be low before the step
let pre = vecmax((v(crs) gt vh)*(time ge 1.5u)*(time lt 2u))
if (tc < 1) & (tr < 1) & (pre < 0.5) & ($oks > 0.5)
  let t_c_ns = (tc - 2u)*1e9
  let td_ns = (tr - tc)*1e9
  print t_c_ns td_ns
else
  echo "t_c_ns = none"
  echo "td_ns = none"
end
* ready must have fallen during the pulse
if (tr2 < 1) & (low > 0.5) & ($oks > 0.5)
  let td_clear_ns = (tr2 - 6.052u)*1e9
  print td_clear_ns
  if (tc < 1) & (tr < 1) & (pre < 0.5) & (tc2 < 1)
    let restart_pct = 100*(tr2 - tst)/(tr - tc)
    print restart_pct
  else
    echo "restart_pct = none"
  end
else
  echo "td_clear_ns = none"
  echo "restart_pct = none"
end
* the loss filter: ready high 8.5 to 9 us, then crs's fall and ready's fall
let rhi = vecmin((v(ready) gt vh) + 1*((time lt 8.5u) + (time gt 9u)))
let cf1 = (v(crs) lt vh)*(time ge 9u)
let rf1 = (v(ready) lt vh)*(time ge 9u)
let tcf = vecmin(time*cf1 + 1*(1 - cf1))
let trf = vecmin(time*rf1 + 1*(1 - rf1))
if (rhi > 0.5) & (tcf < 1) & (trf < 1) & ($oks > 0.5)
  let t_loss_ns = (trf - tcf)*1e9
  print t_loss_ns
else
  echo "t_loss_ns = none"
end
* 3. a low supply, the core at full share: 1.0 V to vdd in 60 us, running from 0.5 us
alter @ia[pwl] = [ 0 $s1s 1 $s1s ]
alter @ib[pwl] = [ 0 $s1s 1 $s1s ]
alter @inb[pwl] = [ 0 $s1s 1 $s1s ]
alter @ind[pwl] = [ 0 $s1s 1 $s1s ]
alter @vnr[pwl] = [ 0 1.0 0.5u 1.0 0.501u 0 ]
alter @vdd[pwl] = [ 0 1.0 1u 1.0 61u $vds ]
tran 10n 64u 0 10n
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let tm = (time[1,n-1] + time[0,n-2])/2
let y = i(vmn)
let wt = tm ge 62u
let itop = mean(dt*wt*(y[1,n-1] + y[0,n-2])/2)/mean(dt*wt)
let hv = v(vdd)/2
let stv = (i(vmn) lt 0.9*itop)*(time ge 0.6u)
let low_set = vecmax((v(ready) gt hv)*stv)
let low_crs = vecmax((v(crs) gt hv)*stv)
let ru = (v(ready) gt hv)*(time ge 0.6u)
let tru = vecmin(time*ru + 1*(1 - ru))
if ($oks > 0.5) & (itop > 0.5*$ifs)
  print low_set low_crs
  if tru < 1
    let set_v = vecmax(v(vdd)*(time eq tru))
    let set_pct = 100*vecmax(i(vmn)*(time eq tru))/itop
    print set_v set_pct
  else
    echo "set_v = none"
    echo "set_pct = none"
  end
else
  echo "low_set = none"
  echo "low_crs = none"
  echo "set_v = none"
  echo "set_pct = none"
end
.endc
.end
