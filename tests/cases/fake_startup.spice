* TEST CASE, NOT PRODUCT: a behavioural stand-in for vbr_top whose outputs follow known
* waveforms, used only by tests/bench_tests.py to check the startup bench's arithmetic (a signal
* with a known answer). Never part of the macro; signoff never sees it.
* Output k = im0 (1 + ek_k) x v(x) / vdd, where x follows the supply through an RC of {tau}
* while en is high and the supply is above {vsgth} (reset towards zero otherwise); ready = x
* above {rth} of the supply. {pk} adds a bump of that share to every output, from {tpk} - 0.1 us,
* at its top at {tpk}, gone at {tpk} + 0.1 us. The start-up's cv and ran hold the values that
* the bench's .ic gives them; with ran high, {kcv} x (1 - cv / vdd) is added to every output as
* a bump at its top at 43.1 us (a stale charge joined to vg after a sag's return).
.param im0=1u tau=0.5u rth=0.95 pk=0 tpk=2.1u vsgth=1.5 kcv=0
.param ek1=0 ek2=0 ek3=0 ek4=0 ek5=0 ek6=0 ek7=0 ek8=0
.subckt fready vdd vss
Rq q vss 1meg
Rqb qb vss 1meg
.ends fready
.subckt fstart vdd vss st
Bst st vss v = v(ran)/{vdd}*(1 - v(cv)/{vdd})
Ccv cv vss 1n
Rcv cv vss 1e12
Cran ran vss 1n
Rran ran vss 1e12
Rranb ranb vss 1meg
.ends fstart
.subckt fbias vdd vss vb st
Vg ve2 vss 0
Im vss vb {im0}
XR1 vb  r1  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR2 r1  r2  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR3 r2  r3  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR4 r3  r4  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR5 r4  r5  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR6 r5  r6  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR7 r6  r7  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR8 r7  ve2 vss sky130_fd_pr__res_high_po w=0.69 l=13.08
Xstart vdd vss st fstart
.ends fbias
.subckt vbr_top vdd vss en tsel0 tsel1 tsel2 tsel3 ready
+ iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8 itest
Xbias vdd vss vb st fbias
Xready vdd vss fready
* x: the supply through an RC while en is high and the supply above vsgth
Bx xin vss v = (v(en) > 0.5*v(vdd)) && (v(vdd) > {vsgth}) ? v(vdd) : 0
Rx xin x {tau/1p}
Cx x vss 1p
Vpk bump vss pwl(0 0 {tpk-0.1u} 0 {tpk} {pk} {tpk+0.1u} 0)
Vcvp cvp vss pwl(0 0 43u 0 43.1u 1 43.2u 0)
Bsh sh vss v = v(x)/max(v(vdd), 1e-3)*(1 + v(bump) + {kcv}*v(st)*v(cvp))
Bready ready vss v = v(x) > {rth}*v(vdd) ? v(vdd) : 0
B1 vdd iout1 i = {im0*(1+ek1)}*v(sh)
B2 vdd iout2 i = {im0*(1+ek2)}*v(sh)
B3 vdd iout3 i = {im0*(1+ek3)}*v(sh)
B4 vdd iout4 i = {im0*(1+ek4)}*v(sh)
B5 vdd iout5 i = {im0*(1+ek5)}*v(sh)
B6 vdd iout6 i = {im0*(1+ek6)}*v(sh)
B7 vdd iout7 i = {im0*(1+ek7)}*v(sh)
B8 vdd iout8 i = {im0*(1+ek8)}*v(sh)
Rit itest vss 1g
.ends vbr_top
