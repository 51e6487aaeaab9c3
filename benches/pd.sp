vasbiasref pd bench: supply current in power-down, after a wake-up
* en rises at 1 us (1 ns edge), the macro runs, en falls at 15 us (1 ns edge). idd_na is the
* mean supply current from 35 to 45 us (20 to 30 us after en fell), in nA: all that the
* supply delivers, the output pins' leakage included. Loads at 0.3 V, the lowest of the
* range: the largest drain-to-well reverse bias and the largest VDS on the off mirror stacks,
* so the most leakage. Mux code 0.
* master_ua is the core's current before en fell (13 to 15 us); below 0.3 uA the wake-up did
* not happen, the power-down is not shown to follow a run, and idd_na gets no value.
* Also printed: iout_pa, the mean leakage out of the eight output pins, and itest_pa, out of
* the test pin into the tester, in the same window.
.include ../cells/vbr_top.spice
.param vload=0.3
Vdd vdd 0 {vdd}
Venr enr 0 pwl(0 0 1u 0 1.001u {vdd} 15u {vdd} 15.001u 0)
Vts0 ts0r 0 0
Vts1 ts1r 0 0
Vts2 ts2r 0 0
Vts3 ts3r 0 0
.include vbr_fixture.inc
.control
save i(vdd) i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vl7) i(vl8) i(vtst) rr0 xdut.vb xdut.xbias.ve2
tran 5n 45u
let imaster = (v(xdut.vb)-v(xdut.xbias.ve2))*1e-6/v(rr0)
let isup = -i(vdd)
let iouts = i(vl1)+i(vl2)+i(vl3)+i(vl4)+i(vl5)+i(vl6)+i(vl7)+i(vl8)
* Every measure runs over a window inside the transient, so none can fail.
meas tran im_av avg imaster from=13u to=15u
meas tran isup_av avg isup from=35u to=45u
meas tran iout_av avg iouts from=35u to=45u
meas tran itst_av avg i(vtst) from=35u to=45u
let master = im_av*1e6
echo "master_ua = $&master"
let ioutp = iout_av*1e12
let itstp = itst_av*1e12
echo "iout_pa = $&ioutp"
echo "itest_pa = $&itstp"
if master < 0.3
  echo "idd_na = none"
else
  let idd = isup_av*1e9
  echo "idd_na = $&idd"
end
.endc
.end
