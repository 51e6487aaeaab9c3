vasbiasref testpin: the test mux through all sixteen codes, itest against the master current
* Wake-up from power-down (the operating point is taken with en low), en rises at 1 us with a
* 1 ns edge. tsel3..0 then count 0, 1, ..., 15 from t0 = 13 us (12 us after en), each code held
* for T = 2.5 us: bit i is a pulse of period 2^(i+1) T, through the fixture's 1 kohm, 1 ns edges.
* itest settles into 20 pF behind 1 kohm with tau = 20 ns. A code change also drives two cascode
* gates from vdd to vcas, whose charge kicks vcas and disturbs the master and every output for up
* to about 1 us. Each code is read as the mean over the last 1 us of its hold, 1.5 us after the
* change.
* Prints:
*   err_pct        worst of codes 1..9 of abs(I_itest / I_master - 1), in %
*   divert_pct     worst, over codes 2..9, of the diverted output's own pin current / I_master, in %
*   drop_mv        worst on-path drop (icopy or tbus_k to itest) over codes 1..9, in mV
*   off_code0_pct  abs(I_itest) / I_master with code 0 (every path off), in %
*   off_worst_pct  worst abs(I_itest) / I_master over codes 0 and 10..15, in %
*   master_ua      the master current, mean over the windows of codes 0..9, in uA
* I_master = (vb - ve2) / R, R read from the fixture's reference resistor at 1 uA; I_itest is the
* current into the tester's 0.9 V source; I_k the current into output k's next stage.
.param vload=0.6
.param t0=13u tc=2.5u
Vdd vdd 0 {vdd}
Venr enr 0 pwl(0 0 1u 0 1.001u {vdd})
Vts0 ts0r 0 pulse(0 {vdd} {t0+tc}   1n 1n {tc-1n}   {2*tc})
Vts1 ts1r 0 pulse(0 {vdd} {t0+2*tc} 1n 1n {2*tc-1n} {4*tc})
Vts2 ts2r 0 pulse(0 {vdd} {t0+4*tc} 1n 1n {4*tc-1n} {8*tc})
Vts3 ts3r 0 pulse(0 {vdd} {t0+8*tc} 1n 1n {8*tc-1n} {16*tc})
.include ../cells/vbr_top.spice
.include vbr_fixture.inc
.save v(xdut.vb) v(xdut.xbias.ve2) v(rr0) i(vtst) v(itest) v(xdut.icopy)
.save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vl7) i(vl8)
.save v(xdut.tbus1) v(xdut.tbus2) v(xdut.tbus3) v(xdut.tbus4)
.save v(xdut.tbus5) v(xdut.tbus6) v(xdut.tbus7) v(xdut.tbus8)
.control
tran 10n 54u
* uniform 10 ns samples, so that a window's mean is the mean of its index range
linearize
let imaster = (v(xdut.vb)-v(xdut.xbias.ve2))*1e-6/v(rr0)
let iit = i(vtst)
let im = vector(16)
let ii = vector(16)
let ik = vector(16) * 0
let dv = vector(16) * 0
* code n holds from t0 + n tc to t0 + (n+1) tc (13 us and 2.5 us: keep equal to .param t0, tc);
* its window is the last 1 us (100 samples)
let n = 0
while n < 16
  let hi = floor((13e-6 + (n+1)*2.5e-6)/10e-9 + 0.5) - 1
  let lo = hi - 99
  let im[n] = mean(imaster[lo,hi])
  let ii[n] = mean(iit[lo,hi])
  let n = n + 1
end
* the diverted pin (code k+1 routes output k) and the on-path drop of each routed code
let lo = floor((13e-6 + 1*2.5e-6)/10e-9 + 0.5) + 150
let hi = lo + 99
let dv[1] = mean(v(xdut.icopy)[lo,hi] - v(itest)[lo,hi])
let lo = lo + 250
let hi = hi + 250
let ik[2] = mean(i(vl1)[lo,hi])
let dv[2] = mean(v(xdut.tbus1)[lo,hi] - v(itest)[lo,hi])
let lo = lo + 250
let hi = hi + 250
let ik[3] = mean(i(vl2)[lo,hi])
let dv[3] = mean(v(xdut.tbus2)[lo,hi] - v(itest)[lo,hi])
let lo = lo + 250
let hi = hi + 250
let ik[4] = mean(i(vl3)[lo,hi])
let dv[4] = mean(v(xdut.tbus3)[lo,hi] - v(itest)[lo,hi])
let lo = lo + 250
let hi = hi + 250
let ik[5] = mean(i(vl4)[lo,hi])
let dv[5] = mean(v(xdut.tbus4)[lo,hi] - v(itest)[lo,hi])
let lo = lo + 250
let hi = hi + 250
let ik[6] = mean(i(vl5)[lo,hi])
let dv[6] = mean(v(xdut.tbus5)[lo,hi] - v(itest)[lo,hi])
let lo = lo + 250
let hi = hi + 250
let ik[7] = mean(i(vl6)[lo,hi])
let dv[7] = mean(v(xdut.tbus6)[lo,hi] - v(itest)[lo,hi])
let lo = lo + 250
let hi = hi + 250
let ik[8] = mean(i(vl7)[lo,hi])
let dv[8] = mean(v(xdut.tbus7)[lo,hi] - v(itest)[lo,hi])
let lo = lo + 250
let hi = hi + 250
let ik[9] = mean(i(vl8)[lo,hi])
let dv[9] = mean(v(xdut.tbus8)[lo,hi] - v(itest)[lo,hi])
let master_ua = mean(im[0,9]) * 1e6
let err = 0
let div = 0
let drop = 0
let n = 1
while n < 10
  let e = abs(ii[n] / im[n] - 1) * 100
  if e > err
    let err = e
  end
  if n > 1
    let e = abs(ik[n] / im[n]) * 100
    if e > div
      let div = e
    end
  end
  let e = abs(dv[n]) * 1000
  if e > drop
    let drop = e
  end
  let n = n + 1
end
let off0 = abs(ii[0] / im[0]) * 100
let offw = off0
let n = 10
while n < 16
  let e = abs(ii[n] / im[n]) * 100
  if e > offw
    let offw = e
  end
  let n = n + 1
end
* the smallest master current over the sixteen windows decides whether any figure stands
let imin = 1
let n = 0
while n < 16
  if im[n] < imin
    let imin = im[n]
  end
  let n = n + 1
end
echo "master_ua = $&master_ua"
if imin < 0.3e-6
  echo "err_pct = none"
  echo "divert_pct = none"
  echo "drop_mv = none"
  echo "off_code0_pct = none"
  echo "off_worst_pct = none"
else
  echo "err_pct = $&err"
  echo "divert_pct = $&div"
  echo "drop_mv = $&drop"
  echo "off_code0_pct = $&off0"
  echo "off_worst_pct = $&offw"
end
.endc
.end
