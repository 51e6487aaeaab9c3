vbr_start inject: the injector's bounded current out of vg, and its end once the loop runs
* Prints inj_ua, master_ua, inj_share, resid_pct, kick_run_mv, boost_run_mv and temp_c.
* vbr_start alone, loaded as in the macro. en rises at 1 us (1 ns edge, 1 kohm, 10 fF); vg is
* held at 0.6 V (its working level) by Vvg, the ammeter: after the pre-charge edge, Vvg carries
* only the injector's current. Phase 1 (no loop current): nd is a diode copy of Mnd with no
* current, isense gets none, vo sits at vdd (Mp off). Phase 2 (running): from 6 us, 0.94 I into
* the nd diode (Mp's share in regulation), I into isense from a pfet copy, and vo at vdd - 0.7 V,
* past Mp's edge; from 8 us coarse detection (crs) is high.
*   master_ua  I = (kT/q) ln 8 / R, R read from a copy of the core resistor fed with 1 uA
*   inj_ua     injector current, mean over 4.5 to 5.5 us
*   inj_share  inj_ua / 2 I: the share of vg's final current (2 I, the reference diode's)
*              that the injector alone can make
*   resid_pct  injector current 10 to 11 us (running, coarse) over I, in %
*   kick_run_mv   the kick line at 11 us
*   boost_run_mv  the boost line at 11 us
* Every figure is none unless the block is enabled (pd low, pdb high), the kick line is up and
* settled in phase 1 (two halves of the window within 2 %), the boost line is up in phase 1, the
* injector carries at least 10 nA, and nd conducts in phase 2.
Vdd vdd 0 {vdd}
Xdut vdd 0 en vg nd vo isense pd pdb nrun park kick boost crs vbr_start
* en: 1 ns edge through 1 kohm, 10 fF at the pin
Ven enr 0 pwl(0 0 1u 0 1.001u {vdd})
Ren enr en 1k
Cen en 0 10f
* vg at its working level; Vvg is the ammeter
Vvg vg 0 0.6
* pd, pdb: gates in the mirror, OTA, ready and mux (about 35 and 15 fF) and 30 fF of wire each
Cpd pd 0 65f
Cpdb pdb 0 45f
* boost: the OTA's boost tail (W 4.5 L 2) and 20 fF of wire
XTB 0 boost 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=2 ad=1.305 as=1.305 pd=9.58 ps=9.58
Cbo boost 0 20f
* vo: at vdd (Mp off), then 0.7 V below it from 6 us; crs (coarse detection) high from 8 us
Vvo vo 0 pwl(0 {vdd} 6u {vdd} 6.1u {vdd-0.7})
Vcr crs 0 pwl(0 0 8u 0 8.001u {vdd})
* nd: Mnd (the diode), Mn's gate (W 4 L 2) and 5 fF of wire; Mp's current from a source
XMD nd nd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN 0 nd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cnd nd 0 5f
Bnd vdd nd i=0.94e-6*v(im)*v(run)
* isense: a pfet copy (W 1 L 3, as the mirror's sense unit) of a diode fed with I, 10 fF of wire
XSD gs gs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSS isense gs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Bsd gs 0 i=1e-6*v(im)*v(run)
Cis isense 0 10f
* nrun, park: ready's and the mirror's gates and 15 fF of wire
Cnr nrun 0 30f
Cpk park 0 25f
* phase 2 from 6 us: v(run) 0 -> 1
Vrun run 0 pwl(0 0 6u 0 6.1u 1)
* instruments: the run's temperature, the core resistor (eight res_high_po, w 0.69 l 13.08)
* with 1 uA, and I in uA as node im
Btemp tsense 0 v=temper
Rtemp tsense 0 1meg
Iref 0 rr0 1u
XRr1 rr0 rr1 0 sky130_fd_pr__res_high_po w=0.69 l=13.08
XRr2 rr1 rr2 0 sky130_fd_pr__res_high_po w=0.69 l=13.08
XRr3 rr2 rr3 0 sky130_fd_pr__res_high_po w=0.69 l=13.08
XRr4 rr3 rr4 0 sky130_fd_pr__res_high_po w=0.69 l=13.08
XRr5 rr4 rr5 0 sky130_fd_pr__res_high_po w=0.69 l=13.08
XRr6 rr5 rr6 0 sky130_fd_pr__res_high_po w=0.69 l=13.08
XRr7 rr6 rr7 0 sky130_fd_pr__res_high_po w=0.69 l=13.08
XRr8 rr7 0   0 sky130_fd_pr__res_high_po w=0.69 l=13.08
Bim im 0 v=1.380649e-23*(temper+273.15)/1.602176634e-19*ln(8)/v(rr0)
Rim im 0 1meg
.include ../cells/vbr_start.spice
* an ideal source on vg (1 pF of XCV) rings step to step under the trapezoidal rule
.options method=gear
.control
save v(vdd) v(pd) v(pdb) v(kick) v(boost) v(nd) v(im) v(tsense) i(vvg)
tran 2n 11u 0 5n
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let tm = (time[1,n-1] + time[0,n-2])/2
* injector current out of vg: Vvg's current (positive into its + node from vg's side)
let y = -i(vvg)
let ya = (y[1,n-1] + y[0,n-2])/2
let w1 = (tm ge 4.5u) * (tm le 5u)
let w2 = (tm ge 5u) * (tm le 5.5u)
let w3 = (tm ge 10u) * (tm le 11u)
let i1 = mean(dt*w1*ya)/mean(dt*w1)
let i2 = mean(dt*w2*ya)/mean(dt*w2)
let ires = mean(dt*w3*ya)/mean(dt*w3)
let iinj = (i1 + i2)/2
let im = mean(dt*w3*(v(im)[1,n-1] + v(im)[0,n-2])/2)/mean(dt*w3)
let tc = mean(dt*w3*(v(tsense)[1,n-1] + v(tsense)[0,n-2])/2)/mean(dt*w3)
* levels at 5.5 us (phase 1) and 11 us (phase 2)
let k1 = vecmax((time le 5.5u)*time)
let s1 = time eq k1
let vdd1 = vecmax(v(vdd)*s1)
let pd1 = vecmax(v(pd)*s1)
let pdb1 = vecmax(v(pdb)*s1)
let ki1 = vecmax(v(kick)*s1)
let bo1 = vecmax(v(boost)*s1)
let nd2 = v(nd)[n-1]
let ki2 = v(kick)[n-1]
let bo2 = v(boost)[n-1]
let ok = 1
if pd1 > 0.1*vdd1
  let ok = 0
end
if pdb1 < 0.9*vdd1
  let ok = 0
end
if ki1 < 0.2
  let ok = 0
end
if bo1 < 0.2
  let ok = 0
end
if iinj < 10n
  let ok = 0
end
if abs(i1 - i2) > 0.02*abs(iinj)
  let ok = 0
end
if nd2 < 0.2
  let ok = 0
end
if im < 0.1
  let ok = 0
end
let temp_c = tc
print temp_c
let master_ua = im
print master_ua
if ok > 0.5
  let inj_ua = iinj*1e6
  let inj_share = iinj*1e6/(2*im)
  let resid_pct = 100*ires*1e6/im
  let kick_run_mv = ki2*1e3
  let boost_run_mv = bo2*1e3
  print inj_ua
  print inj_share
  print resid_pct
  print kick_run_mv
  print boost_run_mv
else
  echo "inj_ua = none"
  echo "inj_share = none"
  echo "resid_pct = none"
  echo "kick_run_mv = none"
  echo "boost_run_mv = none"
end
.endc
.end
