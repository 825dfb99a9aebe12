* ============================================================
* ctrl.spice           access cycle, registers and replica column
* ============================================================
.subckt ctrl CLK CEN WEN A0 ERASE RBL GCK EB SEL0 SEL1 PRE_N WLEN SAE WE VDD VSS

* ---- erase: clears every register, forces the strobes
xe1 ERASE en VDD VSS inv2l
xe2 en EB VDD VSS inv4

* ---- clocks: cycle flop on every CLK rise, data flops only with CEN low
* cck goes through a NAND like gck, so that both flop groups clock together.
xc1 CLK ckn VDD VSS inv
xc2 CEN cenn VDD VSS invl
xc3 cenn ckn enl enln VDD VSS lg_latch
xc4 CLK enl gckn VDD VSS nand2
xc5 gckn GCK VDD VSS inv4
xc6 CLK VDD cckn VDD VSS nand2
xc7 cckn cck VDD VSS inv

* ---- write and column registers
xc8 WEN wenn VDD VSS invl
xfw wenn GCK EB wr wrn VDD VSS dffr
xfa0 A0 GCK EB aq0 aqn0 VDD VSS dffr

* ---- cycle flop: set by CLK rise with CEN low, cleared at the end of the access
* A write ends with the chain (x3), a read four gates after SAE (sd). Both
* fall a few gates after cyc, so the clear pulse outlasts the master latch.
xfc cenn cck clrc cyq cyqn VDD VSS dffr
xy1 cyqn cyc VDD VSS inv4
xy3 x3 wr sd endn VDD VSS lg_aoi21
xy4 endn en clrc VDD VSS nand2

* ---- precharge window, then the wordline
* Between accesses the precharge is off and the bitlines float; each access
* first precharges them from cyc to x1, one stage, then starts WLEN at x1.
xd1 cyc cyc x1 VDD VSS lg_dly
xd1n x1 x1n VDD VSS inv

* ---- write pulse: two stages from x1
* Four stages held the wordline for 2.7 ns at ss_cold and pushed the write
* cycle past the next clock edge, which the cycle flop then missed.
xd2 x1 cyc x2 VDD VSS lg_dly
xd5 x2 cyc x3 VDD VSS lg_dly

* ---- precharge on from cyc to x1 only, never in ERASE
xg2 cyc x1n en pw VDD VSS nand3
xg2b pw pwn VDD VSS inv
xo1 pwn PRE_N VDD VSS inv4

* ---- strobes: WLEN from x1 to the access end, WE from x1, column select from cyc
* WLEN falls with endn, ahead of the flop's clear, so the next precharge
* window finds every wordline off.
xg3 x1 en endn wlx VDD VSS nand3
xo2 wlx WLEN VDD VSS inv4
xg4 x1 wr en wex VDD VSS nand3
xo3 wex WE VDD VSS inv4
xg6 cyc aqn0 en s0x VDD VSS nand3
xo5 s0x SEL0 VDD VSS inv4
xg7 cyc aq0 en s1x VDD VSS nand3
xo6 s1x SEL1 VDD VSS inv4

* ---- sense enable from the replica bitline, armed at x1 once RBL is precharged
* Four replica cells discharge RBL faster than one cell does a bitline, so
* SAE follows the replica wordline by three gates of sae_drv.
xg5 x1 wrn en gx VDD VSS nand3
xg5b gx g VDD VSS inv
xsd RBL g SAE VDD VSS sae_drv

* ---- read end four gates after SAE, time for the latch to resolve and set Q
xs1 SAE s1 VDD VSS inv
xs2 s1 s2 VDD VSS invl
xs3 s2 s3 VDD VSS inv
xs4 s3 sd VDD VSS invl
.ends ctrl

* ============================================================
* row address and write data registers, clocked with ctrl
* ============================================================
.subckt regs A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 GCK EB
+ RA0 RA1 RA2 RA3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 VDD VSS

* ---- row address
xfa1 A1 GCK EB aq1 aqn1 VDD VSS dffr
xfa2 A2 GCK EB aq2 aqn2 VDD VSS dffr
xfa3 A3 GCK EB aq3 aqn3 VDD VSS dffr
xfa4 A4 GCK EB aq4 aqn4 VDD VSS dffr
xra0 aqn1 RA0 VDD VSS invl
xra1 aqn2 RA1 VDD VSS invl
xra2 aqn3 RA2 VDD VSS invl
xra3 aqn4 RA3 VDD VSS invl

