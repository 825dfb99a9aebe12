erase_drv_leak_ff: standby current of kick and welldrv at ff, 125 C, 1.32 V
* ============================================================
* erase_drv_leak_ff.sp  erase path standby current, ff 125 C
* ============================================================
* Operating point with every input low (standby: RAIL held, NWE tied, plates
* at VK). One figure at the worst leakage corner; no array on RAIL or NWE.
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.option method=gear reltol=1e-4
.temp 125
.include ../../build/spice/kick_plate.spice
.include ../../build/spice/kick_holder.spice
.include ../../build/spice/kick_vref.spice
.include ../../build/spice/kick_ready.spice
.include ../../spice/kick.spice
.include ../../build/spice/welldrv.spice

vdde vdde 0 1.32
vhold holdoff 0 0
vkick kick 0 0
vera erase 0 0
* code 15 in standby: the code bits only drive gates
vt0 t0 0 1.32
vt1 t1 0 1.32
vt2 t2 0 1.32
vt3 t3 0 1.32
xk kick holdoff t0 t1 t2 t3 rail rdy vdde 0 kick
* the ready latch has a metastable operating point: it is held ready here
.ic v(xk.xready.q)=1.32 v(xk.xready.qb)=0 v(xk.xready.tm)=1.32
xw kick erase nwe vdde 0 welldrv

.control
set num_threads=1
tran 0.1n 200n
meas tran istb avg i(vdde) from=150n to=200n
let istb = -istb*1e9
echo "standby_erase_path_ff125_na = $&istb"
meas tran vk find v(xk.vk) at=200n
meas tran vref find v(xk.vref) at=200n
echo "vk_ff125_v = $&vk"
echo "vref_ff125_v = $&vref"
.endc
.end
