vbr_ready trip: coarse detection and the settling delay, on the core fed at a share of final
* vbr_core carries x i_f in each branch from two sources (100 Mohm across each, a cascoded
* mirror's output), as the mirror feeds it at a share x of final; the bias diode (nfet W4 L4, as
* the mirror's) carries x i_f too. i_f = delta-VBE / R at this corner, from an operating point at
* 1 uA. vbr_ready reads va, vb and nbias as in vbr_top; nrun and pd are driven here.
*   i_f_ua      i_f
*   x_c         x at coarse detection's rise (crs above half the supply), x ramped from 0.3 to
*               1.2 of final in 40 us
*   x_cf        x at its fall, x ramped back down in 40 us
*   t_c_ns      crs's rise after a step of x from 0.4 to 1 (1 ns); none if crs is high before it
*   td_ns       ready's rise after crs's rise in the same step: the settling delay
*   td_clear_ns ready's rise after a 50 ns pulse of nrun (not running) 4 us after the step, from
*               the pulse's end; equal to t_c_ns + td_ns when the delay restarts from zero
*   restart_pct td_clear_ns over t_c_ns + td_ns, in %
* Every figure is none when i_f is below 0.3 uA, and each one whose edge never comes.
.param if=1u
Vdd vdd 0 {vdd}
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
* not running until 0.5 us
Vnr nrun 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
Vpd pd 0 0
* headroom good
Vh h 0 {vdd}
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
* 1. x from 0.3 to 1.2 of final in 40 us, and back
let x0 = 0.3*$ifs
let x1 = 1.2*$ifs
alter @ia[pwl] = [ 0 $&x0 1u $&x0 41u $&x1 42u $&x1 82u $&x0 ]
alter @ib[pwl] = [ 0 $&x0 1u $&x0 41u $&x1 42u $&x1 82u $&x0 ]
alter @inb[pwl] = [ 0 $&x0 1u $&x0 41u $&x1 42u $&x1 82u $&x0 ]
tran 10n 82u 0 10n
let vh = v(vdd)[0]/2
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
* 2. a step of x from 0.4 to 1 at 2 us, then a 50 ns pulse of nrun at 6 us
let s0 = 0.4*$ifs
let s1 = 1.0*$ifs
alter @ia[pwl] = [ 0 $&s0 2u $&s0 2.001u $&s1 ]
alter @ib[pwl] = [ 0 $&s0 2u $&s0 2.001u $&s1 ]
alter @inb[pwl] = [ 0 $&s0 2u $&s0 2.001u $&s1 ]
alter @vnr[pwl] = [ 0 $&vh 0.5u $&vh 0.501u 0 6u 0 6.001u $&vh 6.051u $&vh 6.052u 0 ]
tran 2n 10u 0 2n
let vh = v(vdd)[0]/2
let c1 = (v(crs) gt vh)*(time ge 2u)
let r1 = (v(ready) gt vh)*(time ge 2u)*(time lt 6u)
let r2 = (v(ready) gt vh)*(time ge 6.052u)
let rl = (v(ready) lt vh)*(time ge 6u)*(time lt 6.052u)
let tc = vecmin(time*c1 + 1*(1 - c1))
let tr = vecmin(time*r1 + 1*(1 - r1))
let tr2 = vecmin(time*r2 + 1*(1 - r2))
let low = vecmax(rl)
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
  if (tc < 1) & (tr < 1) & (pre < 0.5)
    let restart_pct = 100*td_clear_ns/((tr - 2u)*1e9)
    print restart_pct
  else
    echo "restart_pct = none"
  end
else
  echo "td_clear_ns = none"
  echo "restart_pct = none"
end
.endc
.end