* ---- write data
xfd0 D0 GCK EB dq0 dqn0 VDD VSS dffr
xfd1 D1 GCK EB dq1 dqn1 VDD VSS dffr
xfd2 D2 GCK EB dq2 dqn2 VDD VSS dffr
xfd3 D3 GCK EB dq3 dqn3 VDD VSS dffr
xfd4 D4 GCK EB dq4 dqn4 VDD VSS dffr
xfd5 D5 GCK EB dq5 dqn5 VDD VSS dffr
xfd6 D6 GCK EB dq6 dqn6 VDD VSS dffr
xfd7 D7 GCK EB dq7 dqn7 VDD VSS dffr
xdr0 dqn0 DR0 VDD VSS invl
xdr1 dqn1 DR1 VDD VSS invl
xdr2 dqn2 DR2 VDD VSS invl
xdr3 dqn3 DR3 VDD VSS invl
xdr4 dqn4 DR4 VDD VSS invl
xdr5 dqn5 DR5 VDD VSS invl
xdr6 dqn6 DR6 VDD VSS invl
xdr7 dqn7 DR7 VDD VSS invl
.ends regs

* ============================================================
* replica column: SAE timing that tracks the cell current
* ============================================================
.subckt replica WLEN PRE_N RBL VDD VSS

* ---- replica wordline: the decoder's enable buffer and a row driver
xbuf WLEN wle VDD VSS dec_buf
xdrv VDD VDD wle RWL VSS VDD VSS wldrv

* ---- replica cells on RWL
xa0 RBL RWL VDD VSS rcell
xa1 RBL RWL VDD VSS rcell
xa2 RBL RWL VDD VSS rcell
xa3 RBL RWL VDD VSS rcell

* ---- dummy cells: the rest of a column on RBL, pass gates off
xc4 RBL VSS VDD VSS rcell
xc5 RBL VSS VDD VSS rcell
xc6 RBL VSS VDD VSS rcell
xc7 RBL VSS VDD VSS rcell
xc8 RBL VSS VDD VSS rcell
xc9 RBL VSS VDD VSS rcell
xc10 RBL VSS VDD VSS rcell
xc11 RBL VSS VDD VSS rcell
xc12 RBL VSS VDD VSS rcell
xc13 RBL VSS VDD VSS rcell
xc14 RBL VSS VDD VSS rcell
xc15 RBL VSS VDD VSS rcell

* ---- the rest of a row's 32 pass gates on RWL
* Channels at VSS: every gate in inversion, a little more than a row's load.
xw4 VSS RWL VDD VSS rcell
xw5 VSS RWL VDD VSS rcell
xw6 VSS RWL VDD VSS rcell
xw7 VSS RWL VDD VSS rcell
xw8 VSS RWL VDD VSS rcell
xw9 VSS RWL VDD VSS rcell
xw10 VSS RWL VDD VSS rcell
xw11 VSS RWL VDD VSS rcell
xw12 VSS RWL VDD VSS rcell
xw13 VSS RWL VDD VSS rcell
xw14 VSS RWL VDD VSS rcell
xw15 VSS RWL VDD VSS rcell
xw16 VSS RWL VDD VSS rcell
xw17 VSS RWL VDD VSS rcell
xw18 VSS RWL VDD VSS rcell
xw19 VSS RWL VDD VSS rcell
xw20 VSS RWL VDD VSS rcell
xw21 VSS RWL VDD VSS rcell
xw22 VSS RWL VDD VSS rcell
xw23 VSS RWL VDD VSS rcell
xw24 VSS RWL VDD VSS rcell
xw25 VSS RWL VDD VSS rcell
xw26 VSS RWL VDD VSS rcell
xw27 VSS RWL VDD VSS rcell
xw28 VSS RWL VDD VSS rcell
xw29 VSS RWL VDD VSS rcell
xw30 VSS RWL VDD VSS rcell
xw31 VSS RWL VDD VSS rcell

* ---- precharge as on a real column, its clamp off
xpre RBL RBLB PRE_N VSS VDD VSS precharge

* ---- estimated wire loads, as in the array
crbl RBL VSS 3.20f
crwl RWL VSS 5.60f
.ends replica
