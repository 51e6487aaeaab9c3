.include vbr_core.spice
.include vbr_mirror.spice
.include vbr_start.spice
.include vbr_sgood.spice
.subckt vbr_bias vdd vss en va vb vo nbias vcas pd pdb nrun boost crs h icopy cgc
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
Xstart vdd vss en vg nd vo isense pd pdb nrun park kick boost crs vbr_start
* headroom signal h
Xsgood vdd vss vg nd nrun h vbr_sgood
* wire loads between the leaves (estimates)
Cwa va vss 20f
Cwb vb vss 20f
Cwg vg vss 40f
Cwc vcas vss 40f
Cwn nbias vss 20f
Cwd nd vss 5f
Cwpd pd vss 30f
Cwpb pdb vss 30f
Cwbo boost vss 20f
Cwo vo vss 10f
Cwcr crs vss 10f
Cwh h vss 10f
Cwis isense vss 10f
Cwnr nrun vss 15f
Cwpk park vss 15f
.ends vbr_bias
