vbr_mirror ratio: the eight outputs against the reference unit, mirror alone
* The mirror runs as in the macro, without the OTA: vo at vdd (Mp off) and a bench current
* of 1 uA into nd, so Mn sinks about 2 uA from the reference diode (two units). pd low,
* pdb high, park low; the test mux off: cgn_k at vcas, cgt_k and cgc at vdd.
* Loads: iout_k into a source at vload behind 10 kohm with 0.5 pF, tbus_k and icopy into
* 0.9 V behind 1 kohm, ia and ib into 600 kohm to vss (about 0.6 V at 1 uA, the core's
* levels), isense into 300 kohm.
* The reference unit's current is read as half of Mn's: a replica of Mn (same model and
* size) at the drawn Mn's gate (nd) and drain (vg) voltages.
* Prints:
*   iref_ua   the reference unit's current, in uA
*   err_pct   worst of the eight outputs of abs(I_k / I_ref - 1), in %
.param vload=0.6
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vpk park 0 0
Vvo vo 0 {vdd}
Iin 0 nd 1u
Xdut vdd 0 vg vo nd vcas nbias ia ib isense icopy vdd
+ iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8
+ tbus1 tbus2 tbus3 tbus4 tbus5 tbus6 tbus7 tbus8
+ vcas vcas vcas vcas vcas vcas vcas vcas
+ vdd vdd vdd vdd vdd vdd vdd vdd pd pdb park vbr_mirror
* output loads
Vl1 nl1 0 {vload}
Vl2 nl2 0 {vload}
Vl3 nl3 0 {vload}
Vl4 nl4 0 {vload}
Vl5 nl5 0 {vload}
Vl6 nl6 0 {vload}
Vl7 nl7 0 {vload}
Vl8 nl8 0 {vload}
Rl1 iout1 nl1 10k
Rl2 iout2 nl2 10k
Rl3 iout3 nl3 10k
Rl4 iout4 nl4 10k
Rl5 iout5 nl5 10k
Rl6 iout6 nl6 10k
Rl7 iout7 nl7 10k
Rl8 iout8 nl8 10k
Cl1 iout1 0 0.5p
Cl2 iout2 0 0.5p
Cl3 iout3 0 0.5p
Cl4 iout4 0 0.5p
Cl5 iout5 0 0.5p
Cl6 iout6 0 0.5p
Cl7 iout7 0 0.5p
Cl8 iout8 0 0.5p
* steering paths and the master copy into the tester's 0.9 V
Vtst ntst 0 0.9
Rt1 tbus1 ntst 1k
Rt2 tbus2 ntst 1k
Rt3 tbus3 ntst 1k
Rt4 tbus4 ntst 1k
Rt5 tbus5 ntst 1k
Rt6 tbus6 ntst 1k
Rt7 tbus7 ntst 1k
Rt8 tbus8 ntst 1k
Rtc icopy ntst 1k
* core branches and the start-up sense
Ra ia 0 600k
Rb ib 0 600k
Rs isense 0 300k
* Mn replica at the drawn Mn's terminal voltages
Erg rg 0 nd 0 1
Erd rdx 0 vg 0 1
Vrd rdx rd 0
Xrep rd rg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
op
let iref = i(vrd) / 2
let err = 0
foreach k 1 2 3 4 5 6 7 8
  let e = abs(i(vl$k) / iref - 1) * 100
  if e > err
    let err = e
  end
end
let iref_ua = iref * 1e6
echo "iref_ua = $&iref_ua"
if iref < 0.3e-6
  echo "err_pct = none"
else
  echo "err_pct = $&err"
end
.endc
.end
