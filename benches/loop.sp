vasbiasref loop bench: core loop gain by Tian's double injection at the running point
* The loop: vbr_ota's output vo -> Mp's gate (vbr_mirror, inside vbr_bias) -> nd -> Mn ->
* the reference diode vg -> the mirror -> the core (va, vb) -> vbr_ota's inputs -> vo.
* Where it is broken: in the vo net, between vbr_ota's output and vbr_bias's vo input. Every
* path of the loop passes there: vo drives nothing but Mp's gate, and the other loops (vg ->
* bias line nbias -> the OTA's tail, vg -> vcas -> the cascodes) return through vo as well. At
* that point the driver is the OTA's output (its gds and Cc) and the load is Mp's gate
* capacitance, which is not small against Cc at the unity-gain frequency, so a voltage
* injection alone would read high: the double injection (a series voltage source and a shunt
* current source, one at a time) gives the exact return ratio whatever the two impedances.
* Therefore the macro is assembled here from its blocks exactly as cells/vbr_top.spice and
* cells/vbr_bias.spice wire them, with the probe in vo (voa: the OTA side, vob: the Mp side),
* and given its own copy of the fixture's parts (its nets have an l prefix). Beside it, benches/vbr_fixture.inc holds
* the real vbr_top (Xdut) under the same stimulus, as a check of the assembly: in the
* transient the two master currents must agree within 1 % (assembly_err_pct), or the
* assembly no longer matches cells/vbr_top.spice and the AC figures get no value. Xdut's
* supply is switched off (top_on = 0) for the AC analysis, so that its own operating point
* cannot fail or interfere. Under fixed-seed mismatch the two copies take different draws and
* their master currents differ by far more than 1 %, so the check refuses: the loop row is
* judged without mismatch.
*
* The working point: a self-biased loop has a zero state, and a failed operating point
* silently becomes a transient one. So the deck first wakes the macro in a transient (en
* rises at 1 us), reads the loop's nodes at 14.9 us, sets them as nodesets (alterparam and
* reset), and only then runs the operating point for the AC analysis. The master current is
* read at that operating point (master_op_ua) and compared with the transient's: if the
* transient's is below 0.3 uA, or the two are more than 2 % apart, the point is not one the
* macro runs at, master_ua is the transient's, and every figure of the AC analysis gets no
* value; otherwise master_ua is the operating point's.
*
* The same transient checks the margin in time: at 15 us a 4 nA step of current into vob
* (through the probe's current source) moves the master current by about 1 %; its overshoot
* against its final change is printed, and the phase margin that a two-pole loop with that
* overshoot would have.
*
* Prints: pm_deg (phase margin), master_ua (see above), master_op_ua, master_tran_ua (at
* 14.4 to 14.9 us), ugf_mhz (unity-gain frequency), a0_db (loop gain at 1 Hz),
* step_overshoot_pct, pm_step_deg.
* vbr_top.spice brings vbr_bias, its leaves, vbr_ota, vbr_ready and vbr_tmux with it.
.include ../cells/vbr_top.spice
.param vload=0.6
* Nodesets for the AC operating point, filled in from the transient (zero until then): the
* loop's analog nodes, the nets between the blocks, and the latch nodes of vbr_start and
* vbr_ready (n1, run, kg, cv, xk, e4; z, clr, q, qb), and vbr_ota's nz and bn: without these the
* operating point landed on the zero-current state at tt and ss_cold. Revision 3's latch nodes
* (ran, ranb; fclr, sclr, cf, fn, good, loss; x, h) are left out: with them the operating point
* failed at fs_cold (gmin and source stepping) and landed at zero current. A renamed node makes
* ngspice's meas fail, which fails the bench.
.param ns_va=0 ns_vb=0 ns_ve2=0 ns_vg=0 ns_nd=0 ns_voa=0 ns_vob=0 ns_nbias=0 ns_vcas=0
+ ns_vld=0 ns_tail=0 ns_pd=0 ns_pdb=0 ns_nrun=0 ns_park=0 ns_boost=0 ns_en=0 ns_crs=0
+ ns_kick=0 ns_isense=0 ns_n1=0 ns_run=0 ns_kg=0 ns_cv=0 ns_xk=0 ns_e4=0 ns_z=0 ns_clr=0 ns_q=0 ns_qb=0 ns_nz=0 ns_bn=0
.nodeset v(va)={ns_va} v(vb)={ns_vb} v(ve2)={ns_ve2} v(vg)={ns_vg}
+ v(nd)={ns_nd} v(voa)={ns_voa} v(vob)={ns_vob} v(nbias)={ns_nbias} v(vcas)={ns_vcas}
+ v(vld)={ns_vld} v(xota.tail)={ns_tail} v(pd)={ns_pd} v(pdb)={ns_pdb} v(nrun)={ns_nrun}
+ v(park)={ns_park} v(boost)={ns_boost} v(len)={ns_en} v(crs)={ns_crs}
+ v(kick)={ns_kick} v(isense)={ns_isense}
+ v(xstart.n1)={ns_n1} v(xstart.run)={ns_run} v(xstart.kg)={ns_kg} v(xstart.cv)={ns_cv} v(xstart.xk)={ns_xk} v(xstart.e4)={ns_e4} v(xready.z)={ns_z} v(xready.clr)={ns_clr} v(xready.q)={ns_q} v(xready.qb)={ns_qb}
+ v(xota.nz)={ns_nz} v(xota.bn)={ns_bn}
.param top_on=1
* Supply: Vdd feeds the fixture's vbr_top (off for the AC analysis), Vdl the probed assembly.
Vdd vdd 0 {vdd*top_on}
Vdl vdl 0 {vdd}
* en: a 1 ns edge at 1 us in the transient; high (dc) for the AC operating point.
Venr enr 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd})
Vts0 ts0r 0 0
Vts1 ts1r 0 0
Vts2 ts2r 0 0
Vts3 ts3r 0 0
.include vbr_fixture.inc
* The probed macro, wired as cells/vbr_top.spice, with the probe between voa and vob.
* vbr_bias, from its leaves as cells/vbr_bias.spice wires them.
Xcore va vb ve2 0 vbr_core
Xmirror vdl 0 vg vob nd vcas nbias va vb isense icopy cgc
+ liout1 liout2 liout3 liout4 liout5 liout6 liout7 liout8
+ tbus1 tbus2 tbus3 tbus4 tbus5 tbus6 tbus7 tbus8
+ cgn1 cgn2 cgn3 cgn4 cgn5 cgn6 cgn7 cgn8
+ cgt1 cgt2 cgt3 cgt4 cgt5 cgt6 cgt7 cgt8 pd pdb park vbr_mirror
Xstart vdl 0 len vg nd vob isense pd pdb nrun park kick boost crs vbr_start
Xsgood vdl 0 vg nd nrun h vbr_sgood
Cwa va 0 20f
Cwb vb 0 20f
Cwg vg 0 40f
Cwc vcas 0 40f
Cwn nbias 0 20f
Cwd nd 0 5f
Cwpd pd 0 30f
Cwpb pdb 0 30f
Cwbo boost 0 20f
Cwo vob 0 10f
Cwcr crs 0 10f
Cwh h 0 10f
Cwis isense 0 10f
Cwnr nrun 0 15f
Cwpk park 0 15f
Xota vdl 0 va vb voa vld nbias boost pd pdb vbr_ota
Xready vdl 0 va vb nbias nrun pd h lready crs vbr_ready
Xtmux vdl 0 lts0 lts1 lts2 lts3 pd pdb vcas cgc
+ cgn1 cgn2 cgn3 cgn4 cgn5 cgn6 cgn7 cgn8
+ cgt1 cgt2 cgt3 cgt4 cgt5 cgt6 cgt7 cgt8
+ icopy tbus1 tbus2 tbus3 tbus4 tbus5 tbus6 tbus7 tbus8 litest vbr_tmux
* The probe: Vz in series (+ at the Mp side), Iz into the Mp side. Both are zero at DC; Iz
* also carries the transient's 4 nA step.
Vz vob voa dc 0 ac 0
Iz 0 vob dc 0 ac 0 pwl(0 0 15u 0 15.01u 4n)
* The probed macro's own copy of the fixture's parts (as benches/vbr_fixture.inc).
Rlen  enr  len  1k
Rlts0 ts0r lts0 1k
Rlts1 ts1r lts1 1k
Rlts2 ts2r lts2 1k
Rlts3 ts3r lts3 1k
Clen  len  0 10f
Clts0 lts0 0 10f
Clts1 lts1 0 10f
Clts2 lts2 0 10f
Clts3 lts3 0 10f
Clrdy lready 0 15f
Rll1 liout1 lnl 10k
Rll2 liout2 lnl 10k
Rll3 liout3 lnl 10k
Rll4 liout4 lnl 10k
Rll5 liout5 lnl 10k
Rll6 liout6 lnl 10k
Rll7 liout7 lnl 10k
Rll8 liout8 lnl 10k
Cll1 liout1 0 0.5p
Cll2 liout2 0 0.5p
Cll3 liout3 0 0.5p
Cll4 liout4 0 0.5p
Cll5 liout5 0 0.5p
Cll6 liout6 0 0.5p
Cll7 liout7 0 0.5p
Cll8 liout8 0 0.5p
Vll lnl 0 {vload}
Rltst litest lntst 1k
Cltst litest 0 20p
Vltst lntst 0 0.9
* Tight tolerances: the step moves the master current by about 1 %, and its overshoot is 1 to
* 2 % of that change.
.options reltol=1e-5 abstol=1e-14 vntol=1e-8
.control
* ---- 1. Wake-up and the small step, in one transient.
save va vb ve2 vg nd voa vob nbias vcas vld xota.tail pd pdb nrun
+ park boost crs len kick isense xstart.n1 xstart.run xstart.kg xstart.cv xstart.xk xstart.e4 xready.z xready.clr xready.q xready.qb rr0 xdut.vb xdut.xbias.ve2 xota.nz xota.bn
tran 2n 25u 0 2n
let imaster = (v(vb)-v(ve2))*1e-6/v(rr0)
let itop = (v(xdut.vb)-v(xdut.xbias.ve2))*1e-6/v(rr0)
meas tran im_tr avg imaster from=14.4u to=14.9u
meas tran im_top avg itop from=14.4u to=14.9u
meas tran im_end avg imaster from=24.5u to=25u
meas tran im_max max imaster from=15u to=25u
meas tran im_min min imaster from=15u to=25u
meas tran x_va find v(va) at=14.9u
meas tran x_vb find v(vb) at=14.9u
meas tran x_ve2 find v(ve2) at=14.9u
meas tran x_vg find v(vg) at=14.9u
meas tran x_nd find v(nd) at=14.9u
meas tran x_voa find v(voa) at=14.9u
meas tran x_vob find v(vob) at=14.9u
meas tran x_nbias find v(nbias) at=14.9u
meas tran x_vcas find v(vcas) at=14.9u
meas tran x_vld find v(vld) at=14.9u
meas tran x_tail find v(xota.tail) at=14.9u
meas tran x_pd find v(pd) at=14.9u
meas tran x_pdb find v(pdb) at=14.9u
meas tran x_nrun find v(nrun) at=14.9u
meas tran x_park find v(park) at=14.9u
meas tran x_boost find v(boost) at=14.9u
meas tran x_crs find v(crs) at=14.9u
meas tran x_en find v(len) at=14.9u
meas tran x_kick find v(kick) at=14.9u
meas tran x_isense find v(isense) at=14.9u
meas tran x_n1 find v(xstart.n1) at=14.9u
meas tran x_run find v(xstart.run) at=14.9u
meas tran x_kg find v(xstart.kg) at=14.9u
meas tran x_cv find v(xstart.cv) at=14.9u
meas tran x_xk find v(xstart.xk) at=14.9u
meas tran x_e4 find v(xstart.e4) at=14.9u
meas tran x_z find v(xready.z) at=14.9u
meas tran x_clr find v(xready.clr) at=14.9u
meas tran x_q find v(xready.q) at=14.9u
meas tran x_qb find v(xready.qb) at=14.9u
meas tran x_nz find v(xota.nz) at=14.9u
meas tran x_bn find v(xota.bn) at=14.9u
let mtr = im_tr*1e6
echo "master_tran_ua = $&mtr"
* The assembly against the fixture's vbr_top, same stimulus, same time.
let asm_ok = 0
if im_top > 0.3e-6
  let asmerr = 100*abs(im_tr/im_top - 1)
  echo "assembly_err_pct = $&asmerr"
  if asmerr < 1
    let asm_ok = 1
  end
