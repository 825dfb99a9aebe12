* ============================================================
* tamper.spice         tamper input, erase timer and sequencer
* ============================================================
* The timer, delays, interlock and KICK latch sit on vg, which is switched on
* only during an erase, to keep the idle leakage down. Their outputs enter the
* always-on part through gates closed by ready (era delayed 0.7 ns), because vg
* is not valid while it wakes up.
.subckt tamper TAMPER TRIM0 TRIM1 TRIM2 TRIM3 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7
+ WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 BLS BLBS ERASE BUSY BLCLR KICK HOLDOFF
+ T0 T1 T2 T3 RDY VDD VSS

* ---- input inverter and edge pulse (set high for 0.5 ns on every rising edge)
xi1 TAMPER tbn VDD VSS inv
xi2 tbn tb VDD VSS invl
xi3 tb tb tbd VDD VSS lg_dlyl
xi4 tbn tbd set VDD VSS nor2p
xi5 set setn VDD VSS invl

* ---- timer reset latch: set by the edge, cleared 0.7 ns after the timer cap is empty
xr1 setn rstx rst VDD VSS nand2l
xr2 rst clrn rstx VDD VSS nand2l
xr3 lowd ready clrn VDD VSS nand2l
xr4 rst rstn VDD VSS invl

* ---- HOLDOFF latch: set by the edge, held by rst, reset at the end of T_E
xh1 setn rstn hox ho VDD VSS nand3l
xh2 ho ton hox VDD VSS nand2l
xh3 to ready ton VDD VSS nand2l
xh4 ho hon VDD VSS invl

* ---- ERASE latch: set by the edge, reset when HOLDOFF and KICK are done
xa1 setn rstn erax era VDD VSS nand3l
xa2 era reln erax VDD VSS nand2l
xa3 era hon done reln VDD VSS nand3l

* ---- sequencer supply and its ready signal; eranh also empties the RC caps when idle
xs0 set era eranh VDD VSS nor2
xs1 eranh vg VDD VSS lg_hdr
xs2 era era ready VDD VSS lg_dlyl
xs3 ready readyn VDD VSS invl

* ---- BLCLR: from the first edge of an erase until 2 ns after it
xb1 bld ready bldr VDD VSS nand2l
xb2 era bldr blkn VDD VSS nand2l
xb3 blkn blk VDD VSS invl

* ---- KICK, held off until ready and BLCLR ended
xk1 kk ready blx kx VDD VSS nand3l

* ---- TRIM latches: transparent while idle, closed from the edge on
xg1 tb era tgt VDD VSS nor2l
xl0 TRIM0 tgt T0 tq0 VDD VSS lg_latchl
xl1 TRIM1 tgt T1 tq1 VDD VSS lg_latchl
xl2 TRIM2 tgt T2 tq2 VDD VSS lg_latchl
xl3 TRIM3 tgt T3 tq3 VDD VSS lg_latchl

* ---- outputs: the edge pulse reaches them directly, the latches hold them
xf1 set era eranf VDD VSS nor2x
xf2 set ho honf VDD VSS nor2
xf3 set readyn blk blx VDD VSS lg_aoi21
xo1 eranf ERASE VDD VSS inv4
* BUSY stays high after the erase until the kick block reports V_K ready
xo2 eranf RDY BUSY VDD VSS nand2l
xo3 blx BLCLR VDD VSS inv4
xo4 honf HOLDOFF VDD VSS inv2l
xo5 kx KICK VDD VSS inv2l

* ---- switched part: timer T_E from the last edge
xt1 ho rst eranh to lo vg VSS lg_tmr
xt2 lo rst ld1 vg VSS lg_dly
xt3 ld1 rst lowd vg VSS lg_dly

* ---- switched part: HOLDOFF delayed 1 ns (both edges) and 2.6 ns (rising only),
* ---- BLCLR length 2 ns
xd1 ho eranh hod vg VSS lg_rcd1
xd3 ho hon hol vg VSS lg_rcd3
xd2 era eranh bld vg VSS lg_rcd2

* ---- switched part: interlock and KICK latch, set 2.6 ns after HOLDOFF rose (the
* ---- holder lets go of RAIL about 2.3 ns after HOLDOFF), reset 1 ns after it fell
xk2 era WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13
+ WLF14 WLF15 BLS BLBS ilk vg VSS lg_ilk
xk3 hol bld ilk ksn vg VSS nand3
xk4 ksn kkx kk vg VSS nand2
xk5 kk hod kkx vg VSS nand2
xk6 kk kkn vg VSS inv

* ---- switched part: done 8 ns after KICK fell, counted only once HOLDOFF fell
xe1 kkn hon rl vg VSS nand2
xe2 rl rlb vg VSS inv
xe3 rlb eranh e8 vg VSS lg_rcd8
xe4 e8 rlb dn vg VSS nand2
xe5 dn done vg VSS inv
.ends tamper
