* ============================================================
* ctrl.spice           input registers and self-timed access cycle
* ============================================================
.subckt ctrl CLK CEN WEN A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 ERASE
+ RA0 RA1 RA2 RA3 SEL0 SEL1 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 PRE_N WLEN SAE WE VDD VSS

* ---- erase: clears every register, forces the strobes
xe1 ERASE en VDD VSS inv2l
xe2 en eb VDD VSS inv4

* ---- clocks: cycle flop on every CLK rise, data flops only with CEN low
* cck goes through a NAND like gck, so that both flop groups clock together.
xc1 CLK ckn VDD VSS inv
xc2 CEN cenn VDD VSS invl
xc3 cenn ckn enl enln VDD VSS lg_latch
xc4 CLK enl gckn VDD VSS nand2
xc5 gckn gck VDD VSS inv4
xc6 CLK VDD cckn VDD VSS nand2
xc7 cckn cck VDD VSS inv

* ---- input registers
xc8 WEN wenn VDD VSS invl
xfw wenn gck eb wr wrn VDD VSS dffr
xfa0 A0 gck eb aq0 aqn0 VDD VSS dffr
xfa1 A1 gck eb aq1 aqn1 VDD VSS dffr
xfa2 A2 gck eb aq2 aqn2 VDD VSS dffr
xfa3 A3 gck eb aq3 aqn3 VDD VSS dffr
xfa4 A4 gck eb aq4 aqn4 VDD VSS dffr
xfd0 D0 gck eb dq0 dqn0 VDD VSS dffr
xfd1 D1 gck eb dq1 dqn1 VDD VSS dffr
xfd2 D2 gck eb dq2 dqn2 VDD VSS dffr
xfd3 D3 gck eb dq3 dqn3 VDD VSS dffr
xfd4 D4 gck eb dq4 dqn4 VDD VSS dffr
xfd5 D5 gck eb dq5 dqn5 VDD VSS dffr
xfd6 D6 gck eb dq6 dqn6 VDD VSS dffr
xfd7 D7 gck eb dq7 dqn7 VDD VSS dffr

* ---- row address and data out
xra0 aqn1 RA0 VDD VSS invl
xra1 aqn2 RA1 VDD VSS invl
xra2 aqn3 RA2 VDD VSS invl
xra3 aqn4 RA3 VDD VSS invl
xdr0 dqn0 DR0 VDD VSS invl
xdr1 dqn1 DR1 VDD VSS invl
xdr2 dqn2 DR2 VDD VSS invl
xdr3 dqn3 DR3 VDD VSS invl
xdr4 dqn4 DR4 VDD VSS invl
xdr5 dqn5 DR5 VDD VSS invl
xdr6 dqn6 DR6 VDD VSS invl
xdr7 dqn7 DR7 VDD VSS invl

* ---- cycle flop: set by CLK rise with CEN low, cleared by the chain end
* x3 falls two gates after cyc, so the clear pulse outlasts the master latch.
xfc cenn cck clrc cyq cyqn VDD VSS dffr
xy1 cyqn cyc VDD VSS inv4
xy2 cyc cycn VDD VSS inv
xy3 eb x3 clrcn VDD VSS nor2
xy4 clrcn clrc VDD VSS inv

* ---- self-timed chain, 0.35 ns a stage, all stages reset at once by cyc low
xd1 cyc cyc x1 VDD VSS lg_dly
xd2 x1 cyc x1a VDD VSS lg_dly
xd3 x1a cyc x1b VDD VSS lg_dly
xd4 x1b cyc x2 VDD VSS lg_dly
xd5 x2 cyc x3 VDD VSS lg_dly

* ---- precharge off at once with cyc or ERASE, back on 0.6 ns after cyc falls
xd6 cycn cycn p VDD VSS lg_dlyl
xg1 p pn VDD VSS invl
xg2 pn cyc ERASE pb VDD VSS nor3
xo1 pb PRE_N VDD VSS inv4

* ---- strobes: WLEN and WE from x1, SAE from x2, column select from cyc
xg3 x1 en wlx VDD VSS nand2
xo2 wlx WLEN VDD VSS inv4
xg4 x1 wr en wex VDD VSS nand3
xo3 wex WE VDD VSS inv4
xg5 x2 wrn en sax VDD VSS nand3
xo4 sax SAE VDD VSS inv4
xg6 cyc aqn0 en s0x VDD VSS nand3
xo5 s0x SEL0 VDD VSS inv4
xg7 cyc aq0 en s1x VDD VSS nand3
xo6 s1x SEL1 VDD VSS inv4
.ends ctrl