else
  echo "assembly_err_pct = none"
end
* Step response: overshoot of the master current past its final change, in %.
let dfin = im_end - im_tr
let ospk = im_max - im_end
if dfin < 0
  let ospk = im_end - im_min
end
let os_ok = 0
if mtr >= 0.3
  if abs(dfin) > 1e-3*im_tr
    let os_ok = 1
  end
end
if os_ok = 1
  let ospct = 100*ospk/abs(dfin)
  echo "step_overshoot_pct = $&ospct"
  if ospct > 0.1
*   zeta of a two-pole loop with that overshoot, then its phase margin
    let lnos = ln(ospct/100)
    let zeta = -lnos/sqrt(pi*pi + lnos*lnos)
    let pmst = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
    echo "pm_step_deg = $&pmst"
  else
    echo "pm_step_deg = none"
  end
else
  echo "step_overshoot_pct = none"
  echo "pm_step_deg = none"
end
* ---- 2. The running point as nodesets, then the operating point.
alterparam ns_va = $&x_va
alterparam ns_vb = $&x_vb
alterparam ns_ve2 = $&x_ve2
alterparam ns_vg = $&x_vg
alterparam ns_nd = $&x_nd
alterparam ns_voa = $&x_voa
alterparam ns_vob = $&x_vob
alterparam ns_nbias = $&x_nbias
alterparam ns_vcas = $&x_vcas
alterparam ns_vld = $&x_vld
alterparam ns_tail = $&x_tail
alterparam ns_pd = $&x_pd
alterparam ns_pdb = $&x_pdb
alterparam ns_nrun = $&x_nrun
alterparam ns_park = $&x_park
alterparam ns_boost = $&x_boost
alterparam ns_crs = $&x_crs
alterparam ns_en = $&x_en
alterparam ns_kick = $&x_kick
alterparam ns_isense = $&x_isense
alterparam ns_n1 = $&x_n1
alterparam ns_run = $&x_run
alterparam ns_kg = $&x_kg
alterparam ns_cv = $&x_cv
alterparam ns_xk = $&x_xk
alterparam ns_e4 = $&x_e4
alterparam ns_z = $&x_z
alterparam ns_clr = $&x_clr
alterparam ns_q = $&x_q
alterparam ns_qb = $&x_qb
alterparam ns_nz = $&x_nz
alterparam ns_bn = $&x_bn
alterparam top_on = 0
reset
op
let mop = (v(vb)-v(ve2))/v(rr0)
* ---- 3. Tian's double injection: voltage run, then current run.
alter vz acmag=1
alter iz acmag=0
ac dec 40 1 1g
alter vz acmag=0
alter iz acmag=1
ac dec 40 1 1g
* Plots from here: tran1 (wake-up and step), op1 (the operating point), ac1 (voltage
* injection), ac2 (current injection, the current plot).
* master_ua: the operating point's master current when it is the running point that the
* transient reached (within 2 %); otherwise the transient's, the one the macro runs at.
let mopu = op1.mop
echo "master_op_ua = $&mopu"
let run_ok = 0
let mpr = tran1.mtr
let agree = 0
if tran1.mtr >= 0.3
  if abs(mopu/tran1.mtr - 1) < 0.02
    let agree = 1
  end
