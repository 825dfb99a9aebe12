* leak.sp   standby current of the array and the erase drivers
* ==============================================================================
* Two copies in standby, one holding all 0 and one all 1, each with its own
* kick block and well driver. The precharge is off in standby and comes on at
* the start of an access, so the bitlines float from the precharge level with
* the precharge, column mux and write drivers on them switched off. CEN high,
* CLK stopped, TAMPER low; KICK, HOLDOFF, ERASE and the code sit at their
* standby levels.
* ==============================================================================
.include $ROOT/spice/array.spice
.include $ROOT/spice/kick.spice
.include $ROOT/benches/ic/arr_zeros.inc
.include $ROOT/benches/ic/arr1_ones.inc

* The .op starts from the cells' .ic and the bitlines' precharge level. Its
* gmin stepping did not end within the bench's 30 minutes at ff_hot; source
* stepping alone finds the point in a few minutes.
.option gminsteps=0

* ---- copy 0: all 0 --------------------------------------------------------
vdd0 vdd0 0 {vdd}
xarr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl0_0 bl0_1 bl0_2 bl0_3 bl0_4 bl0_5 bl0_6 bl0_7 bl0_8 bl0_9 bl0_10 bl0_11 bl0_12 bl0_13 bl0_14 bl0_15
+ blb0_0 blb0_1 blb0_2 blb0_3 blb0_4 blb0_5 blb0_6 blb0_7 blb0_8 blb0_9 blb0_10 blb0_11 blb0_12 blb0_13 blb0_14 blb0_15
+ nwe0 rail0 vdd0 0 array
xkick0 0 0 0 0 0 0 rail0 rdy0 vdd0 0 kick
.ic v(xkick0.xready.q)={vdd} v(xkick0.xready.qb)=0 v(xkick0.xready.tm)={vdd}
xwell0 0 0 nwe0 vdd0 0 welldrv

* precharge off (PRE_N high, BLCLR low), column mux off, write drivers off
xpre0_0 bl0_0 blb0_0 vdd0 0 vdd0 0 precharge
xpre0_1 bl0_1 blb0_1 vdd0 0 vdd0 0 precharge
xpre0_2 bl0_2 blb0_2 vdd0 0 vdd0 0 precharge
xpre0_3 bl0_3 blb0_3 vdd0 0 vdd0 0 precharge
xpre0_4 bl0_4 blb0_4 vdd0 0 vdd0 0 precharge
xpre0_5 bl0_5 blb0_5 vdd0 0 vdd0 0 precharge
xpre0_6 bl0_6 blb0_6 vdd0 0 vdd0 0 precharge
xpre0_7 bl0_7 blb0_7 vdd0 0 vdd0 0 precharge
xpre0_8 bl0_8 blb0_8 vdd0 0 vdd0 0 precharge
xpre0_9 bl0_9 blb0_9 vdd0 0 vdd0 0 precharge
xpre0_10 bl0_10 blb0_10 vdd0 0 vdd0 0 precharge
xpre0_11 bl0_11 blb0_11 vdd0 0 vdd0 0 precharge
xpre0_12 bl0_12 blb0_12 vdd0 0 vdd0 0 precharge
xpre0_13 bl0_13 blb0_13 vdd0 0 vdd0 0 precharge
xpre0_14 bl0_14 blb0_14 vdd0 0 vdd0 0 precharge
xpre0_15 bl0_15 blb0_15 vdd0 0 vdd0 0 precharge
xmux0_0 bl0_0 blb0_0 bl0_1 blb0_1 0 0 dl0_0 dlb0_0 vdd0 vdd0 0 colmux
xmux0_1 bl0_2 blb0_2 bl0_3 blb0_3 0 0 dl0_1 dlb0_1 vdd0 vdd0 0 colmux
xmux0_2 bl0_4 blb0_4 bl0_5 blb0_5 0 0 dl0_2 dlb0_2 vdd0 vdd0 0 colmux
xmux0_3 bl0_6 blb0_6 bl0_7 blb0_7 0 0 dl0_3 dlb0_3 vdd0 vdd0 0 colmux
xmux0_4 bl0_8 blb0_8 bl0_9 blb0_9 0 0 dl0_4 dlb0_4 vdd0 vdd0 0 colmux
xmux0_5 bl0_10 blb0_10 bl0_11 blb0_11 0 0 dl0_5 dlb0_5 vdd0 vdd0 0 colmux
xmux0_6 bl0_12 blb0_12 bl0_13 blb0_13 0 0 dl0_6 dlb0_6 vdd0 vdd0 0 colmux
xmux0_7 bl0_14 blb0_14 bl0_15 blb0_15 0 0 dl0_7 dlb0_7 vdd0 vdd0 0 colmux
xwd0_0 0 0 dl0_0 dlb0_0 vdd0 0 wdrv
xwd0_1 0 0 dl0_1 dlb0_1 vdd0 0 wdrv
xwd0_2 0 0 dl0_2 dlb0_2 vdd0 0 wdrv
xwd0_3 0 0 dl0_3 dlb0_3 vdd0 0 wdrv
xwd0_4 0 0 dl0_4 dlb0_4 vdd0 0 wdrv
xwd0_5 0 0 dl0_5 dlb0_5 vdd0 0 wdrv
xwd0_6 0 0 dl0_6 dlb0_6 vdd0 0 wdrv
xwd0_7 0 0 dl0_7 dlb0_7 vdd0 0 wdrv

