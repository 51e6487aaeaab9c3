* TEST CASE, NOT PRODUCT: a resistor stand-in for vbr_core, used only by tests/bench_tests.py
* to check the arithmetic of benches/vbr_core_dvbe.sp (a signal with a known answer).
.subckt vbr_core va vb ve2 vss
R1 va vss 500k
R2 vb ve2 50k
R3 ve2 vss 450k
.ends vbr_core
