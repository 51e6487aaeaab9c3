.subckt vbr_core va vb ve2 vss
* q1: one unit, emitter on the mirror's core branch a
XQ1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
* q2: eight units, one instance each for its own mismatch draw
XQ2a vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
* r: eight segments in series, body on vss
* l 13.08: 6.7 kohm a segment, 53.5 kohm in all at tt 27 C; loop current 1.000 uA at tt
XR1 vb  r1  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR2 r1  r2  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR3 r2  r3  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR4 r3  r4  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR5 r4  r5  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR6 r5  r6  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR7 r6  r7  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR8 r7  ve2 vss sky130_fd_pr__res_high_po w=0.69 l=13.08
.ends vbr_core
