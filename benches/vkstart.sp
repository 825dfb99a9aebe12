* vkstart.sp   power-up of the plate reference and VK from VDD at 0 V
* ==============================================================================
* VDD ramps from 0 V in 10 us through 1 ohm and holds for 3 ms. started is 1 when
* VREF and VK end within 2% of their settled level (the mean of the last 200 us),
* VREF is above 0.3 V, READY is high at the end and both settled before 2.5 ms;
* time_us is the last time either crossed the edge of its 2% band.
* ==============================================================================
.include $ROOT/spice/kick.spice

.param ramp = 10u
vdd vsup 0 pwl(0 0 {ramp} {vdd})
rsup vsup vdd 1
vkick kk 0 0
rkick kk kick 200
vhold hh 0 0
rhold hh holdoff 200
rcode code 0 200
xk kick holdoff code code code code rail ready vdd 0 kick

.control
set num_threads=1
* ---- ramp from 0 V
tran 50n 3m 0 2u
meas tran vref_end avg v(xk.vref) from=2.8m to=3m
meas tran vk_end avg v(xk.vk) from=2.8m to=3m
meas tran ready_end find v(ready) at=2.99m
let rlo = 0.98*vref_end
let rhi = 1.02*vref_end
let klo = 0.98*vk_end
let khi = 1.02*vk_end
* a band edge never crossed counts as time 0
let t_settle = 0
let vr = v(xk.vref)
let vkk = v(xk.vk)
let tt = time
let n = length(tt)
let k = 1
while k < n
  if (vr[k] - rlo)*(vr[k-1] - rlo) < 0 | (vr[k] - rhi)*(vr[k-1] - rhi) < 0 | (vkk[k] - klo)*(vkk[k-1] - klo) < 0 | (vkk[k] - khi)*(vkk[k-1] - khi) < 0
    let t_settle = tt[k]
  end
  let k = k + 1
end
let time_us = t_settle*1e6
meas tran vref_min_late min v(xk.vref) from=2.5m to=3m
meas tran vref_max_late max v(xk.vref) from=2.5m to=3m
let band = (vref_max_late - vref_min_late)/vref_end
let started = 0
if vref_end > 0.3
  if band < 0.02
    if ready_end > 0.5*v(vdd)[length(v(vdd))-1]
      if time_us < 2500
        let started = 1
      end
    end
  end
end
echo "vref_settled_v = $&vref_end"
echo "vk_settled_v = $&vk_end"
echo "time_us = $&time_us"
echo "started = $&started"
.endc
.end
