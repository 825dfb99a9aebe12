* kickleak: column periphery current into a kicked RAIL
* ==============================================================================
* kickleak.sp          periphery leak into the kicked rail
* ==============================================================================
* One column pair of 16 rows in the erase state after BLCLR has ended: every
* cell at 1, bitlines cleared to VSS and floating, precharge, column mux, write
* driver and sense amplifier off with their low levels at VSS. The wordlines
* are held by an unselected wordline driver whose pull-down goes to RAIL.
* RAIL and NWE are driven as the kick and well drivers leave them (code 15).
* rail_leak_na is the periphery's part: the whole current less that of the
* cells alone, whose source junctions on RAIL are forward-biased.
.param depth=0.58 drop=0.37 periphery=1

* ---- supplies and erase rails ------------------------------------------------
vdd vdd 0 {vdd}
vss vss 0 0
vhi ghi 0 {vdd}
vrail srail 0 pwl(0 0 5n 0 5.5n {-depth})
rrail srail rail 20
vwell swell 0 pwl(0 {vdd} 5n {vdd} 6n {vdd-drop})
rwell swell nwe 100

* ---- wordlines of the unselected rows ----------------------------------------
xwl vss vss vss wl rail vdd vss wldrv

* ---- two columns of 16 cells -------------------------------------------------
xc0_0 bl0 blb0 wl nwe rail vdd vss bitcell
xc0_1 bl0 blb0 wl nwe rail vdd vss bitcell
xc0_2 bl0 blb0 wl nwe rail vdd vss bitcell
xc0_3 bl0 blb0 wl nwe rail vdd vss bitcell
xc0_4 bl0 blb0 wl nwe rail vdd vss bitcell
xc0_5 bl0 blb0 wl nwe rail vdd vss bitcell
xc0_6 bl0 blb0 wl nwe rail vdd vss bitcell
xc0_7 bl0 blb0 wl nwe rail vdd vss bitcell
xc0_8 bl0 blb0 wl nwe rail vdd vss bitcell
xc0_9 bl0 blb0 wl nwe rail vdd vss bitcell
xc0_10 bl0 blb0 wl nwe rail vdd vss bitcell
xc0_11 bl0 blb0 wl nwe rail vdd vss bitcell
xc0_12 bl0 blb0 wl nwe rail vdd vss bitcell
xc0_13 bl0 blb0 wl nwe rail vdd vss bitcell
xc0_14 bl0 blb0 wl nwe rail vdd vss bitcell
xc0_15 bl0 blb0 wl nwe rail vdd vss bitcell
xc1_0 bl1 blb1 wl nwe rail vdd vss bitcell
xc1_1 bl1 blb1 wl nwe rail vdd vss bitcell
xc1_2 bl1 blb1 wl nwe rail vdd vss bitcell
xc1_3 bl1 blb1 wl nwe rail vdd vss bitcell
xc1_4 bl1 blb1 wl nwe rail vdd vss bitcell
xc1_5 bl1 blb1 wl nwe rail vdd vss bitcell
xc1_6 bl1 blb1 wl nwe rail vdd vss bitcell
xc1_7 bl1 blb1 wl nwe rail vdd vss bitcell
xc1_8 bl1 blb1 wl nwe rail vdd vss bitcell
xc1_9 bl1 blb1 wl nwe rail vdd vss bitcell
xc1_10 bl1 blb1 wl nwe rail vdd vss bitcell
xc1_11 bl1 blb1 wl nwe rail vdd vss bitcell
xc1_12 bl1 blb1 wl nwe rail vdd vss bitcell
xc1_13 bl1 blb1 wl nwe rail vdd vss bitcell
xc1_14 bl1 blb1 wl nwe rail vdd vss bitcell
xc1_15 bl1 blb1 wl nwe rail vdd vss bitcell
* bitline wire, 16 rows
cwbl0 bl0 vss 3.2f
cwblb0 blb0 vss 3.2f
cwbl1 bl1 vss 3.2f
cwblb1 blb1 vss 3.2f

