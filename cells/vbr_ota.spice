.subckt vbr_ota vdd vss va vb vo vld nbias boost pd pdb
* pair: m1 (vb) diode side, m2 (va) output side; W10 L2 weak inversion, L2 for 32 dB
XM1 vld vb tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM2 vo  va tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
* load: lvt for headroom at ss_cold; 8 um2 keeps the vld pole high
XL1 vld vld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2 vo  vld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail: half the bias diode, 0.5 I
XT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* boost tail: 2.25x the boost diode; cut back at mp's edge, ends at coarse detection
XTB tail boost vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=2 ad=1.305 as=1.305 pd=9.58 ps=9.58
* cc: 12 x 26 um, 0.65 pF to vdd (vo follows vdd); 12 x 24 left 49.9 deg at ff_hot
XCC nz vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=26
* rz: 100 kohm, zero at 2.4 MHz, 4x the crossover; res_high_po as the core's r, so gm rz holds
XRZ vo nz vss sky130_fd_pr__res_high_po w=0.35 l=100
* rz bypassed while the full boost runs; held to the boost's end, the loop overshot 1.16 at tt
XBY vo bn nz vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* boost sense: 2x the boost diode against a pull-up 0.56x the boost's, both pfets at full vsg;
* bn low on the full boost, high once the replica cuts it back at mp's edge
XBS bn boost vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP bn vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* vo to vdd in power-down; L1 for leakage
XPU vo pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* va, vb to vss in power-down: a short power-down leaves the core as a long one; L1 for leakage
XCLA va pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCLB vb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wire loads (estimates)
Cwo vo vss 10f
Cwz nz vss 5f
Cwbn bn vss 3f
Cwl vld vss 5f
.ends vbr_ota
