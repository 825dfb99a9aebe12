erase_drv bench: kick and welldrv on the 16 x 16 array at tt
* ============================================================
* erase_drv.sp        kick and welldrv on the array, tt
* ============================================================
.include kit_tt.inc
.include ../../build/spice/bitcell.spice
.include ../../spice/array.spice
.include ../../build/spice/kick_plate.spice
.include ../../build/spice/kick_holder.spice
.include ../../build/spice/kick_vref.spice
.include ../../build/spice/kick_ready.spice
.include ../../spice/kick.spice
.include ../../build/spice/welldrv.spice

.param vdd=1.2 b0=1 b1=1 b2=1 b3=1
* erase path on its own supply, so that its standby current can be read
vdde vdde 0 {vdd}
vdda vdda 0 {vdd}

* pins through 200 ohm, 100 ps edges: erase at 1 ns, kick at 4 ns, release
* (HOLDOFF, then KICK) at 30/32 ns; a second kick without re-tie at 60-82 ns;
* ERASE falls (NWE re-tied) at 100 ns
vhold hh 0 pwl(0 0 1n 0 1.1n {vdd} 30n {vdd} 30.1n 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0)
vkick kk 0 pwl(0 0 4n 0 4.1n {vdd} 32n {vdd} 32.1n 0 63n 0 63.1n {vdd} 82n {vdd} 82.1n 0)
vera ee 0 pwl(0 0 1n 0 1.1n {vdd} 100n {vdd} 100.1n 0)
rhold hh holdoff 200
rkick kk kick 200
rera ee erase 200
vt0 tt0 0 {b0*vdd}
vt1 tt1 0 {b1*vdd}
vt2 tt2 0 {b2*vdd}
vt3 tt3 0 {b3*vdd}
rt0 tt0 t0 200
rt1 tt1 t1 200
rt2 tt2 t2 200
rt3 tt3 t3 200

xk kick holdoff t0 t1 t2 t3 rail rdy vdde 0 kick
.ic v(xk.xready.q)={vdd} v(xk.xready.qb)=0 v(xk.xready.tm)={vdd}
xw kick erase nwe vdde 0 welldrv

* array: wordlines low, bitlines cleared to VSS and then floating (1 Gohm)
xa 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ nwe rail vdda 0 array
rbl0 bl0 0 1g
rbl1 bl1 0 1g
rbl2 bl2 0 1g
rbl3 bl3 0 1g
rbl4 bl4 0 1g
rbl5 bl5 0 1g
rbl6 bl6 0 1g
rbl7 bl7 0 1g
rbl8 bl8 0 1g
rbl9 bl9 0 1g
rbl10 bl10 0 1g
rbl11 bl11 0 1g
rbl12 bl12 0 1g
rbl13 bl13 0 1g
rbl14 bl14 0 1g
rbl15 bl15 0 1g
rblb0 blb0 0 1g
rblb1 blb1 0 1g
rblb2 blb2 0 1g
rblb3 blb3 0 1g
rblb4 blb4 0 1g
rblb5 blb5 0 1g
rblb6 blb6 0 1g
rblb7 blb7 0 1g
rblb8 blb8 0 1g
rblb9 blb9 0 1g
rblb10 blb10 0 1g
rblb11 blb11 0 1g
rblb12 blb12 0 1g
rblb13 blb13 0 1g
rblb14 blb14 0 1g
rblb15 blb15 0 1g

