* vbr_tmux: the test mux of vasbiasref. tsel3..0 is a code: 0 off; 1 the master copy (icopy)
* to itest; 2..9 iout1..iout8 diverted to itest; 10..15 off; everything off in power-down.
* For output k, vbr_mirror has a normal cascode (gate cgn_k, drain to the iout_k pin) and a
* steering cascode (gate cgt_k, drain tbus_k). Here: cgn_k = vcas, cgt_k = vdd normally;
* cgn_k = vdd, cgt_k = vcas when k is routed. cgc = vcas only for code 1 (the copy is off
* otherwise). A transmission gate joins icopy or tbus_k to itest (held at 0.9 V by the tester).
*
* Gate drivers: each is an inverter whose nfet source is vcas instead of vss. Input high: the
* nfet (gate at vdd, source at vcas) is on with VGS = vdd - vcas >= 1.62 - 0.7 = 0.92 V, above
* its threshold with body effect at every corner (vcas read 0.14 to 0.55 V over the corners),
* and it drives only a gate (no DC current), so it settles with VDS = 0: the output is vcas with
* no threshold drop (testpin runs, every corner: within 0.04 mV of vcas). Input low: the pfet
* passes vdd (VSG = vdd) and the nfet is off with VGS = -vcas. A driver never loads vcas with DC
* current; only the off pfets' leakage flows into it (0.3 nA for the block at ff 125 C).
* A code change swings two cascode gates from vdd to vcas, and their charge (about 0.12 pC each)
* kicks vcas and disturbs the master and every output for up to about 1 us; the tester reads
* itest after that. In normal use the code is static.
*
* Leakage: all logic is L = 0.5 um. A scratch ff, 1.98 V, 125 C run of single off devices gave
* 15 nA for a W 0.42 L 0.15 pfet, against 10 to 30 pA at L = 0.5 (junction-limited); the whole
* block in power-down at that corner draws 1.3 nA from vdd for every code (scratch run), within
* the 30 nA logic budget of finding 9. The transmission gates sit at mid-rail (about 0.9 V):
* off, their nfet has VGS = -0.9 V and their pfet VSG = -1.08 V, so an off path leaks only its
* junctions (about 50 pA for a W 4 lvt device at ff 125 C).
*
* Power-down: pd forces h0..h2 low, so every select is off: cgn_k = vcas (held at vss by
* vbr_mirror in power-down), cgt_k = cgc = vdd, every transmission gate off.
.subckt vbr_tmux vdd vss tsel0 tsel1 tsel2 tsel3 pd pdb vcas cgc
+ cgn1 cgn2 cgn3 cgn4 cgn5 cgn6 cgn7 cgn8
+ cgt1 cgt2 cgt3 cgt4 cgt5 cgt6 cgt7 cgt8
+ icopy tbus1 tbus2 tbus3 tbus4 tbus5 tbus6 tbus7 tbus8 itest
* Logic devices: nfet W 0.42 L 0.5 (long channel: leakage, finding 9), pfet W 0.84 L 0.5
* (twice the nfet for a near-symmetric inverter; 1.26 in the NOR stacks); speed is not needed,
* a code is held for microseconds.
* Drivers: nfet W 0.42 L 0.5 (source vcas), pfet W 0.42 L 0.5: each drives one cascode gate
* (W 10 L 1, about 0.1 pF) in a few ns; L 0.5 for leakage into vcas and from vdd.
* Transmission gates: nfet_01v8_lvt and pfet_01v8_lvt, W 4 L 0.5. The signal sits at 0.9 V:
* at ss, 1.62 V, -40 C a standard-Vt nfet has VGS = 0.72 V against a threshold near 0.85 V
* with body effect, and the pfet VSG = 0.9 V against 1.13 V, so both would be near off; the lvt
* pair drops 5.5 mV at worst (ss corners, testpin bench), within the 50 mV budget. Off, both
* sit 0.9 V or more beyond off (VGS = -0.9 V, VSG = -1.08 V at 1.98 V), so lvt costs no leakage.
* Input buffers: tsel_i -> tb_i (complement) -> t_i (true); the pins come through 1 kohm with
* slow edges, so every literal is restored here before it reaches the decoder.
XNI0a tb0 tsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI0a tb0 tsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI0b t0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI0b t0 tb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI1a tb1 tsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI1a tb1 tsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI1b t1 tb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI1b t1 tb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI2a tb2 tsel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI2a tb2 tsel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI2b t2 tb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI2b t2 tb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI3a tb3 tsel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI3a tb3 tsel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI3b t3 tb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI3b t3 tb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Low predecode, NOR2: l0 = code[1:0] 00, l1 = 01, l2 = 10, l3 = 11.
XNL0a l0 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNL0b l0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL0a ql0 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPL0b l0 t0 ql0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL1a l1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNL1b l1 tb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL1a ql1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPL1b l1 tb0 ql1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL2a l2 tb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNL2b l2 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL2a ql2 tb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPL2b l2 t0 ql2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL3a l3 tb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNL3b l3 tb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL3a ql3 tb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPL3b l3 tb0 ql3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* High predecode, NOR3 with pd: h0 = code[3:2] 00, h1 = 01, h2 = 10; all low in power-down.
* code[3:2] = 11 (12..15) has no line, and h2 with l2 or l3 (10, 11) has no slice: those codes
* select nothing.
XNH0a h0 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNH0b h0 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNH0c h0 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPH0a qh0a t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPH0b qh0b t2 qh0a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPH0c h0 pd qh0b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH1a h1 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNH1b h1 tb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNH1c h1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPH1a qh1a t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPH1b qh1b tb2 qh1a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPH1c h1 pd qh1b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNH2a h2 tb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNH2b h2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNH2c h2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPH2a qh2a tb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPH2b qh2b t2 qh2a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPH2c h2 pd qh2b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* Slice c (code 1, the master copy): sbc = NAND(h0, l1), sc = its inverse.
* Driver cgc (input sc): vcas when selected (the copy conducts), vdd otherwise (off).
* Transmission gate icopy -> itest: lvt nfet (gate sc) and pfet (gate sbc), W 4 L 0.5.
XNAca sbc h0 qac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNAcb qac l1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPAca sbc h0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPAcb sbc l1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNSc sc sbc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSc sc sbc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDc cgc sc vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDc cgc sc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNGc itest sc icopy vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPGc itest sbc icopy vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Slice 1 (code 2, output 1): sb1 = NAND(h0, l2), s1 = its inverse.
* Driver cgn1 (input sb1): vcas normally, vdd when routed. Driver cgt1 (input s1):
* vcas when routed, vdd otherwise. Transmission gate tbus1 -> itest as in slice c.
XNA1a sb1 h0 qa1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA1b qa1 l2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA1a sb1 h0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA1b sb1 l2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNS1 s1 sb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS1 s1 sb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDN1 cgn1 sb1 vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDN1 cgn1 sb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDT1 cgt1 s1 vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDT1 cgt1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG1 itest s1 tbus1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPG1 itest sb1 tbus1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Slice 2 (code 3, output 2): sb2 = NAND(h0, l3), s2 = its inverse.
* Driver cgn2 (input sb2): vcas normally, vdd when routed. Driver cgt2 (input s2):
* vcas when routed, vdd otherwise. Transmission gate tbus2 -> itest as in slice c.
XNA2a sb2 h0 qa2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA2b qa2 l3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA2a sb2 h0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA2b sb2 l3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNS2 s2 sb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS2 s2 sb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDN2 cgn2 sb2 vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDN2 cgn2 sb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDT2 cgt2 s2 vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDT2 cgt2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG2 itest s2 tbus2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPG2 itest sb2 tbus2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Slice 3 (code 4, output 3): sb3 = NAND(h1, l0), s3 = its inverse.
* Driver cgn3 (input sb3): vcas normally, vdd when routed. Driver cgt3 (input s3):
* vcas when routed, vdd otherwise. Transmission gate tbus3 -> itest as in slice c.
XNA3a sb3 h1 qa3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA3b qa3 l0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA3a sb3 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA3b sb3 l0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNS3 s3 sb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS3 s3 sb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDN3 cgn3 sb3 vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDN3 cgn3 sb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDT3 cgt3 s3 vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDT3 cgt3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG3 itest s3 tbus3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPG3 itest sb3 tbus3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Slice 4 (code 5, output 4): sb4 = NAND(h1, l1), s4 = its inverse.
* Driver cgn4 (input sb4): vcas normally, vdd when routed. Driver cgt4 (input s4):
* vcas when routed, vdd otherwise. Transmission gate tbus4 -> itest as in slice c.
XNA4a sb4 h1 qa4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA4b qa4 l1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA4a sb4 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA4b sb4 l1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNS4 s4 sb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS4 s4 sb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDN4 cgn4 sb4 vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDN4 cgn4 sb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDT4 cgt4 s4 vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDT4 cgt4 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG4 itest s4 tbus4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPG4 itest sb4 tbus4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Slice 5 (code 6, output 5): sb5 = NAND(h1, l2), s5 = its inverse.
* Driver cgn5 (input sb5): vcas normally, vdd when routed. Driver cgt5 (input s5):
* vcas when routed, vdd otherwise. Transmission gate tbus5 -> itest as in slice c.
XNA5a sb5 h1 qa5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA5b qa5 l2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA5a sb5 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA5b sb5 l2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNS5 s5 sb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS5 s5 sb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDN5 cgn5 sb5 vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDN5 cgn5 sb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDT5 cgt5 s5 vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDT5 cgt5 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG5 itest s5 tbus5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPG5 itest sb5 tbus5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Slice 6 (code 7, output 6): sb6 = NAND(h1, l3), s6 = its inverse.
* Driver cgn6 (input sb6): vcas normally, vdd when routed. Driver cgt6 (input s6):
* vcas when routed, vdd otherwise. Transmission gate tbus6 -> itest as in slice c.
XNA6a sb6 h1 qa6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA6b qa6 l3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA6a sb6 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA6b sb6 l3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNS6 s6 sb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS6 s6 sb6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDN6 cgn6 sb6 vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDN6 cgn6 sb6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDT6 cgt6 s6 vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDT6 cgt6 s6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG6 itest s6 tbus6 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPG6 itest sb6 tbus6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Slice 7 (code 8, output 7): sb7 = NAND(h2, l0), s7 = its inverse.
* Driver cgn7 (input sb7): vcas normally, vdd when routed. Driver cgt7 (input s7):
* vcas when routed, vdd otherwise. Transmission gate tbus7 -> itest as in slice c.
XNA7a sb7 h2 qa7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA7b qa7 l0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA7a sb7 h2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA7b sb7 l0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNS7 s7 sb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS7 s7 sb7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDN7 cgn7 sb7 vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDN7 cgn7 sb7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDT7 cgt7 s7 vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDT7 cgt7 s7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG7 itest s7 tbus7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPG7 itest sb7 tbus7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Slice 8 (code 9, output 8): sb8 = NAND(h2, l1), s8 = its inverse.
* Driver cgn8 (input sb8): vcas normally, vdd when routed. Driver cgt8 (input s8):
* vcas when routed, vdd otherwise. Transmission gate tbus8 -> itest as in slice c.
XNA8a sb8 h2 qa8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA8b qa8 l1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA8a sb8 h2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA8b sb8 l1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNS8 s8 sb8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS8 s8 sb8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNDN8 cgn8 sb8 vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDN8 cgn8 sb8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDT8 cgt8 s8 vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDT8 cgt8 s8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG8 itest s8 tbus8 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPG8 itest sb8 tbus8 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Estimated wire loads (estimates, until drawn): cascode gate lines run along the mirror row,
* tbus and icopy from the mirror to the mux, itest to the pad.
Cwc cgc vss 20f
Cwn1 cgn1 vss 20f
Cwn2 cgn2 vss 20f
Cwn3 cgn3 vss 20f
Cwn4 cgn4 vss 20f
Cwn5 cgn5 vss 20f
Cwn6 cgn6 vss 20f
Cwn7 cgn7 vss 20f
Cwn8 cgn8 vss 20f
Cwt1 cgt1 vss 20f
Cwt2 cgt2 vss 20f
Cwt3 cgt3 vss 20f
Cwt4 cgt4 vss 20f
Cwt5 cgt5 vss 20f
Cwt6 cgt6 vss 20f
Cwt7 cgt7 vss 20f
Cwt8 cgt8 vss 20f
Cwi icopy vss 10f
Cwb1 tbus1 vss 10f
Cwb2 tbus2 vss 10f
Cwb3 tbus3 vss 10f
Cwb4 tbus4 vss 10f
Cwb5 tbus5 vss 10f
Cwb6 tbus6 vss 10f
Cwb7 tbus7 vss 10f
Cwb8 tbus8 vss 10f
Cwx itest vss 30f
.ends vbr_tmux
