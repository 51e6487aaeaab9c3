* vbr_core: delta-VBE / R core of the vasbiasref PTAT bias.
* I = (kT/q) ln 8 / R. Q1 is one pnp_05v5_W3p40L3p40, Q2 eight of them in parallel, drawn
* as a 3x3 common-centroid array with Q1 in the centre. Bases and collectors are the substrate (vss).
* R is res_high_po, w = 0.69 um, in eight equal series segments, 53.5 kohm in all at tt and 27 C.
* A tt run of this core fed with two ideal 1.00 uA sources gave 54.4 mV of delta-VBE; in the
* loop, the OTA's finite gain (about 32 dB) leaves vb a little under va, and l = 13.08 um
* puts the loop's master current at 1.000 uA at tt (scratch run of the whole macro).
* Nodes: va (Q1 emitter), vb (top of R), ve2 (Q2 emitters).
.subckt vbr_core va vb ve2 vss
* Q1: one unit. Its emitter carries the mirror's core branch A.
XQ1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
* Q2: eight units, each its own instance so that each draws its own mismatch.
XQ2a vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
* R: eight segments of 13.08 um at 0.69 um (6.7 kohm each with its head); body on vss.
* Each segment: 525 ohm of head plus 471 ohm/um of body at tt (tt run of one segment).
XR1 vb  r1  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR2 r1  r2  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR3 r2  r3  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR4 r3  r4  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR5 r4  r5  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR6 r5  r6  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR7 r6  r7  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR8 r7  ve2 vss sky130_fd_pr__res_high_po w=0.69 l=13.08
.ends vbr_core
