* ============================================================
* kick_vk_body.inc     kick block in standby for the VK tables
* ============================================================
.include ../../build/spice/kick_plate.spice
.include ../../build/spice/kick_holder.spice
.include ../../build/spice/kick_vref.spice
.include ../../build/spice/kick_boost.spice
.include ../../build/spice/kick_ready.spice
.include ../../spice/kick.spice

.param vdd=1.2
vdd vdd 0 {vdd}
vkm vdd vddk 0
vkick kk 0 0
rkick kk kick 200
vhold hh 0 0
rhold hh holdoff 200
rt t 0 200
xk kick holdoff t t t t rail ready vddk 0 kick

.control
set num_threads=1
echo "columns: process vdd temp vk vref ready i_na"
compose vdds values 1.08 1.2 1.32
let iv = 0
while iv < 3
  let vv = vdds[iv]
  alterparam vdd = $&vv
  reset
  dc temp 125 -40 -5
  let ik = -i(vkm)*1e9
  let k = 0
  while k < length(v(xk.vk))
    let tv = 125 - 5*k
    let a = v(xk.vk)[k]
    let b = v(xk.vref)[k]
    let c = v(ready)[k]
    let d = ik[k]
    echo "row $process $&vv $&tv $&a $&b $&c $&d"
    let k = k + 3
  end
  let iv = iv + 1
end
.endc
