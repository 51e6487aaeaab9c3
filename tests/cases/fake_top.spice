* TEST CASE, NOT PRODUCT: a behavioural stand-in for vbr_top with known currents, used only by
* tests/bench_tests.py to check the arithmetic of the benches (a signal with a known answer).
* It is never part of the macro, and signoff never sees it.
* Master: (vb - ve2) / R reads exactly {im0} x (1 + {sv} (vdd - 1.8)): a copy of the core
* resistor carries that current between vb and ve2 (ve2 at 0 V).
* Outputs: output k sources im0 (1 + ek_k) from vdd while en is high, nothing while low.
* itest: code 1..9 gives im0 (1 + et_code); code 0 gives {ileak0}, codes 10..15 give {ileak}; the diverted output gives {idiv} instead.
* Supply: besides the outputs and itest, {iact} from vdd while en is high, {ipd} while low.
* Core: va - ve2 = (k/q) (T + 273.15) ln 8 (1 + {derr}), T the run's temperature.
.param im0=1u sv=0 idiv=0 ileak=0 ileak0=0 db5=0 dbc=0 iact=5u ipd=20n derr=0
.param ek1=0 ek2=0 ek3=0 ek4=0 ek5=0 ek6=0 ek7=0 ek8=0
.param et1=0 et2=0 et3=0 et4=0 et5=0 et6=0 et7=0 et8=0 et9=0
.subckt fbias vdd vss vb va
Vg ve2 vss 0
Bm vss vb i = {im0}*(1 + {sv}*(v(vdd) - 1.8))
XR1 vb  r1  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR2 r1  r2  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR3 r2  r3  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR4 r3  r4  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR5 r4  r5  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR6 r5  r6  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR7 r6  r7  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR8 r7  ve2 vss sky130_fd_pr__res_high_po w=0.69 l=13.08
Bva va vss v = v(ve2) + 8.617333e-5*(temper + 273.15)*ln(8)*(1 + {derr})
.ends fbias
.subckt vbr_top vdd vss en tsel0 tsel1 tsel2 tsel3 ready
+ iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8 itest
Xbias vdd vss vb va fbias
Bc code vss v = (v(tsel0)>0.9?1:0) + 2*(v(tsel1)>0.9?1:0) + 4*(v(tsel2)>0.9?1:0) + 8*(v(tsel3)>0.9?1:0)
B1 vdd iout1 i = v(en) < 0.9 ? 0 : v(code)==2 ? {idiv} : {im0*(1+ek1)}
B2 vdd iout2 i = v(en) < 0.9 ? 0 : v(code)==3 ? {idiv} : {im0*(1+ek2)}
B3 vdd iout3 i = v(en) < 0.9 ? 0 : v(code)==4 ? {idiv} : {im0*(1+ek3)}
B4 vdd iout4 i = v(en) < 0.9 ? 0 : v(code)==5 ? {idiv} : {im0*(1+ek4)}
B5 vdd iout5 i = v(en) < 0.9 ? 0 : v(code)==6 ? {idiv} : {im0*(1+ek5)}
B6 vdd iout6 i = v(en) < 0.9 ? 0 : v(code)==7 ? {idiv} : {im0*(1+ek6)}
B7 vdd iout7 i = v(en) < 0.9 ? 0 : v(code)==8 ? {idiv} : {im0*(1+ek7)}
B8 vdd iout8 i = v(en) < 0.9 ? 0 : v(code)==9 ? {idiv} : {im0*(1+ek8)}
Bt vdd itest i = v(code)==1 ? {im0*(1+et1)} : v(code)==2 ? {im0*(1+et2)} : v(code)==3 ? {im0*(1+et3)} : v(code)==4 ? {im0*(1+et4)} : v(code)==5 ? {im0*(1+et5)} : v(code)==6 ? {im0*(1+et6)} : v(code)==7 ? {im0*(1+et7)} : v(code)==8 ? {im0*(1+et8)} : v(code)==9 ? {im0*(1+et9)} : v(code)==0 ? {ileak0} : {ileak}
Bs vdd vss i = v(en) > 0.9 ? {iact} : {ipd}
Rrd ready vss 1meg
* nets that the testpin bench reads
Vic icopy itest {dbc}
Vb1 tbus1 itest 0
Vb2 tbus2 itest 0
Vb3 tbus3 itest 0
Vb4 tbus4 itest 0
Vb5 tbus5 itest {db5}
Vb6 tbus6 itest 0
Vb7 tbus7 itest 0
Vb8 tbus8 itest 0
.ends vbr_top
