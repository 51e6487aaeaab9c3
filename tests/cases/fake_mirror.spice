* TEST CASE, NOT PRODUCT: a behavioural stand-in for vbr_mirror, used only by tests/bench_tests.py
* to check the arithmetic of benches/vbr_mirror_ratio.sp (a signal with a known answer): nd sits
* at 1 uA x {rnd}, vg at {vgf}, and output k sources exactly {io_k} into its load.
.param rnd=650k vgf=0.6 io1=1u io2=1u io3=1u io4=1u io5=1u io6=1u io7=1u io8=1u
.subckt vbr_mirror vdd vss vg vo nd vcas nbias ia ib isense icopy cgc
+ iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8
+ tbus1 tbus2 tbus3 tbus4 tbus5 tbus6 tbus7 tbus8
+ cgn1 cgn2 cgn3 cgn4 cgn5 cgn6 cgn7 cgn8
+ cgt1 cgt2 cgt3 cgt4 cgt5 cgt6 cgt7 cgt8 pd pdb park
Rnd nd vss {rnd}
Vgf vg vss {vgf}
Vcs vcas vss 1.0
Rnb nbias vss 1meg
I1 vdd iout1 {io1}
I2 vdd iout2 {io2}
I3 vdd iout3 {io3}
I4 vdd iout4 {io4}
I5 vdd iout5 {io5}
I6 vdd iout6 {io6}
I7 vdd iout7 {io7}
I8 vdd iout8 {io8}
.ends vbr_mirror
