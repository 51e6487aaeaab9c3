vbr_ready alone on a held OTA: its window in shares of final current, its nodes' rates, its delay
* vbr_ota with its inputs held: va at va_cm, vb = va - vos - r_if (1 - x), the core's imbalance
* at a loop current x times final (delta-VBE = R I_f + vos at the settled point, vos the OTA's
* systematic offset there). vo follows vld (the loop
* holds Mp's gate one lvt VSG below vdd, as the OTA's diode side). nbias from a copy of the
* mirror's bias diode (nfet W4 L4) fed with i_f; the boost line is off. vbr_ready reads vld and
* nbias as in vbr_top.
*   1. dc: x from 0.6 to 1.4, nrun and pd low: the window comparator's output (win) against x.
*   2. tran: nrun and pd high until 0.5 us (clear), x at 0.5; at 2 us x steps to 1 (1 ns): the
*      low side (b, then bi) flips, then the filter sets ready.
*   3. tran: the same with a step to x_hi, above the window: the high side (a, then ai) flips.
* Parameters from the bench: va_cm, r_if (R I_f, V), vos (V), i_f, x_hi. Writes window.txt, step1.txt
* and stephi.txt (ready, ai, bi, win: ai and bi are the first gain stages after a and b).
.param va_cm=0.68 r_if=0.054 vos=0 i_f=1u x_hi=1.1 xstep=1
.csparam xhi={x_hi}
Vdd vdd 0 {vdd}
Xota vdd 0 va vb vo vld nbias 0 0 vdd vbr_ota
Evo vo 0 vld 0 1
Ibias vdd nbias {i_f}
XND nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xready vdd 0 vld nbias nrun pd ready vbr_ready
Cwr ready 0 15f
Va va 0 {va_cm}
Vx xs 0 dc 1 pwl(0 0.5 2u 0.5 2.001u {xstep})
Bvb vb 0 v={va_cm} - {vos} - {r_if}*(1 - v(xs))
Vnr nrun 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
Vpd pd 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
.control
set num_threads=1
save v(xready.win) v(xready.ai) v(xready.bi) v(ready)
alter vnr dc=0
alter vpd dc=0
dc vx 0.6 1.4 0.002
wrdata window.txt v(xready.win)
tran 2n 5u 0 2n
wrdata step1.txt v(ready) v(xready.ai) v(xready.bi) v(xready.win)
alterparam xstep=$&xhi
reset
tran 2n 5u 0 2n
wrdata stephi.txt v(ready) v(xready.ai) v(xready.bi) v(xready.win)
.endc
.end