* every cell holds 1 (the state after an erase)
.ic v(xa.xr0c0.q)={vdd} v(xa.xr0c0.qb)=0 v(xa.xr0c1.q)={vdd} v(xa.xr0c1.qb)=0 v(xa.xr0c2.q)={vdd} v(xa.xr0c2.qb)=0 v(xa.xr0c3.q)={vdd} v(xa.xr0c3.qb)=0
.ic v(xa.xr0c4.q)={vdd} v(xa.xr0c4.qb)=0 v(xa.xr0c5.q)={vdd} v(xa.xr0c5.qb)=0 v(xa.xr0c6.q)={vdd} v(xa.xr0c6.qb)=0 v(xa.xr0c7.q)={vdd} v(xa.xr0c7.qb)=0
.ic v(xa.xr0c8.q)={vdd} v(xa.xr0c8.qb)=0 v(xa.xr0c9.q)={vdd} v(xa.xr0c9.qb)=0 v(xa.xr0c10.q)={vdd} v(xa.xr0c10.qb)=0 v(xa.xr0c11.q)={vdd} v(xa.xr0c11.qb)=0
.ic v(xa.xr0c12.q)={vdd} v(xa.xr0c12.qb)=0 v(xa.xr0c13.q)={vdd} v(xa.xr0c13.qb)=0 v(xa.xr0c14.q)={vdd} v(xa.xr0c14.qb)=0 v(xa.xr0c15.q)={vdd} v(xa.xr0c15.qb)=0
.ic v(xa.xr1c0.q)={vdd} v(xa.xr1c0.qb)=0 v(xa.xr1c1.q)={vdd} v(xa.xr1c1.qb)=0 v(xa.xr1c2.q)={vdd} v(xa.xr1c2.qb)=0 v(xa.xr1c3.q)={vdd} v(xa.xr1c3.qb)=0
.ic v(xa.xr1c4.q)={vdd} v(xa.xr1c4.qb)=0 v(xa.xr1c5.q)={vdd} v(xa.xr1c5.qb)=0 v(xa.xr1c6.q)={vdd} v(xa.xr1c6.qb)=0 v(xa.xr1c7.q)={vdd} v(xa.xr1c7.qb)=0
.ic v(xa.xr1c8.q)={vdd} v(xa.xr1c8.qb)=0 v(xa.xr1c9.q)={vdd} v(xa.xr1c9.qb)=0 v(xa.xr1c10.q)={vdd} v(xa.xr1c10.qb)=0 v(xa.xr1c11.q)={vdd} v(xa.xr1c11.qb)=0
.ic v(xa.xr1c12.q)={vdd} v(xa.xr1c12.qb)=0 v(xa.xr1c13.q)={vdd} v(xa.xr1c13.qb)=0 v(xa.xr1c14.q)={vdd} v(xa.xr1c14.qb)=0 v(xa.xr1c15.q)={vdd} v(xa.xr1c15.qb)=0
.ic v(xa.xr2c0.q)={vdd} v(xa.xr2c0.qb)=0 v(xa.xr2c1.q)={vdd} v(xa.xr2c1.qb)=0 v(xa.xr2c2.q)={vdd} v(xa.xr2c2.qb)=0 v(xa.xr2c3.q)={vdd} v(xa.xr2c3.qb)=0
.ic v(xa.xr2c4.q)={vdd} v(xa.xr2c4.qb)=0 v(xa.xr2c5.q)={vdd} v(xa.xr2c5.qb)=0 v(xa.xr2c6.q)={vdd} v(xa.xr2c6.qb)=0 v(xa.xr2c7.q)={vdd} v(xa.xr2c7.qb)=0
.ic v(xa.xr2c8.q)={vdd} v(xa.xr2c8.qb)=0 v(xa.xr2c9.q)={vdd} v(xa.xr2c9.qb)=0 v(xa.xr2c10.q)={vdd} v(xa.xr2c10.qb)=0 v(xa.xr2c11.q)={vdd} v(xa.xr2c11.qb)=0
.ic v(xa.xr2c12.q)={vdd} v(xa.xr2c12.qb)=0 v(xa.xr2c13.q)={vdd} v(xa.xr2c13.qb)=0 v(xa.xr2c14.q)={vdd} v(xa.xr2c14.qb)=0 v(xa.xr2c15.q)={vdd} v(xa.xr2c15.qb)=0
.ic v(xa.xr3c0.q)={vdd} v(xa.xr3c0.qb)=0 v(xa.xr3c1.q)={vdd} v(xa.xr3c1.qb)=0 v(xa.xr3c2.q)={vdd} v(xa.xr3c2.qb)=0 v(xa.xr3c3.q)={vdd} v(xa.xr3c3.qb)=0
.ic v(xa.xr3c4.q)={vdd} v(xa.xr3c4.qb)=0 v(xa.xr3c5.q)={vdd} v(xa.xr3c5.qb)=0 v(xa.xr3c6.q)={vdd} v(xa.xr3c6.qb)=0 v(xa.xr3c7.q)={vdd} v(xa.xr3c7.qb)=0
.ic v(xa.xr3c8.q)={vdd} v(xa.xr3c8.qb)=0 v(xa.xr3c9.q)={vdd} v(xa.xr3c9.qb)=0 v(xa.xr3c10.q)={vdd} v(xa.xr3c10.qb)=0 v(xa.xr3c11.q)={vdd} v(xa.xr3c11.qb)=0
.ic v(xa.xr3c12.q)={vdd} v(xa.xr3c12.qb)=0 v(xa.xr3c13.q)={vdd} v(xa.xr3c13.qb)=0 v(xa.xr3c14.q)={vdd} v(xa.xr3c14.qb)=0 v(xa.xr3c15.q)={vdd} v(xa.xr3c15.qb)=0
.ic v(xa.xr4c0.q)={vdd} v(xa.xr4c0.qb)=0 v(xa.xr4c1.q)={vdd} v(xa.xr4c1.qb)=0 v(xa.xr4c2.q)={vdd} v(xa.xr4c2.qb)=0 v(xa.xr4c3.q)={vdd} v(xa.xr4c3.qb)=0
.ic v(xa.xr4c4.q)={vdd} v(xa.xr4c4.qb)=0 v(xa.xr4c5.q)={vdd} v(xa.xr4c5.qb)=0 v(xa.xr4c6.q)={vdd} v(xa.xr4c6.qb)=0 v(xa.xr4c7.q)={vdd} v(xa.xr4c7.qb)=0
.ic v(xa.xr4c8.q)={vdd} v(xa.xr4c8.qb)=0 v(xa.xr4c9.q)={vdd} v(xa.xr4c9.qb)=0 v(xa.xr4c10.q)={vdd} v(xa.xr4c10.qb)=0 v(xa.xr4c11.q)={vdd} v(xa.xr4c11.qb)=0
.ic v(xa.xr4c12.q)={vdd} v(xa.xr4c12.qb)=0 v(xa.xr4c13.q)={vdd} v(xa.xr4c13.qb)=0 v(xa.xr4c14.q)={vdd} v(xa.xr4c14.qb)=0 v(xa.xr4c15.q)={vdd} v(xa.xr4c15.qb)=0
.ic v(xa.xr5c0.q)={vdd} v(xa.xr5c0.qb)=0 v(xa.xr5c1.q)={vdd} v(xa.xr5c1.qb)=0 v(xa.xr5c2.q)={vdd} v(xa.xr5c2.qb)=0 v(xa.xr5c3.q)={vdd} v(xa.xr5c3.qb)=0
.ic v(xa.xr5c4.q)={vdd} v(xa.xr5c4.qb)=0 v(xa.xr5c5.q)={vdd} v(xa.xr5c5.qb)=0 v(xa.xr5c6.q)={vdd} v(xa.xr5c6.qb)=0 v(xa.xr5c7.q)={vdd} v(xa.xr5c7.qb)=0
.ic v(xa.xr5c8.q)={vdd} v(xa.xr5c8.qb)=0 v(xa.xr5c9.q)={vdd} v(xa.xr5c9.qb)=0 v(xa.xr5c10.q)={vdd} v(xa.xr5c10.qb)=0 v(xa.xr5c11.q)={vdd} v(xa.xr5c11.qb)=0
.ic v(xa.xr5c12.q)={vdd} v(xa.xr5c12.qb)=0 v(xa.xr5c13.q)={vdd} v(xa.xr5c13.qb)=0 v(xa.xr5c14.q)={vdd} v(xa.xr5c14.qb)=0 v(xa.xr5c15.q)={vdd} v(xa.xr5c15.qb)=0
.ic v(xa.xr6c0.q)={vdd} v(xa.xr6c0.qb)=0 v(xa.xr6c1.q)={vdd} v(xa.xr6c1.qb)=0 v(xa.xr6c2.q)={vdd} v(xa.xr6c2.qb)=0 v(xa.xr6c3.q)={vdd} v(xa.xr6c3.qb)=0
.ic v(xa.xr6c4.q)={vdd} v(xa.xr6c4.qb)=0 v(xa.xr6c5.q)={vdd} v(xa.xr6c5.qb)=0 v(xa.xr6c6.q)={vdd} v(xa.xr6c6.qb)=0 v(xa.xr6c7.q)={vdd} v(xa.xr6c7.qb)=0
.ic v(xa.xr6c8.q)={vdd} v(xa.xr6c8.qb)=0 v(xa.xr6c9.q)={vdd} v(xa.xr6c9.qb)=0 v(xa.xr6c10.q)={vdd} v(xa.xr6c10.qb)=0 v(xa.xr6c11.q)={vdd} v(xa.xr6c11.qb)=0
.ic v(xa.xr6c12.q)={vdd} v(xa.xr6c12.qb)=0 v(xa.xr6c13.q)={vdd} v(xa.xr6c13.qb)=0 v(xa.xr6c14.q)={vdd} v(xa.xr6c14.qb)=0 v(xa.xr6c15.q)={vdd} v(xa.xr6c15.qb)=0
.ic v(xa.xr7c0.q)={vdd} v(xa.xr7c0.qb)=0 v(xa.xr7c1.q)={vdd} v(xa.xr7c1.qb)=0 v(xa.xr7c2.q)={vdd} v(xa.xr7c2.qb)=0 v(xa.xr7c3.q)={vdd} v(xa.xr7c3.qb)=0
.ic v(xa.xr7c4.q)={vdd} v(xa.xr7c4.qb)=0 v(xa.xr7c5.q)={vdd} v(xa.xr7c5.qb)=0 v(xa.xr7c6.q)={vdd} v(xa.xr7c6.qb)=0 v(xa.xr7c7.q)={vdd} v(xa.xr7c7.qb)=0
.ic v(xa.xr7c8.q)={vdd} v(xa.xr7c8.qb)=0 v(xa.xr7c9.q)={vdd} v(xa.xr7c9.qb)=0 v(xa.xr7c10.q)={vdd} v(xa.xr7c10.qb)=0 v(xa.xr7c11.q)={vdd} v(xa.xr7c11.qb)=0
.ic v(xa.xr7c12.q)={vdd} v(xa.xr7c12.qb)=0 v(xa.xr7c13.q)={vdd} v(xa.xr7c13.qb)=0 v(xa.xr7c14.q)={vdd} v(xa.xr7c14.qb)=0 v(xa.xr7c15.q)={vdd} v(xa.xr7c15.qb)=0
.ic v(xa.xr8c0.q)={vdd} v(xa.xr8c0.qb)=0 v(xa.xr8c1.q)={vdd} v(xa.xr8c1.qb)=0 v(xa.xr8c2.q)={vdd} v(xa.xr8c2.qb)=0 v(xa.xr8c3.q)={vdd} v(xa.xr8c3.qb)=0
.ic v(xa.xr8c4.q)={vdd} v(xa.xr8c4.qb)=0 v(xa.xr8c5.q)={vdd} v(xa.xr8c5.qb)=0 v(xa.xr8c6.q)={vdd} v(xa.xr8c6.qb)=0 v(xa.xr8c7.q)={vdd} v(xa.xr8c7.qb)=0
.ic v(xa.xr8c8.q)={vdd} v(xa.xr8c8.qb)=0 v(xa.xr8c9.q)={vdd} v(xa.xr8c9.qb)=0 v(xa.xr8c10.q)={vdd} v(xa.xr8c10.qb)=0 v(xa.xr8c11.q)={vdd} v(xa.xr8c11.qb)=0
.ic v(xa.xr8c12.q)={vdd} v(xa.xr8c12.qb)=0 v(xa.xr8c13.q)={vdd} v(xa.xr8c13.qb)=0 v(xa.xr8c14.q)={vdd} v(xa.xr8c14.qb)=0 v(xa.xr8c15.q)={vdd} v(xa.xr8c15.qb)=0
.ic v(xa.xr9c0.q)={vdd} v(xa.xr9c0.qb)=0 v(xa.xr9c1.q)={vdd} v(xa.xr9c1.qb)=0 v(xa.xr9c2.q)={vdd} v(xa.xr9c2.qb)=0 v(xa.xr9c3.q)={vdd} v(xa.xr9c3.qb)=0
.ic v(xa.xr9c4.q)={vdd} v(xa.xr9c4.qb)=0 v(xa.xr9c5.q)={vdd} v(xa.xr9c5.qb)=0 v(xa.xr9c6.q)={vdd} v(xa.xr9c6.qb)=0 v(xa.xr9c7.q)={vdd} v(xa.xr9c7.qb)=0
.ic v(xa.xr9c8.q)={vdd} v(xa.xr9c8.qb)=0 v(xa.xr9c9.q)={vdd} v(xa.xr9c9.qb)=0 v(xa.xr9c10.q)={vdd} v(xa.xr9c10.qb)=0 v(xa.xr9c11.q)={vdd} v(xa.xr9c11.qb)=0
.ic v(xa.xr9c12.q)={vdd} v(xa.xr9c12.qb)=0 v(xa.xr9c13.q)={vdd} v(xa.xr9c13.qb)=0 v(xa.xr9c14.q)={vdd} v(xa.xr9c14.qb)=0 v(xa.xr9c15.q)={vdd} v(xa.xr9c15.qb)=0
.ic v(xa.xr10c0.q)={vdd} v(xa.xr10c0.qb)=0 v(xa.xr10c1.q)={vdd} v(xa.xr10c1.qb)=0 v(xa.xr10c2.q)={vdd} v(xa.xr10c2.qb)=0 v(xa.xr10c3.q)={vdd} v(xa.xr10c3.qb)=0
.ic v(xa.xr10c4.q)={vdd} v(xa.xr10c4.qb)=0 v(xa.xr10c5.q)={vdd} v(xa.xr10c5.qb)=0 v(xa.xr10c6.q)={vdd} v(xa.xr10c6.qb)=0 v(xa.xr10c7.q)={vdd} v(xa.xr10c7.qb)=0
.ic v(xa.xr10c8.q)={vdd} v(xa.xr10c8.qb)=0 v(xa.xr10c9.q)={vdd} v(xa.xr10c9.qb)=0 v(xa.xr10c10.q)={vdd} v(xa.xr10c10.qb)=0 v(xa.xr10c11.q)={vdd} v(xa.xr10c11.qb)=0
.ic v(xa.xr10c12.q)={vdd} v(xa.xr10c12.qb)=0 v(xa.xr10c13.q)={vdd} v(xa.xr10c13.qb)=0 v(xa.xr10c14.q)={vdd} v(xa.xr10c14.qb)=0 v(xa.xr10c15.q)={vdd} v(xa.xr10c15.qb)=0
.ic v(xa.xr11c0.q)={vdd} v(xa.xr11c0.qb)=0 v(xa.xr11c1.q)={vdd} v(xa.xr11c1.qb)=0 v(xa.xr11c2.q)={vdd} v(xa.xr11c2.qb)=0 v(xa.xr11c3.q)={vdd} v(xa.xr11c3.qb)=0
.ic v(xa.xr11c4.q)={vdd} v(xa.xr11c4.qb)=0 v(xa.xr11c5.q)={vdd} v(xa.xr11c5.qb)=0 v(xa.xr11c6.q)={vdd} v(xa.xr11c6.qb)=0 v(xa.xr11c7.q)={vdd} v(xa.xr11c7.qb)=0
.ic v(xa.xr11c8.q)={vdd} v(xa.xr11c8.qb)=0 v(xa.xr11c9.q)={vdd} v(xa.xr11c9.qb)=0 v(xa.xr11c10.q)={vdd} v(xa.xr11c10.qb)=0 v(xa.xr11c11.q)={vdd} v(xa.xr11c11.qb)=0
.ic v(xa.xr11c12.q)={vdd} v(xa.xr11c12.qb)=0 v(xa.xr11c13.q)={vdd} v(xa.xr11c13.qb)=0 v(xa.xr11c14.q)={vdd} v(xa.xr11c14.qb)=0 v(xa.xr11c15.q)={vdd} v(xa.xr11c15.qb)=0
.ic v(xa.xr12c0.q)={vdd} v(xa.xr12c0.qb)=0 v(xa.xr12c1.q)={vdd} v(xa.xr12c1.qb)=0 v(xa.xr12c2.q)={vdd} v(xa.xr12c2.qb)=0 v(xa.xr12c3.q)={vdd} v(xa.xr12c3.qb)=0
.ic v(xa.xr12c4.q)={vdd} v(xa.xr12c4.qb)=0 v(xa.xr12c5.q)={vdd} v(xa.xr12c5.qb)=0 v(xa.xr12c6.q)={vdd} v(xa.xr12c6.qb)=0 v(xa.xr12c7.q)={vdd} v(xa.xr12c7.qb)=0
.ic v(xa.xr12c8.q)={vdd} v(xa.xr12c8.qb)=0 v(xa.xr12c9.q)={vdd} v(xa.xr12c9.qb)=0 v(xa.xr12c10.q)={vdd} v(xa.xr12c10.qb)=0 v(xa.xr12c11.q)={vdd} v(xa.xr12c11.qb)=0
.ic v(xa.xr12c12.q)={vdd} v(xa.xr12c12.qb)=0 v(xa.xr12c13.q)={vdd} v(xa.xr12c13.qb)=0 v(xa.xr12c14.q)={vdd} v(xa.xr12c14.qb)=0 v(xa.xr12c15.q)={vdd} v(xa.xr12c15.qb)=0
.ic v(xa.xr13c0.q)={vdd} v(xa.xr13c0.qb)=0 v(xa.xr13c1.q)={vdd} v(xa.xr13c1.qb)=0 v(xa.xr13c2.q)={vdd} v(xa.xr13c2.qb)=0 v(xa.xr13c3.q)={vdd} v(xa.xr13c3.qb)=0
.ic v(xa.xr13c4.q)={vdd} v(xa.xr13c4.qb)=0 v(xa.xr13c5.q)={vdd} v(xa.xr13c5.qb)=0 v(xa.xr13c6.q)={vdd} v(xa.xr13c6.qb)=0 v(xa.xr13c7.q)={vdd} v(xa.xr13c7.qb)=0
.ic v(xa.xr13c8.q)={vdd} v(xa.xr13c8.qb)=0 v(xa.xr13c9.q)={vdd} v(xa.xr13c9.qb)=0 v(xa.xr13c10.q)={vdd} v(xa.xr13c10.qb)=0 v(xa.xr13c11.q)={vdd} v(xa.xr13c11.qb)=0
.ic v(xa.xr13c12.q)={vdd} v(xa.xr13c12.qb)=0 v(xa.xr13c13.q)={vdd} v(xa.xr13c13.qb)=0 v(xa.xr13c14.q)={vdd} v(xa.xr13c14.qb)=0 v(xa.xr13c15.q)={vdd} v(xa.xr13c15.qb)=0
.ic v(xa.xr14c0.q)={vdd} v(xa.xr14c0.qb)=0 v(xa.xr14c1.q)={vdd} v(xa.xr14c1.qb)=0 v(xa.xr14c2.q)={vdd} v(xa.xr14c2.qb)=0 v(xa.xr14c3.q)={vdd} v(xa.xr14c3.qb)=0
.ic v(xa.xr14c4.q)={vdd} v(xa.xr14c4.qb)=0 v(xa.xr14c5.q)={vdd} v(xa.xr14c5.qb)=0 v(xa.xr14c6.q)={vdd} v(xa.xr14c6.qb)=0 v(xa.xr14c7.q)={vdd} v(xa.xr14c7.qb)=0
.ic v(xa.xr14c8.q)={vdd} v(xa.xr14c8.qb)=0 v(xa.xr14c9.q)={vdd} v(xa.xr14c9.qb)=0 v(xa.xr14c10.q)={vdd} v(xa.xr14c10.qb)=0 v(xa.xr14c11.q)={vdd} v(xa.xr14c11.qb)=0
.ic v(xa.xr14c12.q)={vdd} v(xa.xr14c12.qb)=0 v(xa.xr14c13.q)={vdd} v(xa.xr14c13.qb)=0 v(xa.xr14c14.q)={vdd} v(xa.xr14c14.qb)=0 v(xa.xr14c15.q)={vdd} v(xa.xr14c15.qb)=0
.ic v(xa.xr15c0.q)={vdd} v(xa.xr15c0.qb)=0 v(xa.xr15c1.q)={vdd} v(xa.xr15c1.qb)=0 v(xa.xr15c2.q)={vdd} v(xa.xr15c2.qb)=0 v(xa.xr15c3.q)={vdd} v(xa.xr15c3.qb)=0
.ic v(xa.xr15c4.q)={vdd} v(xa.xr15c4.qb)=0 v(xa.xr15c5.q)={vdd} v(xa.xr15c5.qb)=0 v(xa.xr15c6.q)={vdd} v(xa.xr15c6.qb)=0 v(xa.xr15c7.q)={vdd} v(xa.xr15c7.qb)=0
.ic v(xa.xr15c8.q)={vdd} v(xa.xr15c8.qb)=0 v(xa.xr15c9.q)={vdd} v(xa.xr15c9.qb)=0 v(xa.xr15c10.q)={vdd} v(xa.xr15c10.qb)=0 v(xa.xr15c11.q)={vdd} v(xa.xr15c11.qb)=0
.ic v(xa.xr15c12.q)={vdd} v(xa.xr15c12.qb)=0 v(xa.xr15c13.q)={vdd} v(xa.xr15c13.qb)=0 v(xa.xr15c14.q)={vdd} v(xa.xr15c14.qb)=0 v(xa.xr15c15.q)={vdd} v(xa.xr15c15.qb)=0

