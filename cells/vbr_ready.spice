* vbr_ready: the ready flag of vasbiasref, a window comparator on the OTA's own imbalance.
* At the loop's settled point the OTA's output current is zero, so its diode-side current
* I(L1) is tail/2 whatever the input pair's offset: 2 I(L1) = I(tail). Below final the
* pair's imbalance makes 2 I(L1) smaller, by about 0.74 of the tail per unit of the
* current's share missing (ln 8 / 2n). Each side compares a 2x copy of L1 (gate vld) with
* a copy of the tail (gate nbias) scaled by (1 - dl) on side b and (1 + dh) on side a:
* in the window, b is high and a low. dl = 9.5 % and dh = 1 % against W 2 L 4 nfet copies
* because the copies sit at a higher drain voltage than the OTA's tail (0.13 V at ss_hot,
* 0.33 V at ff_cold): measured 2 I(copy of L1) / I(copy of tail) at the settled point is
* 0.90 (ss_hot) to 1.01 (ff_cold) with the decision nodes at 0.5 to 0.7 V, not 1.00.
* The window's output is filtered (it must hold for about 0.2 us, from a copy of the tail
* current into 70 fF), then sets a NOR store. The store's clear (nrun or pd) is dominant,
* and the output gate forces ready low while nrun is high, also while the supply is too low
* for the store to be trusted.
* Mismatch: pfet_01v8_lvt has 10.9 mV um of Vth mismatch. The OTA's load (W 2 L 4, 8 um2
* each, not in this block) and these copies give a trip spread far above the plan's 1.5 %
* of final (docs/design-notes.md).
.subckt vbr_ready vdd vss vld nbias nrun pd ready
* Side a: 2x copy of L1 (two W 2 L 4 lvt units, each its own draw, same bin as L1) against
* 1.01x the tail (W 2.02 L 4, the tail's own bin and length).
XPA1 a vld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA2 a vld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA a nbias vss vss sky130_fd_pr__nfet_01v8 w=2.02 l=4 ad=0.586 as=0.586 pd=4.62 ps=4.62
* Side b: the same 2x copy against 0.905x the tail (W 1.81 L 4).
XPB1 b vld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2 b vld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB b nbias vss vss sky130_fd_pr__nfet_01v8 w=1.81 l=4 ad=0.525 as=0.525 pd=4.2 ps=4.2
* Gain stages on a and b: strong nfet (W 0.84 L 0.5), weak pfet (W 0.42 L 1): the
* threshold sits low, so the slow nodes need less swing.
XIAP ai a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIAN ai a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIBP bi b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIBN bi b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XICP ab ai vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XICN ab ai vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* a and b held at vss while not running: after nrun falls they rise from below, the
* direction of a start-up (during the boost they sit high and swept down through the window).
XRA a nrun vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRB b nrun vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* win = NOR(bi, ab): b above its threshold and a below its own. Minimum 2:1 NOR.
XW1 w1 bi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XW2 win ab w1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XW3 win bi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XW4 win ab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Filter: wd is pulled up at once when win falls and pulled down only through a tail copy
* (W 2 L 4 on nbias, about I/2) while win is high: 70 fF over about 0.9 V takes 0.13 us
* (ss_hot) to 0.25 us (ss_cold), so a sweep through the window during a transient is ignored.
XF1P wd win vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF1N wd win wf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF1I wf nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCF wd vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XF2P ws wd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2N ws wd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Store: q = NOR(nrun, pd, qb) (clear dominant), qb = NOR(ws, q) (set by the filtered window).
* Three stacked pfets at W 1.26 to match a minimum nfet.
XQ1 q1 nrun vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
XQ2 q2 pd q1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
XQ3 q qb q2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1
XQ4 q nrun vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ5 q pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ6 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR1 r1 ws vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR2 qb q r1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR3 qb ws vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR4 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Output: rq = NOT q (minimum), ready = NOR(rq, nrun) with a strong nrun pull-down (W 1.68):
* ready follows the store only while nrun is low.
XO1P rq q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XO1N rq q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XO2P o2 rq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XO2Q ready nrun o2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XO2N ready rq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XO2M ready nrun vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
* nrun lifted with a fast supply ramp, before the pfets conduct (fs, -40 C): 6 x 6 um, 70 fF
XCN vdd nrun sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* Estimated wire loads (estimates, until drawn): the comparator nodes and the output.
Cwa a vss 5f
Cwb b vss 5f
Cwr ready vss 5f
.ends vbr_ready
