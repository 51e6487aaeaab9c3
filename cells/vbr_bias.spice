* vbr_bias: the core, the mirror and the start-up of vasbiasref, the unit that gets drawn.
.include vbr_core.spice
.include vbr_mirror.spice
.include vbr_start.spice
.subckt vbr_bias vdd vss en va vb vo nbias vcas pd pdb nrun boost icopy cgc
+ iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8
+ tbus1 tbus2 tbus3 tbus4 tbus5 tbus6 tbus7 tbus8
+ cgn1 cgn2 cgn3 cgn4 cgn5 cgn6 cgn7 cgn8
+ cgt1 cgt2 cgt3 cgt4 cgt5 cgt6 cgt7 cgt8
Xcore va vb ve2 vss vbr_core
Xmirror vdd vss vg vo nd vcas nbias va vb isense icopy cgc
+ iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8
+ tbus1 tbus2 tbus3 tbus4 tbus5 tbus6 tbus7 tbus8
+ cgn1 cgn2 cgn3 cgn4 cgn5 cgn6 cgn7 cgn8
+ cgt1 cgt2 cgt3 cgt4 cgt5 cgt6 cgt7 cgt8 pd pdb park vbr_mirror
Xstart vdd vss en vg nd isense pd pdb nrun park boost vbr_start
.ends vbr_bias
