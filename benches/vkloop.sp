vkloop: loop gain of the VK regulator with the plate bank as load
* ==============================================================================
* vkloop.sp            phase margin of the VK regulator
* ==============================================================================
* The loop is broken at the OTA's sense input VKS: a 1 TH choke closes it for the
* operating point and 1 F carries the test signal, so the loop gain is
* -v(vk)/v(vks). The regulator's KICK input is driven apart from the bank's, so
* the boosted bias is measured with every plate on VK, as while the plates
* recharge after a kick. Standby and boosted are each run; the worse margin is
* the figure.
.include $ROOT/spice/kick.spice
.param boost=0

* ---- supply and pins ------------------------------------------------------------
vdd vdd 0 {vdd}
vbst sbst 0 {boost*vdd}
rbst sbst kreg 200
vkick skick 0 0
rkick skick kick 200
vhold shold 0 0
rhold shold holdoff 200
vcode scode 0 0
rcode scode code 200

* ---- regulator and its load -------------------------------------------------------
xvref kreg vk vks vref vdd 0 kick_vref
xbank kick holdoff code code code code rail vk vdd 0 kick_bank

* ---- loop break -----------------------------------------------------------------
lbreak vk vks 1e12
cinject inject vks 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1

* ---- standby
alterparam boost=0
reset
op
let vk_standby = v(vk)
echo "vk_standby_v = $&vk_standby"
ac dec 20 0.1 1e9
let gain = -v(vk)/v(vks)
let mag = abs(gain)
let phase = 180/pi*cph(gain)
meas ac ugf_standby when mag=1 fall=1
meas ac phase_standby find phase when mag=1 fall=1
meas ac gain_standby find mag at=0.1
let pm_standby = 180 + phase_standby
let gain_standby_db = 20*log10(gain_standby)
echo "phase_margin_standby_deg = $&pm_standby"
echo "ugf_standby_hz = $&ugf_standby"
echo "gain_standby_db = $&gain_standby_db"
set pm_standby_text = "$&pm_standby"

* ---- boosted
alterparam boost=1
reset
op
let vk_boost = v(vk)
echo "vk_boost_v = $&vk_boost"
ac dec 20 0.1 1e9
let gain = -v(vk)/v(vks)
let mag = abs(gain)
let phase = 180/pi*cph(gain)
meas ac ugf_boost when mag=1 fall=1
meas ac phase_boost find phase when mag=1 fall=1
meas ac gain_boost find mag at=0.1
let pm_boost = 180 + phase_boost
let gain_boost_db = 20*log10(gain_boost)
echo "phase_margin_boost_deg = $&pm_boost"
echo "ugf_boost_hz = $&ugf_boost"
echo "gain_boost_db = $&gain_boost_db"

* ---- the worse of the two
let pm = $pm_standby_text
if pm_boost lt pm
  let pm = pm_boost
end
echo "phase_margin_deg = $&pm"
.endc
.end
