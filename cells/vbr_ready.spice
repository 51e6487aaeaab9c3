.subckt vbr_ready vdd vss vld nbias nrun pd ready
* side a: 2x copy of the ota load l1 (two units, own draws, l1's bin) against 1.01x the tail
XPA1 a vld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA2 a vld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA a nbias vss vss sky130_fd_pr__nfet_01v8 w=2.02 l=4 ad=0.586 as=0.586 pd=4.62 ps=4.62
* side b: the same against 0.905x the tail; window -9.5 / +1 % for the copies' drain voltage
XPB1 b vld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2 b vld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB b nbias vss vss sky130_fd_pr__nfet_01v8 w=1.81 l=4 ad=0.525 as=0.525 pd=4.2 ps=4.2
* gain stages: strong nfet, weak pfet, low threshold
XIAP ai a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIAN ai a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIBP bi b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIBN bi b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XICP ab ai vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XICN ab ai vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* a and b held low while not running, so they rise from below
XRA a nrun vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRB b nrun vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* win = nor(bi, ab)
XW1 w1 bi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XW2 win ab w1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XW3 win bi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XW4 win ab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* filter: wd discharged by a tail copy (about I/2) into 70 fF, 0.13 to 0.25 us
XF1P wd win vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF1N wd win wf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF1I wf nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCF wd vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XF2P ws wd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2N ws wd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* store: q = nor(nrun, pd, qb), clear dominant; qb = nor(ws, q); three stacked pfets W1.26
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
* output: ready = nor(not q, nrun), strong nrun pull-down W1.68
XO1P rq q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XO1N rq q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XO2P o2 rq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XO2Q ready nrun o2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XO2N ready rq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XO2M ready nrun vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
* nrun lifted with a fast supply ramp before the pfets conduct (fs -40 C): 6 x 6 um, 70 fF
XCN vdd nrun sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* wire loads (estimates)
Cwa a vss 5f
Cwb b vss 5f
Cwr ready vss 5f
.ends vbr_ready