.ic v(bl0_0)={vdd} v(bl0_1)={vdd} v(bl0_2)={vdd} v(bl0_3)={vdd}
.ic v(bl0_4)={vdd} v(bl0_5)={vdd} v(bl0_6)={vdd} v(bl0_7)={vdd}
.ic v(bl0_8)={vdd} v(bl0_9)={vdd} v(bl0_10)={vdd} v(bl0_11)={vdd}
.ic v(bl0_12)={vdd} v(bl0_13)={vdd} v(bl0_14)={vdd} v(bl0_15)={vdd}
.ic v(blb0_0)={vdd} v(blb0_1)={vdd} v(blb0_2)={vdd} v(blb0_3)={vdd}
.ic v(blb0_4)={vdd} v(blb0_5)={vdd} v(blb0_6)={vdd} v(blb0_7)={vdd}
.ic v(blb0_8)={vdd} v(blb0_9)={vdd} v(blb0_10)={vdd} v(blb0_11)={vdd}
.ic v(blb0_12)={vdd} v(blb0_13)={vdd} v(blb0_14)={vdd} v(blb0_15)={vdd}
.ic v(dl0_0)={vdd} v(dl0_1)={vdd} v(dl0_2)={vdd} v(dl0_3)={vdd}
.ic v(dl0_4)={vdd} v(dl0_5)={vdd} v(dl0_6)={vdd} v(dl0_7)={vdd}
.ic v(dlb0_0)={vdd} v(dlb0_1)={vdd} v(dlb0_2)={vdd} v(dlb0_3)={vdd}
.ic v(dlb0_4)={vdd} v(dlb0_5)={vdd} v(dlb0_6)={vdd} v(dlb0_7)={vdd}

* ---- copy 1: all 1 --------------------------------------------------------
vdd1 vdd1 0 {vdd}
xarr1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15
+ blb1_0 blb1_1 blb1_2 blb1_3 blb1_4 blb1_5 blb1_6 blb1_7 blb1_8 blb1_9 blb1_10 blb1_11 blb1_12 blb1_13 blb1_14 blb1_15
+ nwe1 rail1 vdd1 0 array
xkick1 0 0 0 0 0 0 rail1 rdy1 vdd1 0 kick
.ic v(xkick1.xready.q)={vdd} v(xkick1.xready.qb)=0 v(xkick1.xready.tm)={vdd}
xwell1 0 0 nwe1 vdd1 0 welldrv

* precharge off (PRE_N high, BLCLR low), column mux off, write drivers off
xpre1_0 bl1_0 blb1_0 vdd1 0 vdd1 0 precharge
xpre1_1 bl1_1 blb1_1 vdd1 0 vdd1 0 precharge
xpre1_2 bl1_2 blb1_2 vdd1 0 vdd1 0 precharge
xpre1_3 bl1_3 blb1_3 vdd1 0 vdd1 0 precharge
xpre1_4 bl1_4 blb1_4 vdd1 0 vdd1 0 precharge
xpre1_5 bl1_5 blb1_5 vdd1 0 vdd1 0 precharge
xpre1_6 bl1_6 blb1_6 vdd1 0 vdd1 0 precharge
xpre1_7 bl1_7 blb1_7 vdd1 0 vdd1 0 precharge
xpre1_8 bl1_8 blb1_8 vdd1 0 vdd1 0 precharge
xpre1_9 bl1_9 blb1_9 vdd1 0 vdd1 0 precharge
xpre1_10 bl1_10 blb1_10 vdd1 0 vdd1 0 precharge
xpre1_11 bl1_11 blb1_11 vdd1 0 vdd1 0 precharge
xpre1_12 bl1_12 blb1_12 vdd1 0 vdd1 0 precharge
xpre1_13 bl1_13 blb1_13 vdd1 0 vdd1 0 precharge
xpre1_14 bl1_14 blb1_14 vdd1 0 vdd1 0 precharge
xpre1_15 bl1_15 blb1_15 vdd1 0 vdd1 0 precharge
xmux1_0 bl1_0 blb1_0 bl1_1 blb1_1 0 0 dl1_0 dlb1_0 vdd1 vdd1 0 colmux
xmux1_1 bl1_2 blb1_2 bl1_3 blb1_3 0 0 dl1_1 dlb1_1 vdd1 vdd1 0 colmux
xmux1_2 bl1_4 blb1_4 bl1_5 blb1_5 0 0 dl1_2 dlb1_2 vdd1 vdd1 0 colmux
xmux1_3 bl1_6 blb1_6 bl1_7 blb1_7 0 0 dl1_3 dlb1_3 vdd1 vdd1 0 colmux
xmux1_4 bl1_8 blb1_8 bl1_9 blb1_9 0 0 dl1_4 dlb1_4 vdd1 vdd1 0 colmux
xmux1_5 bl1_10 blb1_10 bl1_11 blb1_11 0 0 dl1_5 dlb1_5 vdd1 vdd1 0 colmux
xmux1_6 bl1_12 blb1_12 bl1_13 blb1_13 0 0 dl1_6 dlb1_6 vdd1 vdd1 0 colmux
xmux1_7 bl1_14 blb1_14 bl1_15 blb1_15 0 0 dl1_7 dlb1_7 vdd1 vdd1 0 colmux
xwd1_0 0 0 dl1_0 dlb1_0 vdd1 0 wdrv
xwd1_1 0 0 dl1_1 dlb1_1 vdd1 0 wdrv
xwd1_2 0 0 dl1_2 dlb1_2 vdd1 0 wdrv
xwd1_3 0 0 dl1_3 dlb1_3 vdd1 0 wdrv
xwd1_4 0 0 dl1_4 dlb1_4 vdd1 0 wdrv
xwd1_5 0 0 dl1_5 dlb1_5 vdd1 0 wdrv
xwd1_6 0 0 dl1_6 dlb1_6 vdd1 0 wdrv
xwd1_7 0 0 dl1_7 dlb1_7 vdd1 0 wdrv