* ---- column periphery in the erase state --------------------------------------
* the second run lifts the periphery off the lines through 1 Gohm
rp0 bl0 pbl0 {periphery ? 1m : 1g}
rp1 blb0 pblb0 {periphery ? 1m : 1g}
rp2 bl1 pbl1 {periphery ? 1m : 1g}
rp3 blb1 pblb1 {periphery ? 1m : 1g}
xpc0 pbl0 pblb0 ghi vss vdd vss precharge
xpc1 pbl1 pblb1 ghi vss vdd vss precharge
xmux pbl0 pblb0 pbl1 pblb1 vss vss dl dlb ghi vdd vss colmux
xwd vss vss dl dlb vdd vss wdrv
xsa dl dlb vss ghi q vdd vss sa

* ---- every cell at 1, lines cleared --------------------------------------------
.ic v(bl0)=0 v(blb0)=0 v(bl1)=0 v(blb1)=0 v(dl)=0 v(dlb)=0 v(wl)=0
.ic v(pbl0)=0 v(pblb0)=0 v(pbl1)=0 v(pblb1)=0
.ic v(xc0_0.q)={vdd} v(xc0_0.qb)=0 v(xc0_1.q)={vdd} v(xc0_1.qb)=0
.ic v(xc0_2.q)={vdd} v(xc0_2.qb)=0 v(xc0_3.q)={vdd} v(xc0_3.qb)=0
.ic v(xc0_4.q)={vdd} v(xc0_4.qb)=0 v(xc0_5.q)={vdd} v(xc0_5.qb)=0
.ic v(xc0_6.q)={vdd} v(xc0_6.qb)=0 v(xc0_7.q)={vdd} v(xc0_7.qb)=0
.ic v(xc0_8.q)={vdd} v(xc0_8.qb)=0 v(xc0_9.q)={vdd} v(xc0_9.qb)=0
.ic v(xc0_10.q)={vdd} v(xc0_10.qb)=0 v(xc0_11.q)={vdd} v(xc0_11.qb)=0
.ic v(xc0_12.q)={vdd} v(xc0_12.qb)=0 v(xc0_13.q)={vdd} v(xc0_13.qb)=0
.ic v(xc0_14.q)={vdd} v(xc0_14.qb)=0 v(xc0_15.q)={vdd} v(xc0_15.qb)=0
.ic v(xc1_0.q)={vdd} v(xc1_0.qb)=0 v(xc1_1.q)={vdd} v(xc1_1.qb)=0
.ic v(xc1_2.q)={vdd} v(xc1_2.qb)=0 v(xc1_3.q)={vdd} v(xc1_3.qb)=0
.ic v(xc1_4.q)={vdd} v(xc1_4.qb)=0 v(xc1_5.q)={vdd} v(xc1_5.qb)=0
.ic v(xc1_6.q)={vdd} v(xc1_6.qb)=0 v(xc1_7.q)={vdd} v(xc1_7.qb)=0
.ic v(xc1_8.q)={vdd} v(xc1_8.qb)=0 v(xc1_9.q)={vdd} v(xc1_9.qb)=0
.ic v(xc1_10.q)={vdd} v(xc1_10.qb)=0 v(xc1_11.q)={vdd} v(xc1_11.qb)=0
.ic v(xc1_12.q)={vdd} v(xc1_12.qb)=0 v(xc1_13.q)={vdd} v(xc1_13.qb)=0
.ic v(xc1_14.q)={vdd} v(xc1_14.qb)=0 v(xc1_15.q)={vdd} v(xc1_15.qb)=0

.control
set num_threads=1
save v(rail) v(srail) v(blb0) v(wl)
tran 20p 40n uic
let irail = (v(rail) - v(srail)) / 20
meas tran whole avg irail from=30n to=40n
meas tran blb_late find v(blb0) at=40n
meas tran wl_late find v(wl) at=40n
let blb_mv = blb_late * 1e3
let wl_mv = wl_late * 1e3
echo "blb_mv = $&blb_mv"
echo "wl_mv = $&wl_mv"
set whole_a = "$&whole"

* cells alone: their own junctions into the rail
alterparam periphery=0
reset
tran 20p 40n uic
let irail = (v(rail) - v(srail)) / 20
meas tran cells avg irail from=30n to=40n

* current into RAIL late in the kick, per column pair
let rail_na = ($whole_a - cells) * 1e9
let cells_na = cells * 1e9
echo "rail_leak_na = $&rail_na"
echo "cells_rail_na = $&cells_na"
.endc
.end