end
if agree = 1
  let mpr = mopu
  if tran1.asm_ok = 1
    let run_ok = 1
  end
end
echo "master_ua = $&mpr"
* Tv = -v(y)/v(x); Ti = -(current from the OTA side)/(current into the Mp side).
let tv = -ac1.v(voa)/ac1.v(vob)
let iz2 = i(vz)
let ti = iz2/(1 - iz2)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
let a0 = 20*log10(tmag[0])
* Unity-gain crossing: first point where |T| falls below 1, interpolated in log f.
let n = length(tmag)
let k = 1
let kx = 0
while k < n
  if kx = 0
    if tmag[k] < 1
      if tmag[k-1] >= 1
        let kx = k
      end
    end
  end
  let k = k + 1
end
if run_ok = 1
  if kx > 0
    let fr = real(frequency)
    let f1 = fr[kx-1]
    let f2 = fr[kx]
    let m1 = log10(tmag[kx-1])
    let m2 = log10(tmag[kx])
    let w = m1/(m1 - m2)
    let fu = 10^(log10(f1) + w*(log10(f2) - log10(f1)))
    let ph = tph[kx-1] + w*(tph[kx] - tph[kx-1])
    let pm = 180 + ph
    let fum = fu/1e6
    echo "pm_deg = $&pm"
    echo "ugf_mhz = $&fum"
  else
    echo "pm_deg = none"
    echo "ugf_mhz = none"
  end
  echo "a0_db = $&a0"
else
  echo "pm_deg = none"
  echo "ugf_mhz = none"
  echo "a0_db = none"
end
.endc
.end
