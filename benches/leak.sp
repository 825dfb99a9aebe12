* leak.sp   standby current of the array and the erase drivers
* ==============================================================================
* Two copies in standby, one holding all 0 and one all 1, each with its own
* kick block and well driver. Bitlines sit at VDD from their own sources, as
* the precharge leaves them; their current is the cells' and counts with the
* supply's. KICK, HOLDOFF, ERASE and the code sit at their standby levels.
* ==============================================================================
.include $ROOT/spice/array.spice
.include $ROOT/spice/kick.spice
.include $ROOT/benches/ic/arr_zeros.inc
.include $ROOT/benches/ic/arr1_ones.inc

vdd0 vdd0 0 {vdd}
vbl0 bl0 0 {vdd}
xarr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0
+ bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0
+ nwe0 rail0 vdd0 0 array
xkick0 0 0 0 0 0 0 rail0 ready0 vdd0 0 kick
xwell0 0 0 nwe0 vdd0 0 welldrv

vdd1 vdd1 0 {vdd}
vbl1 bl1 0 {vdd}
xarr1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1
+ bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1
+ nwe1 rail1 vdd1 0 array
xkick1 0 0 0 0 0 0 rail1 ready1 vdd1 0 kick
xwell1 0 0 nwe1 vdd1 0 welldrv

.control
set num_threads=1
tran 0.1n 20n 0 1n
meas tran i0 avg i(vdd0) from=15n to=20n
meas tran b0 avg i(vbl0) from=15n to=20n
meas tran i1 avg i(vdd1) from=15n to=20n
meas tran b1 avg i(vbl1) from=15n to=20n
let zeros_na = -(i0 + b0) * 1e9
let ones_na = -(i1 + b1) * 1e9
let standby = max(zeros_na, ones_na)
echo "zeros_na = $&zeros_na"
echo "ones_na = $&ones_na"
echo "standby_na = $&standby"
.endc
.end
