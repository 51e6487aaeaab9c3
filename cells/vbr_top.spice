* vbr_top: the vasbiasref macro. Ports as in the architecture's port table.
.include vbr_bias.spice
.include vbr_ota.spice
.include vbr_ready.spice
.include vbr_tmux.spice
.subckt vbr_top vdd vss en tsel0 tsel1 tsel2 tsel3 ready
+ iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8 itest
Xbias vdd vss en va vb vo nbias vcas pd pdb nrun boost crs h icopy cgc
+ iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8
+ tbus1 tbus2 tbus3 tbus4 tbus5 tbus6 tbus7 tbus8
+ cgn1 cgn2 cgn3 cgn4 cgn5 cgn6 cgn7 cgn8
+ cgt1 cgt2 cgt3 cgt4 cgt5 cgt6 cgt7 cgt8 vbr_bias
Xota vdd vss va vb vo vld nbias boost pd pdb vbr_ota
Xready vdd vss va vb nbias nrun pd h ready crs vbr_ready
Xtmux vdd vss tsel0 tsel1 tsel2 tsel3 pd pdb vcas cgc
+ cgn1 cgn2 cgn3 cgn4 cgn5 cgn6 cgn7 cgn8
+ cgt1 cgt2 cgt3 cgt4 cgt5 cgt6 cgt7 cgt8
+ icopy tbus1 tbus2 tbus3 tbus4 tbus5 tbus6 tbus7 tbus8 itest vbr_tmux
.ends vbr_top
