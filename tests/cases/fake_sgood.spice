* TEST CASE, NOT PRODUCT: a behavioural stand-in for vbr_top and vbr_sgood, used only by
* tests/bench_tests.py to check the sgood bench's arithmetic (a signal with a known answer).
* Never part of the macro; signoff never sees it.
* The master reads {im0}, and {im0} (1 - {dh}) after {tdrop}. With en high, ready is high from
* {tra} to {tfa} and from {trb} on (absolute time), less a 1 us dip from {tgl}. nrun is high
* while en is low. The lone vbr_sgood draws {ion} from its supply while nrun is low, else {ioff}.
.param im0=1u dh=0 tdrop=1 tra=3u tfa=70u trb=180u tgl=1 ion=0.15u ioff=2n
.subckt fbias vdd vss vb
Vg ve2 vss 0
Bim vss vb i = {im0}*(time > {tdrop} ? {1-dh} : 1)
XR1 vb  r1  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR2 r1  r2  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR3 r2  r3  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR4 r3  r4  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR5 r4  r5  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR6 r5  r6  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR7 r6  r7  vss sky130_fd_pr__res_high_po w=0.69 l=13.08
XR8 r7  ve2 vss sky130_fd_pr__res_high_po w=0.69 l=13.08
Vgf vg vss 0.3
Vnd nd vss 0.6
.ends fbias
.subckt vbr_sgood vdd vss vg nd nrun h
Bsg vdd vss i = v(nrun) < 0.5*v(vdd) ? {ion} : {ioff}
Rh h vss 1meg
.ends vbr_sgood
.subckt vbr_top vdd vss en tsel0 tsel1 tsel2 tsel3 ready
+ iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8 itest
Xbias vdd vss vb fbias
Bnr nrun vss v = v(en) > 0.5*v(vdd) ? 0 : v(vdd)
Brd ready vss v = (v(en) > 0.5*v(vdd)) && ((time > {tra}) && (time < {tfa}) || (time > {trb})) && !((time > {tgl}) && (time < {tgl}+1u)) ? v(vdd) : 0
Rit itest vss 1g
Rio1 iout1 vss 1meg
Rio2 iout2 vss 1meg
Rio3 iout3 vss 1meg
Rio4 iout4 vss 1meg
Rio5 iout5 vss 1meg
Rio6 iout6 vss 1meg
Rio7 iout7 vss 1meg
Rio8 iout8 vss 1meg
.ends vbr_top
