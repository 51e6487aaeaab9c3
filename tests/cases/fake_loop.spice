* TEST CASE, NOT PRODUCT: behavioural stand-ins for the blocks of vbr_top forming a loop with a
* known return ratio, used only by tests/bench_tests.py to check the loop bench's arithmetic
* (Tian's double injection). Never part of the macro; signoff never sees it.
* vbr_ota: a transconductance {gm} from (va - vb) out of vo, into {r0} (to 1.0 V) and {c0}.
* vbr_bias, as its four leaves: vo loads {rld} (to 1.0 V) in vbr_mirror; a unity buffer and an RC
*   pole at {fp2} feed vb = va + {kb} (1.0 - v(x)); va = 0.7 V in vbr_core; the master reads
*   {im0} whatever vb is.
* Return ratio at the break in vo: T(s) = gm kb (r0 || rld || 1/(s c0)) / (1 + s/(2 pi fp2)).
.param gm=10u r0=10meg rld=10meg c0=10p kb=2 fp2=300k im0=1u
.subckt vbr_ota vdd vss va vb vo vld nbias boost pd pdb
Gm vo vss va vb {gm}
Ro vo vr {r0}
Vr vr vss 1.0
Co vo vss {c0}
Rt tail vss 1meg
Rl vld vss 1meg
* nodes that the loop bench reads for its nodesets
Rnz nz vss 1meg
Rbn bn vss 1meg
.ends vbr_ota
.subckt vbr_core va vb ve2 vss
Va va vss 0.7
XR1 vb  r1  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR2 r1  r2  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR3 r2  r3  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR4 r3  r4  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR5 r4  r5  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR6 r5  r6  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR7 r6  r7  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR8 r7  ve2 vss sky130_fd_pr__res_high_po w=0.69 l=13.08
Im ve2 vss {im0}
.ends vbr_core
.subckt vbr_mirror vdd vss vg vo nd vcas nbias ia ib isense icopy cgc
+ iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8
+ tbus1 tbus2 tbus3 tbus4 tbus5 tbus6 tbus7 tbus8
+ cgn1 cgn2 cgn3 cgn4 cgn5 cgn6 cgn7 cgn8
+ cgt1 cgt2 cgt3 cgt4 cgt5 cgt6 cgt7 cgt8 pd pdb park
Rld vo vr {rld}
Vr vr vss 1.0
Ex x1 vss vo vss 1
Rp x1 x 1meg
Cp x vss {1/(6.283185307*1meg*fp2)}
Eb ib ia vr2 x {kb}
Vr2 vr2 vss 1.0
Rg vg vss 1meg
Rd nd vss 1meg
Rk park vss 1meg
Rn nbias vss 1meg
Rc vcas vss 1meg
Rpd pd vss 1meg
Rpb pdb vss 1meg
Rio1 iout1 vss 1meg
Rio2 iout2 vss 1meg
Rio3 iout3 vss 1meg
Rio4 iout4 vss 1meg
Rio5 iout5 vss 1meg
Rio6 iout6 vss 1meg
Rio7 iout7 vss 1meg
Rio8 iout8 vss 1meg
.ends vbr_mirror
.subckt vbr_start vdd vss en vg nd vo isense pd pdb nrun park kick boost crs
Rnr nrun vss 1meg
Rbo boost vss 1meg
Rcr crs vss 1meg
Rki kick vss 1meg
Ris isense vss 1meg
* latch nodes that the loop bench reads for its nodesets
Rn1 n1 vss 1meg
Rrun run vss 1meg
Rkg kg vss 1meg
Rcv cv vss 1meg
Rxk xk vss 1meg
Re4 e4 vss 1meg
.ends vbr_start
.subckt vbr_sgood vdd vss vg nd nrun h
Rh h vss 1meg
.ends vbr_sgood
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
Xsgood vdd vss vg nd nrun h vbr_sgood
.ends vbr_bias
.subckt vbr_ready vdd vss va vb nbias nrun pd h ready crs
Rr ready vss 1meg
Rz z vss 1meg
Rclr clr vss 1meg
Rq q vss 1meg
Rqb qb vss 1meg
.ends vbr_ready
.subckt vbr_tmux vdd vss tsel0 tsel1 tsel2 tsel3 pd pdb vcas cgc
+ cgn1 cgn2 cgn3 cgn4 cgn5 cgn6 cgn7 cgn8
+ cgt1 cgt2 cgt3 cgt4 cgt5 cgt6 cgt7 cgt8
+ icopy tbus1 tbus2 tbus3 tbus4 tbus5 tbus6 tbus7 tbus8 itest
Ri itest vss 1g
.ends vbr_tmux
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
