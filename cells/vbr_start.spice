.subckt vbr_start vdd vss en vg nd vo isense pd pdb nrun park kick boost crs
* en buffers: schmitt input, pdb early, pd, slow stage e4, late stage xk; L >= 0.5 for leakage
* schmitt: hysteresis for the 100 ns edge behind 1 kohm
XS1 s1p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS2 e1 en s1p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS3 e1 en s1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4 s1n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* feedback pair: about 0.2 V of hysteresis at tt
XS5 s1p e1 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS6 s1n e1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pdb, pd: 2:1, about 60 fF each with wire
XB2P pdb e1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XB2N pdb e1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XB3P pd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XB3N pd pdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* e4: L2, so xk falls some ns after pdb has let vg go
XB4P e4 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB4N e4 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* xk: 2:1, drives xcv (about 1 pF) in a few ns
XB5P xk e4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XB5N xk e4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* kg = or(pd, crs): the kick line and the boost line end on coarse detection
XG1P g1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG2P kgb crs g1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG1N kgb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG2N kgb crs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG3P kg kgb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG3N kg kgb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ran = nor(pd, ranb), ranb = nor(run, ran): set by running, cleared by power-down alone
XA1P a1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA2P ran ranb a1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA1N ran pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2N ran ranb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA3P a3 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA4P ranb ran a3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA3N ranb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA4N ranb ran vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* cvs = nor(pd, ran): cv joins vg only from power-down until the loop first runs
XH1P h1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XH2P cvs ran h1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XH1N cvs pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XH2N cvs ran vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* vg pre-charge: 22 x 22 um on cv; vg lands just above its working point at every corner
XCV cv xk sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* cv to vg through a switch: 1 pF off vg once running, the loop's second pole 1.7x higher
XCS cv cvs vg vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* cv to vdd whenever it is off vg; L1 for leakage
XCP cv cvs vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* kick line: a switch that kg opens into 1 mohm, (vdd - vgs)/r: 0.34 to 0.77 uA injected
XIPU kr kg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* twenty 50 um segments of res_high_po w 0.35, one row in the layout
XRK1 kr kr1 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRK2 kr1 kr2 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRK3 kr2 kr3 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRK4 kr3 kr4 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRK5 kr4 kr5 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRK6 kr5 kr6 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRK7 kr6 kr7 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRK8 kr7 kr8 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRK9 kr8 kr9 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRK10 kr9 kr10 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRK11 kr10 kr11 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRK12 kr11 kr12 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRK13 kr12 kr13 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRK14 kr13 kr14 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRK15 kr14 kr15 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRK16 kr15 kr16 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRK17 kr16 kr17 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRK18 kr17 kr18 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRK19 kr18 kr19 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRK20 kr19 kick vss sky130_fd_pr__res_high_po w=0.35 l=50
* kick diode: injector and sense floor copy it
XKD kick kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 x 4 um from e4: lifts the kick line at en
XCK kick e4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* kick line reset
XKR kick kg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* steal: W8 L1 is 5.7x mnd (L1 has the higher threshold); injector x steal 5.7 > 2
XKS kick nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* injector: half the kick diode, 0.34 to 0.77 uA from vg over the corners (row inject, at most 0.8)
XINJ vg kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* boost line: a switch that kg opens into 1 mohm, as the kick line; the ota's boost tail copies
* the boost diode. the w0.6 l16 pull-up it replaces gave 3x more at ff_cold than at ss_cold
XRBS rb0 kg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* twenty 50 um segments of res_high_po w 0.35, one row over the boost column
XRB1 rb0 rb1 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB5 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB6 rb5 rb6 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB7 rb6 rb7 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB8 rb7 rb8 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB9 rb8 rb9 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB10 rb9 rb10 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB11 rb10 rb11 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB12 rb11 rb12 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB13 rb12 rb13 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB14 rb13 rb14 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB15 rb14 rb15 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB16 rb15 rb16 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB17 rb16 rb17 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB18 rb17 rb18 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB19 rb18 rb19 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB20 rb19 boost vss sky130_fd_pr__res_high_po w=0.35 l=50
XBD boost boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBR boost kg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* mp's edge: a replica of mp on vo against a boost copy, on a small node re
* xmr W4 L1 lvt, four times mp's W/L, sees the edge first; xir a fifth of the boost diode
XMR re vo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIR re boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* re reset in power-down
XRE re pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the replica steals the boost line, latched until coarse or power-down, down to a floor:
* xrs into a W64 diode keeps part of the boost until coarse; a full stop left ss_hot at 3.1 us;
* with the resistor boost line W32 peaked at 1.47 of final at fs_cold, W64 at 1.28 (ss_cold)
XRS boost re rsd vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSD rsd rsd vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
* sense floor: 7x the kick diode, beats the sense copy while the kick line is up
XFL isense kick vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* regulation check: 0.75x mnd; outgrows the sense copy when mn leaves saturation
XRG isense nd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
* sense reset in power-down
XSR isense pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* schmitt on isense: L1, slow node
XT1 t1p isense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT2 n1 isense t1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT3 n1 isense t1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT4 t1n isense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT5 t1p n1 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT6 t1n n1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* run
XR1P run n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR1N run n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* nrun: strong pull-up against two stacked nfets; on a fast ramp ready's mim on nrun holds it high
XR2P nrun run vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XR2N nrun run r2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2M r2n run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* park: vcas clamp and the cascode bias switch; falls at once, rises through rc
* so that vg's pull-up turns the units off before vcas falls (a 1.5x peak at ff_cold)
XR3P pk1 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 100 kohm, two 50 um segments beside the kick resistor's row
XRP1 pk1 pk2 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRP2 pk2 park vss sky130_fd_pr__res_high_po w=0.35 l=50
* 13 x 13 um to vdd: park crosses half supply 31 to 48 ns after en falls
XCPK park vdd sky130_fd_pr__cap_mim_m3_1 w=13 l=13
* w0.84: park falls at once against xcpk as running rises
XR3N park run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends vbr_start
