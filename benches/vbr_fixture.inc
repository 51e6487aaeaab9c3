* vbr_fixture.inc: the test fixture shared by the vasbiasref benches.
* The bench itself drives: vdd (source Vdd, from {vdd}), enr (en before its source
* resistance), ts0r..ts3r (tsel before theirs), and sets .param vload.
* Here: the macro, its source resistances, the next stage on every output, the tester on
* itest, and the kit resistor that reads the core's resistance at the same corner.
Xdut vdd 0 en ts0 ts1 ts2 ts3 ready iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8 itest vbr_top
* Digital inputs: 1 kohm source resistance and 10 fF of wire at the pin; edges come from the bench.
Ren  enr  en  1k
Rts0 ts0r ts0 1k
Rts1 ts1r ts1 1k
Rts2 ts2r ts2 1k
Rts3 ts3r ts3 1k
Cen  en  0 10f
Cts0 ts0 0 10f
Cts1 ts1 0 10f
Cts2 ts2 0 10f
Cts3 ts3 0 10f
* ready drives one gate of a synchroniser and its wire: 15 fF.
Crdy ready 0 15f
* Outputs: each into its next stage, a {vload} source behind 10 kohm, with 0.5 pF at the pin.
Rl1 iout1 nl1 10k
Rl2 iout2 nl2 10k
Rl3 iout3 nl3 10k
Rl4 iout4 nl4 10k
Rl5 iout5 nl5 10k
Rl6 iout6 nl6 10k
Rl7 iout7 nl7 10k
Rl8 iout8 nl8 10k
Cl1 iout1 0 0.5p
Cl2 iout2 0 0.5p
Cl3 iout3 0 0.5p
Cl4 iout4 0 0.5p
Cl5 iout5 0 0.5p
Cl6 iout6 0 0.5p
Cl7 iout7 0 0.5p
Cl8 iout8 0 0.5p
Vl1 nl1 0 {vload}
Vl2 nl2 0 {vload}
Vl3 nl3 0 {vload}
Vl4 nl4 0 {vload}
Vl5 nl5 0 {vload}
Vl6 nl6 0 {vload}
Vl7 nl7 0 {vload}
Vl8 nl8 0 {vload}
* The tester on itest: 0.9 V behind 1 kohm, 20 pF of cable and pin.
Rtst itest ntst 1k
Ctst itest 0 20p
Vtst ntst 0 0.9
* Reference: a copy of the core resistor (eight res_high_po segments, w 0.69, l 13.08) fed
* with 1.00 uA, so rref = v(rr0) / 1 uA is the core's R at this corner and temperature.
Iref 0 rr0 1u
XRr1 rr0 rr1 0 sky130_fd_pr__res_high_po w=0.69 l=13.08
XRr2 rr1 rr2 0 sky130_fd_pr__res_high_po w=0.69 l=13.08
XRr3 rr2 rr3 0 sky130_fd_pr__res_high_po w=0.69 l=13.08
XRr4 rr3 rr4 0 sky130_fd_pr__res_high_po w=0.69 l=13.08
XRr5 rr4 rr5 0 sky130_fd_pr__res_high_po w=0.69 l=13.08
XRr6 rr5 rr6 0 sky130_fd_pr__res_high_po w=0.69 l=13.08
XRr7 rr6 rr7 0 sky130_fd_pr__res_high_po w=0.69 l=13.08
XRr8 rr7 0   0 sky130_fd_pr__res_high_po w=0.69 l=13.08
