* vbr_mirror: the cascoded pfet_01v8 mirror of vasbiasref, its reference diode and Mn,
* the cascode bias and the NMOS bias line.
* Every unit is its own instance (copies made with m share one mismatch draw).
* Unit: pfet_01v8 W = 2, L = 6 (12 um2 >= 11.7 um2): gm/Id = 6.3 at 1 uA (tt run of one
* diode at 1.00 and 1.05 uA), so sigma(dI/I) = 6.3 x 5.86 mV um / sqrt(12 um2) = 1.07 %.
* Its VSG is 1.30 V at tt, 1.38 V at ss -40 C: vg is only 0.24 to 0.7 V, which an OTA
* output cannot reach, hence Mn.
* Cascode: pfet_01v8 W = 10, L = 1 (W/L 30x the unit's): weak inversion, VDS(sat) near 0.1 V.
* Reference: vo -> Mp (pfet_01v8_lvt) -> Mnd (nfet diode) -> Mn (2x) -> the reference diode,
* two units on vg, cascoded and diode-connected at the cascode's drain.
.subckt vbr_mirror vdd vss vg vo nd vcas nbias ia ib isense icopy cgc
+ iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8
+ tbus1 tbus2 tbus3 tbus4 tbus5 tbus6 tbus7 tbus8
+ cgn1 cgn2 cgn3 cgn4 cgn5 cgn6 cgn7 cgn8
+ cgt1 cgt2 cgt3 cgt4 cgt5 cgt6 cgt7 cgt8 pd pdb park
* Mp: W 8 L 8 lvt, deep weak inversion at 1 uA; VSG tracks the OTA load's (same type), so
* vo sits near vld at every corner and supply. gm(Mp) x R = ln 8 / n, about 1.6.
XMP nd vo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
* Mnd, Mn: 1:2, so the reference diode carries 2 I: twice the gm on vg moves its pole
* (the loop's second) to about 2 MHz.
XMD nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN vg nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Reference diode: two units, each with its cascode, drains joined at vg.
XUR1 sr1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCR1 vg vcas sr1 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XUR2 sr2 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCR2 vg vcas sr2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* Core branches A (to va, Q1) and B (to vb, R and Q2): matched units.
XUA sa vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCA ia vcas sa vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XUB sb vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB ib vcas sb vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* NMOS bias line: a small unit (same W/L, a quarter of the area, about 1 I: it need not
* match) into the nfet diode XND. W 4 L 4: weak inversion, so the tails that copy it
* saturate at 0.1 V (the OTA's tail sits near 0.12 V at 125 C).
XUI si vg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCI nbias vcas si vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XND nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Start-up sense: a small unit, about 1 I, into vbr_start.
XUS ss vg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS isense vcas ss vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* Master copy for the test pin: a full unit; its cascode gate cgc comes from vbr_tmux
* (vcas when routed, vdd otherwise, which turns the branch off).
XUC sc vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCC icopy cgc sc vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* Outputs: a unit each, a normal cascode to iout_k (gate cgn_k) and a steering cascode to
* tbus_k (gate cgt_k); vbr_tmux puts one gate at vcas and the other at vdd.
XU1 s1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN1 iout1 cgn1 s1 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCT1 tbus1 cgt1 s1 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XU2 s2 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN2 iout2 cgn2 s2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCT2 tbus2 cgt2 s2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XU3 s3 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN3 iout3 cgn3 s3 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCT3 tbus3 cgt3 s3 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XU4 s4 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN4 iout4 cgn4 s4 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCT4 tbus4 cgt4 s4 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XU5 s5 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN5 iout5 cgn5 s5 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCT5 tbus5 cgt5 s5 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XU6 s6 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN6 iout6 cgn6 s6 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCT6 tbus6 cgt6 s6 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XU7 s7 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN7 iout7 cgn7 s7 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCT7 tbus7 cgt7 s7 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XU8 s8 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN8 iout8 cgn8 s8 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCT8 tbus8 cgt8 s8 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* Cascode bias: XMB, a pfet diode from vdd (through the switch XSB) carrying I from XNB on
* the bias line: vcas = vdd - VSG(XMB). W/L half the unit's, so VSG(XMB) exceeds the
* cascode's VSG by the unit's saturation voltage and some margin (unit VSD 0.27 V at ff_cold to
* 0.48 V at ss_hot, scratch runs). XNB has the bias diode's size (W4 L4): 1:1, I.
* XSB: W1 L0.5, a switch in triode carrying I: a few mV of drop; off while park is high.
XSB xb park vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB vcas vcas xb vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB vcas nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* park (power-down or not running): vcas to vss and XMB cut off, so that every cascode
* conducts while the loop starts (design review, finding 1). Minimum width, L 1: it only has
* to discharge vcas (about 1 pF with the cascode gates) within the power-down, and L 1 keeps
* its leakage at ff_hot in the pA range.
XPK vcas park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Power-down: vg to vdd (every unit off), the bias line to vss. Minimum width, L 1, as XPK:
* static clamps, whose only costs are their leakage when off and their gate load on pd/pdb.
XPU vg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPN nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* nd to vss in power-down: Mn off, so that Mp's leakage is not copied twice into vg's pull-up
* (power-down current of the macro at ff_hot 13.7 -> 6.8 nA, split runs of the first cut), and
* vbr_start's steal device (gate nd) starts from zero after a short power-down. Size as XPK.
XPD nd pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends vbr_mirror