.control
set num_threads=1
.option method=gear reltol=1e-4
save v(rail) v(nwe) v(kick) v(xk.vk) i(vdde)
compose codes values 0 4 8 11 15
let i = 0
while i < 5
  let c = codes[i]
  let k0 = c - 2*floor(c/2)
  let k1 = floor(c/2) - 2*floor(c/4)
  let k2 = floor(c/4) - 2*floor(c/8)
  let k3 = floor(c/8)
  alterparam b0 = $&k0
  alterparam b1 = $&k1
  alterparam b2 = $&k2
  alterparam b3 = $&k3
  reset
  if c = 15
    tran 0.1n 120n
  else
    tran 0.1n 40n
  end
  meas tran rmin min v(rail) from=4n to=30n
  meas tran r0 find v(rail) at=4n
  echo "rail_min_v_c$&c = $&rmin"
  if c = 15
    let v10 = r0 + 0.1*(rmin - r0)
    let v90 = r0 + 0.9*(rmin - r0)
    meas tran t10 when v(rail)=$&v10 fall=1
    meas tran t90 when v(rail)=$&v90 fall=1
    let tk = (t90 - t10)*1e9
    echo "kick_10_90_ns = $&tk"
    meas tran rel_max max v(rail) from=30n to=60n
    echo "max_rail_v = $&rel_max"
    meas tran vddv find v(vdde) at=10n
    meas tran nwe_min1 min v(nwe) from=4n to=30n
    meas tran nwe_end1 find v(nwe) at=28n
    let fbb = (vddv - nwe_min1)*1000
    echo "well_fbb_mv = $&fbb"
    let vset = nwe_end1 + 0.005
    meas tran tset when v(nwe)=$&vset fall=1
    let tsn = (tset - 4.05e-9)*1e9
    echo "nwe_settle_ns = $&tsn"
    meas tran nwe_pre2 find v(nwe) at=62n
    meas tran nwe_min2 min v(nwe) from=62n to=95n
    let d2 = (nwe_pre2 - nwe_min2)*1000
    let fbb2 = (vddv - nwe_min2)*1000
    echo "well_second_kick_extra_mv = $&d2"
    echo "well_fbb_second_kick_mv = $&fbb2"
    meas tran nwe_end find v(nwe) at=120n
    echo "nwe_after_retie_v = $&nwe_end"
  end
  let i = i + 1
end
* standby: all inputs low, erase path supply current
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
reset
op
let istb = -i(vdde)*1e9
echo "standby_erase_path_na = $&istb"
print v(xk.vk) v(xk.xvref.vref)
.endc
.end
