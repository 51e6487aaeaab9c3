sgood: ready against the headroom signal h in the whole macro, en high, the supply swept slowly down and up
* Prints trip_fall_v, hold_pct, trip_rise_v, hyst_mv, i_on_ua, i_off_na and master_ua.
* en rises with the supply's value at 1 us (1 ns edge); the supply holds the corner's vdd to
* 20 us, falls to 1.2 V at 120 us, rises back to vdd at 220 us and holds; en falls at 230 us.
*   master_ua    master current, mean over 15 to 20 us (the top)
*   trip_fall_v  supply at ready's first fall after its first rise (both above half the supply,
*                en high); none if ready never rises or never falls
*   hold_pct     master current 20 ns before that moment over the top, in %
*   trip_rise_v  supply at ready's last rise after that fall; none if ready does not rise again
*                or is not high 225 to 230 us
*   hyst_mv      trip_rise_v less trip_fall_v
* A second copy of vbr_sgood alone, on its own supply source at the macro's supply, has its vg,
* nd and nrun follow the macro's:
*   i_on_ua      its supply current with en high, mean over 15 to 20 us
*   i_off_na     its supply current with en low, mean over 240 to 250 us
* Every figure is none when the master current at the top is below 0.3 uA.
Vdd vdd 0 pwl(0 {vdd} 20u {vdd} 120u 1.2 220u {vdd})
Ven enr 0 pwl(0 0 1u 0 1.001u {vdd} 20u {vdd} 120u 1.2 220u {vdd} 230u {vdd} 230.001u 0)
Vt0 ts0r 0 0
Vt1 ts1r 0 0
Vt2 ts2r 0 0
Vt3 ts3r 0 0
.param vload=0.6
.include ../cells/vbr_top.spice
.include vbr_fixture.inc
* the lone copy: supply through an ammeter, vg, nd and nrun from the macro
Bs2 s2i 0 v=v(vdd)
Vs2 s2i s2 0
Bg2 g2 0 v=v(xdut.xbias.vg)
Bn2 n2 0 v=v(xdut.xbias.nd)
Br2 r2 0 v=v(xdut.nrun)
Xg2 s2 0 g2 n2 r2 h2 vbr_sgood
* h's load in the macro: four gates and wire
Ch2 h2 0 10f
.control
set num_threads=1
save v(vdd) v(ready) v(xdut.vb) v(xdut.xbias.ve2) v(rr0) vs2#branch
tran 10n 250u 0 10n
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let tm = (time[1,n-1] + time[0,n-2])/2
let im = (v(xdut.vb) - v(xdut.xbias.ve2))*1e-6/v(rr0)
* window means by the trapezoid rule
let wt = (tm ge 15u)*(tm le 20u)
let y = im
let top = mean(dt*wt*(y[1,n-1] + y[0,n-2])/2)/mean(dt*wt)
let y = vs2#branch
let ion = mean(dt*wt*(y[1,n-1] + y[0,n-2])/2)/mean(dt*wt)
let wo = (tm ge 240u)*(tm le 250u)
let ioff = mean(dt*wo*(y[1,n-1] + y[0,n-2])/2)/mean(dt*wo)
let master_ua = top*1e6
print master_ua
* ready high; edges counted while en is high (1.1 to 230 us)
let rh = v(ready) gt v(vdd)/2
let we = (time[1,n-1] gt 1.1u)*(time[1,n-1] lt 230u)
let ru = ((rh[1,n-1] - rh[0,n-2]) gt 0.5)*we
let fl = ((rh[0,n-2] - rh[1,n-1]) gt 0.5)*we
let tr = vecmin(time[1,n-1]*ru + 1*(1 - ru))
* first fall after the first rise
let fl = fl*(time[1,n-1] gt tr)
let tf = vecmin(time[1,n-1]*fl + 1*(1 - fl))
* last rise after that fall, and ready high at the sweep's end
let ru = ru*(time[1,n-1] gt tf)
let tl = vecmax(time[1,n-1]*ru)
let hend = vecmin(rh*(time ge 225u)*(time le 229.9u) + 1*((time lt 225u) + (time gt 229.9u)))
if top > 0.3u
  if (tr < 1) & (tf < 1)
    let trip_fall_v = vecmax(v(vdd)*(time eq tf))
    let pre = time lt (tf - 20n)
    let tp = vecmax(time*pre)
    let hold_pct = 100*vecmax(im*(time eq tp))/top
    print trip_fall_v
    print hold_pct
    if (tl > tf) & (hend > 0.5)
      let trip_rise_v = vecmax(v(vdd)*(time eq tl))
      let hyst_mv = 1000*(trip_rise_v - trip_fall_v)
      print trip_rise_v
      print hyst_mv
    else
      echo "trip_rise_v = none"
      echo "hyst_mv = none"
    end
  else
    echo "trip_fall_v = none"
    echo "hold_pct = none"
    echo "trip_rise_v = none"
    echo "hyst_mv = none"
  end
  let i_on_ua = ion*1e6
  let i_off_na = ioff*1e9
  print i_on_ua
  print i_off_na
else
  echo "trip_fall_v = none"
  echo "hold_pct = none"
  echo "trip_rise_v = none"
  echo "hyst_mv = none"
  echo "i_on_ua = none"
  echo "i_off_na = none"
end
.endc
.end
