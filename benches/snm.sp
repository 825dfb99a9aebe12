* snm.sp   hold butterfly of the bitcell
* ==============================================================================
* One cell, each inverter's input forced in turn through a 1 mohm link while the
* other link is opened to 1 Tohm, so both curves come from the same devices.
* ==============================================================================
.csparam vsupply={vdd}
vdd vdd 0 {vdd}
vss vss 0 0
xc vss vss vss vdd vss vdd vss bitcell
vin in 0 0
rfq in xc.q 1e12
rfqb in xc.qb 1e-3
.control
set num_threads=1
dc vin 0 $&vsupply 0.002
wrdata left.txt v(xc.q)
alter rfq r=1e-3
alter rfqb r=1e12
dc vin 0 $&vsupply 0.002
wrdata right.txt v(xc.qb)
.endc
.end
