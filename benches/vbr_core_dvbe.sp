vbr_core dvbe bench: the core alone at equal branch currents
* iin (1 uA) into va (Q1) and into vb (R, then Q2), each from vdd through a real source: an
* ideal iin with 100 Mohm across it (a cascoded mirror output), and a 0 V ammeter at the pin.
* Loads from vbr_bias: 20 fF of wire on va and on vb.
*   dvbe = v(va) - v(ve2); ideal = (k/q) (T + 273.15) ln 8, T read from `temper` in the run;
*   err_pct = abs(dvbe/ideal - 1) in %, no value where a branch current is below 0.3 uA;
*   r_kohm = (v(vb) - v(ve2)) / ib, the drawn resistor with its wiring.
.param iin=1u
Vdd vdd 0 {vdd}
Ia vdd na {iin}
Roa vdd na 100meg
Vsa na va 0
Ib vdd nb {iin}
Rob vdd nb 100meg
Vsb nb vb 0
Cwa va 0 20f
Cwb vb 0 20f
Xdut va vb ve2 0 vbr_core
* the run's temperature as a node voltage (volts = degrees C)
Btemp tsense 0 v=temper
Rtemp tsense 0 1meg
.control
op
let ia = i(vsa)
let ib = i(vsb)
let dv = v(va) - v(ve2)
let tc = v(tsense)
let ideal = 8.617333e-5*(tc + 273.15)*ln(8)
let iam = ia*1e6
let ibm = ib*1e6
let dvm = dv*1e3
let idm = ideal*1e3
echo "ia_ua = $&iam"
echo "ib_ua = $&ibm"
echo "temp_c = $&tc"
echo "dvbe_mv = $&dvm"
echo "ideal_mv = $&idm"
if ib > 0
  let rk = (v(vb) - v(ve2))/ib*1e-3
  echo "r_kohm = $&rk"
else
  echo "r_kohm = none"
end
if (ia < 0.3e-6) | (ib < 0.3e-6)
  echo "err_pct = none"
else
  let err = 100*abs(dv/ideal - 1)
  echo "err_pct = $&err"
end
.endc
.end
