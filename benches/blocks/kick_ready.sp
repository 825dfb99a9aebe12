kick_ready block bench: trip point over seeds and standby current (ff, 125 C, 1.32 V)
* ============================================================
* kick_ready.sp        ready detector trip and standby current
* ============================================================
* HOLDOFF resets RDY, then VK climbs past VKS in 1 mV steps of 300 ns; the
* trip is VK - VKS at the step where RDY rises. With RDY high the comparator
* is off, and the last microsecond gives the standby current. One corner,
* six seeds of the kit's mismatch, each a fresh draw through mc_source.
.lib cornerMOSlv.lib mos_ff_mismatch
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.option method=gear reltol=1e-3 rshunt=1e12
.temp 125
.include ../../build/spice/kick_ready.spice

.param vdd=1.32 vks=1.04
vdd vdd 0 {vdd}
* the settled plate level as the regulator holds it at this corner, on the
* decoupling the regulator sees
vvks vks_s 0 {vks}
rvks vks_s vks 1k
xcvks vks 0 cap_cmim w=80e-6 l=80e-6 m=1
* VK staircase from VKS - 20 mV to VKS + 5 mV
vvk vk_s 0 pwl(0 {vks-0.020}
+ 0.400u {vks-0.020} 0.405u {vks-0.019} 0.700u {vks-0.019} 0.705u {vks-0.018}
+ 1.000u {vks-0.018} 1.005u {vks-0.017} 1.300u {vks-0.017} 1.305u {vks-0.016}
+ 1.600u {vks-0.016} 1.605u {vks-0.015} 1.900u {vks-0.015} 1.905u {vks-0.014}
+ 2.200u {vks-0.014} 2.205u {vks-0.013} 2.500u {vks-0.013} 2.505u {vks-0.012}
+ 2.800u {vks-0.012} 2.805u {vks-0.011} 3.100u {vks-0.011} 3.105u {vks-0.010}
+ 3.400u {vks-0.010} 3.405u {vks-0.009} 3.700u {vks-0.009} 3.705u {vks-0.008}
+ 4.000u {vks-0.008} 4.005u {vks-0.007} 4.300u {vks-0.007} 4.305u {vks-0.006}
+ 4.600u {vks-0.006} 4.605u {vks-0.005} 4.900u {vks-0.005} 4.905u {vks-0.004}
+ 5.200u {vks-0.004} 5.205u {vks-0.003} 5.500u {vks-0.003} 5.505u {vks-0.002}
+ 5.800u {vks-0.002} 5.805u {vks-0.001} 6.100u {vks-0.001} 6.105u {vks}
+ 6.400u {vks} 6.405u {vks+0.001} 6.700u {vks+0.001} 6.705u {vks+0.002}
+ 7.000u {vks+0.002} 7.005u {vks+0.003} 7.300u {vks+0.003} 7.305u {vks+0.004}
+ 7.600u {vks+0.004} 7.605u {vks+0.005})
rvk vk_s vk_m 1k
vivk vk_m vk 0
* the bank's plates hold VK in the macro: about 10 pF
xcvk vk 0 cap_cmim w=80e-6 l=80e-6 m=1
* HOLDOFF for 100 ns, KICK low
vhold hold_s 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0)
rhold hold_s hold 200
vkick kick_s 0 0
rkick kick_s kick 200
* power-up timer run out, so RDY follows HOLDOFF and the comparator
.ic v(xr.tm)={vdd} v(xr.q)={vdd} v(xr.qb)=0

xr kick hold vk vks rdy vdd 0 kick_ready
* RDY load: the BUSY gate and the boost of the next block
xcrdy rdy 0 cap_cmim w=4e-6 l=4e-6 m=1

.control
set num_threads=1
let seeds = 6
let seed = 1
let trips = vector(6)
let idd = vector(6)
let ivk = vector(6)
while seed <= seeds
  setseed $&seed
  mc_source
  tran 1n 9u 0 1n
  meas tran t_low when v(rdy)=0.66 fall=1
  meas tran t_ready when v(rdy)=0.66 rise=1 from=150n
  meas tran r_trip find v(xr.r) at=t_ready
  meas tran vk_trip find v(vk) at=t_ready
  meas tran i_dd avg i(vdd) from=8u to=9u
  meas tran i_vk avg i(vivk) from=8u to=9u
  let index = seed - 1
  let trips[index] = (vk_trip - 1.04)*1000
  let idd[index] = -i_dd*1e9
  let ivk[index] = i_vk*1e9
  let trip = trips[index]
  let supply = idd[index]
  let plate = ivk[index]
  echo "seed $&seed trip_mv = $&trip standby_vdd_na = $&supply standby_vk_na = $&plate"
  let seed = seed + 1
end
let trip_mean = mean(trips)
let trip_sigma = sqrt(mean((trips - trip_mean)^2))
let trip_lowest = vecmin(trips)
let trip_highest = vecmax(trips)
let standby_worst = vecmax(idd + ivk)
echo "trip_mean_mv = $&trip_mean"
echo "trip_sigma_mv = $&trip_sigma"
echo "trip_lowest_mv = $&trip_lowest"
echo "trip_highest_mv = $&trip_highest"
echo "standby_worst_na = $&standby_worst"
.endc
.end
