* TEST CASE, NOT PRODUCT: a behavioural stand-in for vbr_start, used only by tests/bench_tests.py
* to check the arithmetic of benches/vbr_start_inject.sp (a signal with a known answer). Enabled
* when en is high and {enok} is 1; the kick and boost lines sit at {vbo} and the injector sinks
* exactly {iinj} from vg until coarse detection (crs) rises, then {ires}.
.param enok=1 vbo=0.6 iinj=0.4u ires=1n
.subckt vbr_start vdd vss en vg nd vo isense pd pdb nrun park kick boost crs
Bpd pd vss v = (v(en) > 0.5*v(vdd)) && ({enok} > 0.5) ? 0 : v(vdd)
Bpdb pdb vss v = v(vdd) - v(pd)
Bki kick vss v = v(pd) > 0.5*v(vdd) ? 0 : (v(crs) > 0.5*v(vdd) ? 0.01 : {vbo})
Bbo boost vss v = v(pd) > 0.5*v(vdd) ? 0 : (v(crs) > 0.5*v(vdd) ? 0.01 : {vbo})
Binj vg vss i = v(pd) > 0.5*v(vdd) ? 0 : (v(crs) > 0.5*v(vdd) ? {ires} : {iinj})
Rnr nrun vss 1meg
Rpk park vss 1meg
Ris isense vss 1meg
.ends vbr_start
