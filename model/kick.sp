vbr_start's kick with the loop opened at the core: en to the kick line's collapse
* vbr_start, vbr_mirror, vbr_ota, vbr_ready and vbr_tmux wired as in vbr_bias and vbr_top, but
* with the core left out: va and vb are held at the zero-current imbalance, vb = va - dv0, so the
* OTA slews vo down as it does from power-down, and the mirror's branches a and b run into the
* holding sources. The kick ends when Mp conducts and the steal collapses the kick line.
* Parameters from the bench: va_cm (Q1's VBE at this temperature), dv0 (the core's delta-VBE),
* i_f (the model's master current, unused here). Writes kick.txt: v(en), v(boost), i(branch a).
.param va_cm=0.68 dv0=0.054 i_f=1u
Vdd vdd 0 {vdd}
Ven enr 0 pwl(0 0 1u 0 1.001u {vdd})
Ren enr en 1k
Cen en 0 10f
Xstart vdd 0 en vg nd isense pd pdb nrun park boost vbr_start
Xmirror vdd 0 vg vo nd vcas nbias va vb isense icopy cgc
+ iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8
+ tbus1 tbus2 tbus3 tbus4 tbus5 tbus6 tbus7 tbus8
+ cgn1 cgn2 cgn3 cgn4 cgn5 cgn6 cgn7 cgn8
+ cgt1 cgt2 cgt3 cgt4 cgt5 cgt6 cgt7 cgt8 pd pdb park vbr_mirror
Xota vdd 0 va vb vo vld nbias boost pd pdb vbr_ota
Xready vdd 0 vld nbias nrun pd ready vbr_ready
Xtmux vdd 0 0 0 0 0 pd pdb vcas cgc
+ cgn1 cgn2 cgn3 cgn4 cgn5 cgn6 cgn7 cgn8
+ cgt1 cgt2 cgt3 cgt4 cgt5 cgt6 cgt7 cgt8
+ icopy tbus1 tbus2 tbus3 tbus4 tbus5 tbus6 tbus7 tbus8 itest vbr_tmux
* the core opened: branch a into Va, branch b into Vb
Va va 0 {va_cm}
Vb vb 0 {va_cm - dv0}
* wire loads of vbr_bias (its estimates)
Cwa va 0 20f
Cwb vb 0 20f
Cwg vg 0 40f
Cwc vcas 0 40f
Cwn nbias 0 20f
Cwd nd 0 5f
Cwpd pd 0 30f
Cwpb pdb 0 30f
Cwbo boost 0 20f
Cwis isense 0 10f
Cwnr nrun 0 15f
Cwpk park 0 15f
* outputs into their next stages, the tester on itest (as the fixture)
Rl1 iout1 nl 10k
Rl2 iout2 nl 10k
Rl3 iout3 nl 10k
Rl4 iout4 nl 10k
Rl5 iout5 nl 10k
Rl6 iout6 nl 10k
Rl7 iout7 nl 10k
Rl8 iout8 nl 10k
Cl1 iout1 0 0.5p
Cl2 iout2 0 0.5p
Cl3 iout3 0 0.5p
Cl4 iout4 0 0.5p
Cl5 iout5 0 0.5p
Cl6 iout6 0 0.5p
Cl7 iout7 0 0.5p
Cl8 iout8 0 0.5p
Vl nl 0 0.6
Rtst itest ntst 1k
Ctst itest 0 20p
Vtst ntst 0 0.9
.control
set num_threads=1
save v(en) v(boost) i(va)
tran 2n 8u 0 2n
let ibra = i(va)
wrdata kick.txt v(en) v(boost) ibra
.endc
.end
