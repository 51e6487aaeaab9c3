.subckt vbr_sgood vdd vss vg nd nrun h
* headroom h: high while xmn (mirror, W4 L2, drain vg, gate nd) keeps its saturation margin
* detector: xmn's kind and L, source on vg; conducts xmn's triode loss share
* W2: a tenth of the current xmn loses; deep in weak inversion, a light load on nd
XDT dp nd vg vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gain of 7 to x in two mirrors: the detector's own pull on vg stays small; no current at rest
* xm2: seven of xm1, same W; a wide one lost most of the gain to the narrow-width shift
XM1 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2 dn dp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=7
XM3 dn dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4 x dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pull-up: a copy of the unit current from vg, 4 to 7 % of it over the corners
XPU1 pu1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPU2 pu2 vg pu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* L1 at x: less of vg's edge coupled into x
XPU3 x vg pu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* x held low while not running: no pull-up at zero current, so h reads not good there
XXR x nrun vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* h = x through two inverters; L1 limits the crowbar while x crosses
XD1P xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD1N xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2P h xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2N h xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends vbr_sgood