.ic v(bl1_0)={vdd} v(bl1_1)={vdd} v(bl1_2)={vdd} v(bl1_3)={vdd}
.ic v(bl1_4)={vdd} v(bl1_5)={vdd} v(bl1_6)={vdd} v(bl1_7)={vdd}
.ic v(bl1_8)={vdd} v(bl1_9)={vdd} v(bl1_10)={vdd} v(bl1_11)={vdd}
.ic v(bl1_12)={vdd} v(bl1_13)={vdd} v(bl1_14)={vdd} v(bl1_15)={vdd}
.ic v(blb1_0)={vdd} v(blb1_1)={vdd} v(blb1_2)={vdd} v(blb1_3)={vdd}
.ic v(blb1_4)={vdd} v(blb1_5)={vdd} v(blb1_6)={vdd} v(blb1_7)={vdd}
.ic v(blb1_8)={vdd} v(blb1_9)={vdd} v(blb1_10)={vdd} v(blb1_11)={vdd}
.ic v(blb1_12)={vdd} v(blb1_13)={vdd} v(blb1_14)={vdd} v(blb1_15)={vdd}
.ic v(dl1_0)={vdd} v(dl1_1)={vdd} v(dl1_2)={vdd} v(dl1_3)={vdd}
.ic v(dl1_4)={vdd} v(dl1_5)={vdd} v(dl1_6)={vdd} v(dl1_7)={vdd}
.ic v(dlb1_0)={vdd} v(dlb1_1)={vdd} v(dlb1_2)={vdd} v(dlb1_3)={vdd}
.ic v(dlb1_4)={vdd} v(dlb1_5)={vdd} v(dlb1_6)={vdd} v(dlb1_7)={vdd}

* ---- standby current once the bitlines have settled ---------------------------
* The bitlines take about a microsecond to fall to where the leakage into them
* balances; the current is read over the fifth microsecond.
.control
set num_threads=1
tran 20n 5u 0 50n
meas tran i0 avg i(vdd0) from=4u to=5u
meas tran i1 avg i(vdd1) from=4u to=5u
meas tran bl0_early find v(bl0_0) at=4u
meas tran bl0_late find v(bl0_0) at=5u
meas tran blb1_late find v(blb1_0) at=5u
* the plate reference's state: a false .op point would sit with VREF low
meas tran vref0 find v(xkick0.vref) at=5u
meas tran vk0 find v(xkick0.vk) at=5u
meas tran vref1 find v(xkick1.vref) at=5u
meas tran vk1 find v(xkick1.vk) at=5u
let zeros_na = -i0 * 1e9
let ones_na = -i1 * 1e9
let standby = max(zeros_na, ones_na)
let drift_mv = (bl0_late - bl0_early) * 1e3
echo "zeros_na = $&zeros_na"
echo "ones_na = $&ones_na"
echo "standby_na = $&standby"
echo "bitline_zeros_v = $&bl0_late"
echo "bitline_ones_v = $&blb1_late"
echo "bitline_drift_mv = $&drift_mv"
echo "vref_zeros_v = $&vref0"
echo "vk_zeros_v = $&vk0"
echo "vref_ones_v = $&vref1"
echo "vk_ones_v = $&vk1"
.endc
.end
