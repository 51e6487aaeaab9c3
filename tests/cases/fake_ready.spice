* TEST CASE, NOT PRODUCT: behavioural stand-ins for vbr_core, vbr_ready and vbr_sgood, used only
* by tests/bench_tests.py to check the arithmetic of benches/vbr_ready_trip.sp (a signal with a
* known answer). Never part of the macro; signoff never sees it.
* vbr_core: va 500 kohm to vss; vb 50 kohm to ve2, ve2 450 kohm to vss. At equal branch
*   currents i, va = 500k i, delta-VBE = 50k i and R = 50 kohm, so i_f is the current at 1 uA.
* vbr_sgood: h high while the supply is above {vhs} (1 ns).
* vbr_ready: crs rises when va passes {xc} x 0.5 V and falls when it drops below {xcf} x 0.5 V
*   (x times a final of 1 uA, 1 ns of delay); good = crs and h. The delay node dd charges through
*   {td} x 1/1 pF while good and nrun low, and is emptied in about 1 ns when good falls, and while
*   nrun is high when {clr} is 1. The store sets when dd passes (1 - 1/e) of the supply, so ready
*   rises {td} after good; it clears (1 ns) while nrun is high when {clr} is 1, and once good has
*   been low for {tl} (a filter node through {tl} x 1/1 pF to (1 - 1/e)).
.param xc=0.7 xcf=0.65 td=400n clr=1 tl=1.5u vhs=1.5
.subckt vbr_core va vb ve2 vss
R1 va vss 500k
R2 vb ve2 50k
R3 ve2 vss 450k
.ends vbr_core
.subckt vbr_sgood vdd vss vg nd nrun h
Bh h0 vss v = v(vdd) > {vhs} ? v(vdd) : 0
Rh h0 h 1k
Ch h vss 1p
.ends vbr_sgood
.subckt vbr_ready vdd vss va vb nbias nrun pd h ready crs
Bc0 c0 vss v = (v(va) > {xc}*0.5) || ((v(va) > {xcf}*0.5) && (v(crs) > 0.5*v(vdd))) ? v(vdd) : 0
Rc0 c0 crs 1k
Cc0 crs vss 1p
Bd d vss v = (v(crs) > 0.5*v(vdd)) && (v(h) > 0.5*v(vdd)) && (v(nrun) < 0.5*v(vdd)) ? v(vdd) : 0
Rd d dd {td/1p}
Cd dd vss 1p
Bclr dd vss i = ((v(nrun) > 0.5*v(vdd)) && ({clr} > 0.5)) || (v(crs) < 0.5*v(vdd)) || (v(h) < 0.5*v(vdd)) ? v(dd)/1k : 0
Bf f vss v = (v(crs) > 0.5*v(vdd)) && (v(h) > 0.5*v(vdd)) ? 0 : v(vdd)
Rf f lf {tl/1p}
Clf lf vss 1p
Bfe lf vss i = (v(crs) > 0.5*v(vdd)) && (v(h) > 0.5*v(vdd)) ? v(lf)/1k : 0
Bq q0 vss v = ((v(dd) > 0.6321*v(vdd)) || (v(q) > 0.5*v(vdd))) && !((v(nrun) > 0.5*v(vdd)) && ({clr} > 0.5)) && (v(lf) < 0.6321*v(vdd)) ? v(vdd) : 0
Rq q0 q 1k
Cq q vss 1p
Brd ready vss v = v(q) > 0.5*v(vdd) ? v(vdd) : 0
.ends vbr_ready
