* vbr_start: enable buffers and start-up of the vasbiasref self-biased loop.
* Ports: en (pin, through the fixture's 1 kohm); pd/pdb for every block; vg, the mirror's
* reference-diode node (injector and pre-charge); nd, the gate of Mnd/Mn (Mp's current);
* isense, the mirror's sense copy (about 1 I, sourced into this block); nrun (1: not
* running, clears ready); park (1: vcas held at vss); boost, the kick line: the gate of the
* injector, of the floor below and of the OTA's boost tail.
* How it starts (design review findings 1, 3, 5, 10):
* - en rises: pdb releases vg's clamp first, then the late stage xk falls and XCV takes vg
*   from vdd to just above the pfet units' conduction (a charge step, not a current).
* - The kick line is a current mirror: XIPU (a bounded pull-up, 0.49 to 1.52 uA over the
*   corners) into the diode XKD. XINJ (half of XKD) sinks from vg, so the mirror current that
*   the injector alone can make is bounded (0.17 to 0.56 of final over the corners: under
*   final at every corner, so it cannot overshoot). The OTA's boost tail (1.5x XKD) slews vo.
* - XKS, a copy of Mnd (gate nd), steals XIPU's current as Mp conducts: injector and boost
*   fade together as the loop takes over, and the kick line collapses to vss once Mp carries
*   XIPU/5.7. Injector x steal = 0.5 x 5.7 = 2.9 > 2, so the reference current falls as
*   Mp rises with the injector on: no stable point with the injector on (a ratio under 2
*   left ff_cold stuck at 0.72 uA with the injector on, docs/design-notes.md).
* - Static: with no current, nd is 0, the kick line stays up and injects; no edge is
*   needed (supply ramp with en high).
* - Running: isense against XFL, a 7x copy of the kick line. With no current the floor
*   wins and nrun = 1 (clear dominant at zero current); isense shows running only once the
*   kick line has collapsed. park = nrun.
* Logic is L >= 0.5 um (leakage at ff_hot); every node has a defined level in power-down.
.subckt vbr_start vdd vss en vg nd isense pd pdb nrun park boost
*
* ---- enable buffers: Schmitt input, pdb (early), pd, a slow stage e4, the late stage xk ----
* Schmitt inverter on en: hysteresis for the 100 ns edge behind 1 kohm; L 0.5 for leakage.
XS1 s1p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS2 e1 en s1p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS3 e1 en s1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4 s1n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Schmitt feedback pair: minimum devices, about 0.2 V of hysteresis at tt.
XS5 s1p e1 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS6 s1n e1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pdb: 2:1 inverter, drives the clamps of vg and vo and the mux (about 60 fF with wire).
XB2P pdb e1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XB2N pdb e1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* pd: as pdb; drives the bias-line clamp, ready, the mux and the resets below.
XB3P pd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XB3N pd pdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* e4: a slow stage (L 2): xk falls some ns after pdb has let vg go, with both en edges.
XB4P e4 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB4N e4 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* xk: the late stage, 2:1, drives XCV (about 1 pF) in a few ns.
XB5P xk e4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XB5N xk e4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
*
* ---- vg pre-charge: its discharge switch is the mirror's clamp on vg (pdb, early) ----
* XCV: MIM 22 x 22 um (about 1 pF): xk's fall takes vg from vdd to 0.52 V at ss_cold,
* 0.68 V at tt, 0.88 V at ff_hot, above the working point at each (0.28, 0.50, 0.74 V), so
* the step alone never makes current above final. In power-down xk is high and vg at vdd.
XCV vg xk sky130_fd_pr__cap_mim_m3_1 w=22 l=22
*
* ---- kick line (port boost): bounded pull-up into a diode, stolen by Mp's copy ----
* XIPU: pfet W 0.6 L 16, on while enabled (gate pd): 0.92 uA tt, 0.49 ss_cold, 0.60
* ss_hot, 1.52 ff_cold, 1.40 ff_hot (at 0.6 V). Off in power-down.
XIPU boost pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
* XKD: the kick line's diode, W/L 1; the injector, floor and boost tail are its copies.
XKD boost boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* XCK: MIM 4 x 4 um from e4 (rising at en): lifts the kick line to about its diode voltage
* at once instead of charging its 0.2 pF from XIPU.
XCK boost e4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* XKR: holds the kick line at vss in power-down (its discharge switch, from pd).
XKR boost pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* XKS: steal, gate nd: W 8 L 1 carries 5.7x Mnd's current (Mnd W 2 L 2; L 1 devices have a
* higher threshold than L 2 ones, measured 4.3x for W 6 at every corner, so W 8 L 1 is
* about 5.7x). The kick line collapses once Mp carries XIPU/5.7.
XKS boost nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* XINJ: the injector, half of XKD: at most 0.5 x XIPU out of vg (0.25 to 0.76 uA).
XINJ vg boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* (nd is held at vss in power-down by vbr_mirror's XPD, so the steal starts from zero
* after a short power-down.)
*
* ---- sense: isense against the floor (a kick-line copy) ----
* XFL: floor, W 10 L 1, about 7x XKD: larger than the sense copy (about I/2 per unit of the
* injector's current) while the kick line is up, so the injector alone never reads as
* running; zero once the kick line has collapsed.
XFL isense boost vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* XRG: regulation check, a 0.75x copy of Mnd (gate nd) on the sense node. In regulation Mnd
* carries about 0.94 I and this copy 0.7 I, under the sense copy (about 1.3 I). When the supply
* is too low for the mirror (vg near vss, Mn in triode), the OTA drives nd up, this copy
* outgrows the sense current and the block reads "not running" until the mirror regulates
* (slow supply ramp, startup bench). A half copy (W 1) tripped too late at tt: ready pulsed
* high for 60 ns with the outputs at 89.9 % (docs/design-notes.md, note 13).
XRG isense nd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
* XSR: isense to vss in power-down (the sense copy is off then, and the floor too).
XSR isense pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Schmitt inverter on isense (L 1: the node is slow; the hysteresis stops chatter).
XT1 t1p isense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT2 n1 isense t1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT3 n1 isense t1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT4 t1n isense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT5 t1p n1 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT6 t1n n1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* run (internal): 2:1 inverter.
XR1P run n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR1N run n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* nrun: strong pull-up (W 1.68) against two stacked nfets, so that nrun stays high while the
* supply is too low for run to be trusted (a supply ramp with the ready store at 1).
XR2P nrun run vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XR2N nrun run r2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2M r2n run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* park: 2:1 inverter; drives the mirror's vcas clamp and the cut switch of its bias diode.
XR3P park run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR3N park run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends vbr_start
