vasbiasref dvbe bench: the core's delta-VBE against (kT/q) ln 8 at the run's temperature
* A wake-up (en rises at 1 us with a 1 ns edge, mux off), then, averaged from 13 to 15 us:
*   dvbe = v(va) - v(ve2), Q1's emitter (one unit) less Q2's (eight units);
*   ideal = (k/q) (T + 273.15) ln 8, T the run's temperature in C;
*   err_pct = abs(dvbe/ideal - 1) in %.
* The deck has no .temp: signoff sets the temperature. The deck reads it inside the run from
* `temper` in a behavioural source (node tsense, in volts = degrees C) and prints it as
* temp_c, which shows that the figure was taken at the temperature of that run.
* master_ua is the core's current in the same window; below 0.3 uA err_pct gets no value.
* Also printed: dvbe_mv, ideal_mv, offset_mv (v(va) - v(vb), the OTA's input error, which
* is part of dvbe).
.include ../cells/vbr_top.spice
.param vload=0.6
Vdd vdd 0 {vdd}
Venr enr 0 pwl(0 0 1u 0 1.001u {vdd})
Vts0 ts0r 0 0
Vts1 ts1r 0 0
Vts2 ts2r 0 0
Vts3 ts3r 0 0
.include vbr_fixture.inc
* The run's temperature as a node voltage (a bench instrument, outside the macro).
Btemp tsense 0 v=temper
Rtemp tsense 0 1meg
.control
save xdut.va xdut.vb xdut.xbias.ve2 rr0 tsense
tran 5n 15u
let imaster = (v(xdut.vb)-v(xdut.xbias.ve2))*1e-6/v(rr0)
let dv = v(xdut.va) - v(xdut.xbias.ve2)
let dab = v(xdut.va) - v(xdut.vb)
* Every measure runs over a window inside the transient, so none can fail.
meas tran im_av avg imaster from=13u to=15u
meas tran dv_av avg dv from=13u to=15u
meas tran dab_av avg dab from=13u to=15u
meas tran tc_av avg v(tsense) from=13u to=15u
let master = im_av*1e6
echo "master_ua = $&master"
echo "temp_c = $&tc_av"
* k/q in V/K (CODATA): 8.617333e-5.
let ideal = 8.617333e-5*(tc_av + 273.15)*ln(8)
let dvm = dv_av*1e3
let idm = ideal*1e3
let offm = dab_av*1e3
echo "dvbe_mv = $&dvm"
echo "ideal_mv = $&idm"
echo "offset_mv = $&offm"
if master < 0.3
  echo "err_pct = none"
else
  let err = 100*abs(dv_av/ideal - 1)
  echo "err_pct = $&err"
end
.endc
.end
