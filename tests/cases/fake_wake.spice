* TEST CASE, NOT PRODUCT: a behavioural stand-in for vbr_top whose outputs follow known
* waveforms, used only by tests/bench_tests.py to check the wake and startup benches'
* arithmetic (a signal with a known answer). Never part of the macro; signoff never sees it.
* wake: output k = im0 (1 + ek_k) x v(sha) (or x v(shb) for the output named by {kb});
*   sha, shb and ready are piecewise-linear in absolute time (parameters below): sha is 0 until
*   {ta0}, {pa} at {ta1}, {ua} at {ta2} and 1 from {ta3}; shb likewise; ready rises at {tr1},
*   {tr3} and {tr5} and falls at {tr2} and {tr4}.
* startup: output k = im0 (1 + ek_k) x v(x) / vdd, where x follows en through an RC of {tau}
*   (reset to zero in power-down); ready = x above {rth} of the supply.
* {mode} = 0 picks the wake waveforms, 1 the startup ones. The injector's replica in the wake
* bench sees the kick line at {vbo} and vg at {vgf}; {pk} adds a bump of that share to every
* output in the startup mode, from 2.0 us, at its top at 2.1 us, gone at 2.2 us.
.param im0=1u vbo=0 vgf=0.6 kb=0 mode=0 tau=0.5u rth=0.95 pk=0
.param ek1=0 ek2=0 ek3=0 ek4=0 ek5=0 ek6=0 ek7=0 ek8=0
.param ta0=1.5u ta1=2.5u ta2=3.5u ta3=4.5u pa=1.10 ua=1
.param tb0=1.5u tb1=2.5u tb2=3.5u tb3=6.0u pb=1.10 ub=1
.param tr1=3.0u tr2=3.2u tr3=3.6u tr4=30u tr5=31u
.subckt fready vdd vss
Rq q vss 1meg
Rqb qb vss 1meg
.ends fready
.subckt fbias vdd vss vb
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
Vgf vg vss {vgf}
Vbo kick vss {vbo}
.ends fbias
.subckt vbr_top vdd vss en tsel0 tsel1 tsel2 tsel3 ready
+ iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8 itest
Xbias vdd vss vb fbias
Xready vdd vss fready
Vsa sha vss pwl(0 0 {ta0} 0 {ta1} {pa} {ta2} {ua} {ta3} 1 1 1)
Vsb shb vss pwl(0 0 {tb0} 0 {tb1} {pb} {tb2} {ub} {tb3} 1 1 1)
* x: en through an RC, discharged while en is low
Bx xin vss v = v(en) > 0.5*v(vdd) ? v(vdd) : 0
Rx xin x {tau/1p}
Cx x vss 1p
Vpk bump vss pwl(0 0 2u 0 2.1u {pk} 2.2u 0)
Bsh sh vss v = {mode} > 0.5 ? v(x)/max(v(vdd), 1e-3)*(1 + v(bump)) : 0
Vrw rw vss pwl(0 0 {tr1} 0 {tr1+1n} 1 {tr2} 1 {tr2+1n} 0 {tr3} 0 {tr3+1n} 1 {tr4} 1 {tr4+1n} 0
+ {tr5} 0 {tr5+1n} 1 1 1)
Bready ready vss v = {mode} > 0.5 ? (v(x) > {rth}*v(vdd) ? v(vdd) : 0) : v(rw)*v(vdd)
B1 vdd iout1 i = {im0*(1+ek1)}*({mode} > 0.5 ? v(sh) : (abs({kb} - 1) < 0.5 ? v(shb) : v(sha)))
B2 vdd iout2 i = {im0*(1+ek2)}*({mode} > 0.5 ? v(sh) : (abs({kb} - 2) < 0.5 ? v(shb) : v(sha)))
B3 vdd iout3 i = {im0*(1+ek3)}*({mode} > 0.5 ? v(sh) : (abs({kb} - 3) < 0.5 ? v(shb) : v(sha)))
B4 vdd iout4 i = {im0*(1+ek4)}*({mode} > 0.5 ? v(sh) : (abs({kb} - 4) < 0.5 ? v(shb) : v(sha)))
B5 vdd iout5 i = {im0*(1+ek5)}*({mode} > 0.5 ? v(sh) : (abs({kb} - 5) < 0.5 ? v(shb) : v(sha)))
B6 vdd iout6 i = {im0*(1+ek6)}*({mode} > 0.5 ? v(sh) : (abs({kb} - 6) < 0.5 ? v(shb) : v(sha)))
B7 vdd iout7 i = {im0*(1+ek7)}*({mode} > 0.5 ? v(sh) : (abs({kb} - 7) < 0.5 ? v(shb) : v(sha)))
B8 vdd iout8 i = {im0*(1+ek8)}*({mode} > 0.5 ? v(sh) : (abs({kb} - 8) < 0.5 ? v(shb) : v(sha)))
Rit itest vss 1g
.ends vbr_top
