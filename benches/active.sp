vasbiasref active bench: supply current after wake-up, mux off, outputs and test pin excluded
* A wake-up (en rises at 1 us with a 1 ns edge), mux code 0, every load at {vload} (0.6 V,
* mid-range: the outputs' own currents are taken out, and their loads barely move the rest).
* idd_ua = mean of the supply current from 13 to 15 us, less the eight outputs' currents and
* the test pin's (where it sources), in uA. The window starts 12 us after en rises, far past
* the 5 us wake-up limit. master_ua is the core's current read in the same window; below
* 0.3 uA idd_ua gets no value (a dead loop draws little and would pass).
* Also printed: iouts_ua (the eight outputs together) and itest_na (into the tester).
.include ../cells/vbr_top.spice
.param vload=0.6
Vdd vdd 0 {vdd}
Venr enr 0 pwl(0 0 1u 0 1.001u {vdd})
Vts0 ts0r 0 0
Vts1 ts1r 0 0
Vts2 ts2r 0 0
Vts3 ts3r 0 0
.include vbr_fixture.inc
.control
save i(vdd) i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vl7) i(vl8) i(vtst) v(rr0) xdut.vb xdut.xbias.ve2
tran 5n 15u
let imaster = (v(xdut.vb)-v(xdut.xbias.ve2))*1e-6/v(rr0)
let isup = -i(vdd)
let iouts = i(vl1)+i(vl2)+i(vl3)+i(vl4)+i(vl5)+i(vl6)+i(vl7)+i(vl8)
let itst = i(vtst)
* Every measure below runs over a window inside the transient, so none can fail.
meas tran im_av avg imaster from=13u to=15u
meas tran isup_av avg isup from=13u to=15u
meas tran iout_av avg iouts from=13u to=15u
meas tran itst_av avg itst from=13u to=15u
let master = im_av*1e6
echo "master_ua = $&master"
let itsrc = itst_av
if itsrc < 0
  let itsrc = 0
end
let idd = (isup_av - iout_av - itsrc)*1e6
let ioutu = iout_av*1e6
let itstn = itst_av*1e9
echo "iouts_ua = $&ioutu"
echo "itest_na = $&itstn"
if master < 0.3
  echo "idd_ua = none"
else
  echo "idd_ua = $&idd"
end
.endc
.end
