* vbr_ota: the five-transistor OTA of the vasbiasref loop, with its compensation.
* It forces va = vb. Input pair nfet_01v8_lvt in weak inversion; load pfet_01v8_lvt mirror;
* tail from the NMOS bias line nbias (dead at zero current).
* Polarity: M1 (gate vb) is the diode side, M2 (gate va) the output side. A current below
* final gives vb < va, so M2 takes more of the tail and vo falls; vo drives the pfet Mp of
* vbr_mirror, whose current the nfet Mn copies into the reference diode: vo down, current up.
* vo sits at vdd - VSG(Mp) and vld at vdd - VSG(L1): both drains follow the supply, so the
* pair's systematic offset does not move with vdd (see docs/design-notes.md, supply).
* Ports: vld (load diode gate) feeds vbr_ready's 2x copy of the diode-side current.
*        boost: vbr_start's kick line (a mirror gate, not a logic level): while the loop
*        starts it feeds a boost tail that slews vo to Mp's threshold, and it fades to zero
*        as Mp conducts.
.subckt vbr_ota vdd vss va vb vo vld nbias boost pd pdb
* Input pair: W/L = 5, 20 um2 each, weak inversion at 0.25 uA; L = 2 keeps DIBL low enough
* for 32 dB of DC gain and its gate capacitance off the core nodes (phase margin).
XM1 vld vb tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM2 vo  va tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
* Load: lvt so that vld stays 0.4 V or more above the pair's sources at ss_cold (0.8 V inputs);
* small (8 um2) so that the mirror pole at vld stays well above the unity gain (vld also carries
* vbr_ready's four W2 L4 copies).
XL1 vld vld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2 vo  vld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Tail: half of the bias line's diode (W 2 against 4, same L): 0.5 I.
XT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Boost tail: a 1.125x copy of the kick line's diode (W 2 L 2 in vbr_start) while the loop
* starts, fading as Mp conducts. 1.5x overshot to 1.74x final at fs -40 C with the core drawn
* (docs/design-notes.md 21); 1x took 4.9 us at ss_cold.
XTB tail boost vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
* Cc: MIM from vo to vdd (vo follows vdd, so the supply does not couple into it).
* 12 x 36 um, about 0.9 pF. 12 x 30 (0.75 pF: 0.6 to 0.67 MHz unity gain and 61 degrees in
* scratch loop-gain runs, break at Mp's gate) let the start-up overshoot to 1.53x final at
* ss_cold; 0.9 pF gives 1.14x. Loop bench with 0.9 pF and ready's copies on vld: 52.5 to
* 56.0 degrees, 0.35 to 0.43 MHz over the corners.
XCC vo vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=36
* Power-down: vo to vdd, so that Mp is off. Minimum width, L 1: a static clamp (Cc, 0.9 pF,
* charges within the power-down); L 1 keeps its leakage into vo small at ff_hot.
XPU vo pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Estimated wire loads (estimates, until drawn).
Cwo vo vss 10f
Cwl vld vss 5f
.ends vbr_ota
