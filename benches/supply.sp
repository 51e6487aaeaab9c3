vasbiasref supply: master current over a slow supply ramp, 1.62 to 1.98 to 1.62 V
* Wake-up at {vdd} from power-down (the operating point is taken with en low), en rises at 1 us
* with a 1 ns edge through the fixture's 1 kohm; test mux off; every load at {vload}.
* The master at {vdd} is the mean over 13 to 14 us (12 us after en). The supply then moves from
* {vdd} to 1.62 V over 14 to 34 us, holds to 36 us, ramps up to 1.98 V by 236 us and back
* down to 1.62 V by 436 us (1.8 mV/us).
* Slow enough: a lag of the loop, or a capacitive current from the ramp, has opposite signs on
* the two ramps, so the bench compares the master at equal supply on the way up and on the way
* down (21 points, 10 us apart) and prints the worst difference as lag_pct; a ramp that the loop
* follows gives lag_pct well below master_change_pct. Scratch runs at tt and ff_cold: at twice
* this rate, lag_pct doubled (0.042 and 0.060 %) and master_change_pct read 0.02 to 0.03 % higher;
* at this rate lag_pct is 0.02 to 0.03 %, so the figure is within about 0.02 % of a static sweep.
* Prints:
*   master_change_pct  (max - min) of the master over 36 to 436 us / the master at {vdd}, in %
*   lag_pct            worst abs(I_up - I_down) at equal supply / the master at {vdd}, in %
*   master_ua          the master at {vdd}, in uA
* I_master = (vb - ve2) / R, R read from the fixture's reference resistor at 1 uA.
.param vload=0.6
Vdd vdd 0 pwl(0 {vdd} 14u {vdd} 34u 1.62 36u 1.62 236u 1.98 436u 1.62)
Venr enr 0 pwl(0 0 1u 0 1.001u {vdd})
Vts0 ts0r 0 0
Vts1 ts1r 0 0
Vts2 ts2r 0 0
Vts3 ts3r 0 0
.include ../cells/vbr_top.spice
.include vbr_fixture.inc
.save v(xdut.vb) v(xdut.xbias.ve2) v(rr0) v(vdd)
.control
tran 50n 436u
* uniform 50 ns samples: sample i is at i x 50 ns
linearize
let imaster = (v(xdut.vb)-v(xdut.xbias.ve2))*1e-6/v(rr0)
* the master at {vdd}: 13 to 14 us
let i0 = mean(imaster[260,279])
* the ramps: 36 us (sample 720) to 436 us (sample 8720)
let ir = imaster[720,8720]
let change = (vecmax(ir) - vecmin(ir)) / i0 * 100
* up at 36 + x us against down at 436 - x us (equal supply), x = 0, 10, ..., 200 us
let lag = 0
let x = 0
while x < 21
  let a = imaster[720 + 200*x]
  let b = imaster[8720 - 200*x]
  let e = abs(a - b) / i0 * 100
  if e > lag
    let lag = e
  end
  let x = x + 1
end
let master_ua = i0 * 1e6
echo "master_ua = $&master_ua"
if vecmin(imaster[260,8720]) < 0.3e-6
  echo "master_change_pct = none"
  echo "lag_pct = none"
else
  echo "master_change_pct = $&change"
  echo "lag_pct = $&lag"
end
.endc
.end
