* vkloop.sp   loop gain of the VK regulator with the plate bank as its load
* ==============================================================================
* The loop is broken at the OTA's sense input VKS: a 1 GH choke closes it for
* the operating point and a 1 F capacitor injects the test signal, so the loop
* gain is -v(vk)/v(vks). The boost cell's input is driven apart from the plates'
* KICK, so the boosted bias is measured with the bank connected, as just after
* a kick. Standby and boosted are each run; the worse margin is the figure.
* ==============================================================================
.include $ROOT/spice/kick.spice

.param boost = 0
vdd vdd 0 {vdd}
vbst bb 0 {boost*vdd}
rbst bb bin 200
vkick kk 0 0
rkick kk kick 200
vhold hh 0 0
rhold hh holdoff 200
rcode code 0 200

xboost bin boost boostn vdd 0 kick_boost
xvref boost boostn vks vk vref nb z vdd 0 kick_vref
xready vk vref nb boost z ready vdd 0 kick_ready
xhold holdoff rail vdd 0 kick_holder
xub kick holdoff vdd rail vk vdd 0 kick_plate
xu0_0 kick holdoff code rail vk vdd 0 kick_plate
xu1_0 kick holdoff code rail vk vdd 0 kick_plate
xu1_1 kick holdoff code rail vk vdd 0 kick_plate
xu2_0 kick holdoff code rail vk vdd 0 kick_plate
xu2_1 kick holdoff code rail vk vdd 0 kick_plate
xu2_2 kick holdoff code rail vk vdd 0 kick_plate
xu2_3 kick holdoff code rail vk vdd 0 kick_plate
xu3_0 kick holdoff code rail vk vdd 0 kick_plate
xu3_1 kick holdoff code rail vk vdd 0 kick_plate
xu3_2 kick holdoff code rail vk vdd 0 kick_plate
xu3_3 kick holdoff code rail vk vdd 0 kick_plate
xu3_4 kick holdoff code rail vk vdd 0 kick_plate
xu3_5 kick holdoff code rail vk vdd 0 kick_plate
xu3_6 kick holdoff code rail vk vdd 0 kick_plate
xu3_7 kick holdoff code rail vk vdd 0 kick_plate

* loop break
lbreak vk vks 1e9
cinject inject vks 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
let pm_worst = 1000

* ---- standby
alterparam boost = 0
reset
op
let vk_standby = v(vk)
echo "vk_standby_v = $&vk_standby"
ac dec 40 1 1e9
let gain = -v(vk)/v(vks)
let mag = abs(gain)
let phase = 180/pi*cph(gain)
meas ac ugf_standby when mag=1 fall=1
meas ac phase_standby find phase when mag=1 fall=1
meas ac gain_dc_standby find mag at=1
let pm_standby = 180 + phase_standby
let ugf_standby_hz = ugf_standby
echo "phase_margin_standby_deg = $&pm_standby"
echo "ugf_standby_hz = $&ugf_standby_hz"
if pm_standby < pm_worst
  let pm_worst = pm_standby
end

* ---- boosted
alterparam boost = 1
reset
op
ac dec 40 1 1e9
let gain = -v(vk)/v(vks)
let mag = abs(gain)
let phase = 180/pi*cph(gain)
meas ac ugf_boost when mag=1 fall=1
meas ac phase_boost find phase when mag=1 fall=1
meas ac gain_dc_boost find mag at=1
let pm_boost = 180 + phase_boost
let ugf_boost_hz = ugf_boost
echo "phase_margin_boost_deg = $&pm_boost"
echo "ugf_boost_hz = $&ugf_boost_hz"
if pm_boost < pm_worst
  let pm_worst = pm_boost
end

echo "phase_margin_deg = $&pm_worst"
.endc
.end
