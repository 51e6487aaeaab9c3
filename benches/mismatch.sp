vasbiasref mismatch: output-to-output spread of the eight outputs
* Run with mismatch (one sample a run; signoff supplies the seed). Wake-up from power-down
* (the operating point is taken with en low), en rises at 1 us with a 1 ns edge through the
* fixture's 1 kohm; test mux off (code 0); every load at {vload}. Read at steady state: the mean
* over 14 to 15 us (13 us after en).
* Prints:
*   out_sigma_pct  sample standard deviation (n - 1) of the eight output currents over their
*                  mean, in %
*   master_ua      the master current over the same window, in uA
* I_k is the current into output k's next stage (through Vl_k); I_master = (vb - ve2) / R, R read
* from the fixture's reference resistor at 1 uA.
.param vload=0.6
Vdd vdd 0 {vdd}
Venr enr 0 pwl(0 0 1u 0 1.001u {vdd})
Vts0 ts0r 0 0
Vts1 ts1r 0 0
Vts2 ts2r 0 0
Vts3 ts3r 0 0
.include ../cells/vbr_top.spice
.include vbr_fixture.inc
.save v(xdut.vb) v(xdut.xbias.ve2) v(rr0)
.save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vl7) i(vl8)
.control
tran 10n 15u
* uniform 10 ns samples: the window 14 to 15 us is samples 1400 to 1499
linearize
let lo = 1400
let hi = 1499
let imaster = (v(xdut.vb)-v(xdut.xbias.ve2))*1e-6/v(rr0)
let im = mean(imaster[lo,hi])
let ik = vector(8) * 0
let ik[0] = mean(i(vl1)[lo,hi])
let ik[1] = mean(i(vl2)[lo,hi])
let ik[2] = mean(i(vl3)[lo,hi])
let ik[3] = mean(i(vl4)[lo,hi])
let ik[4] = mean(i(vl5)[lo,hi])
let ik[5] = mean(i(vl6)[lo,hi])
let ik[6] = mean(i(vl7)[lo,hi])
let ik[7] = mean(i(vl8)[lo,hi])
let mu = mean(ik)
* sample variance: mean of the squared deviations times 8 / (8 - 1)
let sd = sqrt(mean((ik - mu)^2) * 8 / 7)
let sig = sd / mu * 100
let master_ua = im * 1e6
echo "master_ua = $&master_ua"
if im < 0.3e-6
  echo "out_sigma_pct = none"
else
  echo "out_sigma_pct = $&sig"
  * each output against the mean, for the datasheet's plot (make datasheet-plots)
  let dev = (ik / mu - 1) * 100
  echo deviations_pct: $&dev
end
.endc
.end
