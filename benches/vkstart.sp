vkstart: power-up of the plate reference and VK from VDD at 0 V
* ==============================================================================
* vkstart.sp           start-up of the kick block
* ==============================================================================
* VDD ramps from 0 V to the corner's supply from 1 us to 101 us through 10 ohm
* of supply source resistance and holds to 4 ms; the pins are held low through
* 200 ohm.
* The settled level is the mean of the last 200 us. start_us is the last time
* VREF or VK crossed the edge of its 2 % band about that level. started is 1
* when both settled by 3 ms, stay in their band over the last 1 ms, lie above
* 0.5 V (the zero-current state would settle too) and VK is within 2 % of VREF.
.include $ROOT/spice/kick.spice

* reltol 1e-4 and abstol 1e-13: the core and the OTA run on 1-5 nA, so the
* default abstol of 1 pA is a large part of a branch current. With the defaults
* the cold ramps stopped on a too small timestep near 0.45 V of supply (tt, ss
* and fs), and the spot they stopped at moved with any change of the deck.
.option reltol=1e-4 abstol=1e-13 chgtol=1e-16 method=trap

* ---- supply and pins ------------------------------------------------------------
* supply node with the macro's own decoupling
vsup sup 0 pwl(0 0 1u 0 101u {vdd})
rsup sup vdd 10
csup vdd 0 100p
vkick skick 0 0
rkick skick kick 200
vhold shold 0 0
rhold shold holdoff 200
vcode scode 0 0
rcode scode code 200

xk kick holdoff code code code code rail rdy vdd 0 kick

.control
set num_threads=1
save v(xk.vref) v(xk.vk) v(vdd)
* Trapezoidal integration with a 0.5 us step limit. Two events switch fast
* inside the slow ramp: at fs_cold the boost chain of the reference (X, BN0,
* BOOSTN, BOOST) as VDD passes about 0.5 V, BOOST at about 30 mV/ns; at
* sf_cold the ready detector's timer node Z through its inverter at 153 us.
* Taken from a step of 0.5 to 2 us, Newton converged at no smaller step:
* gear stopped at fs_cold with a 2 or 1 us limit and at sf_cold with 0.5 us,
* trapezoidal integration with 2 us at tt, sf_cold and fs_cold; with 0.5 us
* it ran through at every corner (design notes, section 22).
tran 100n 4m 0 0.5u

* ---- settled levels and bands
meas tran vref_end avg v(xk.vref) from=3.8m to=4m
meas tran vk_end avg v(xk.vk) from=3.8m to=4m
meas tran vref_lo min v(xk.vref) from=3m to=4m
meas tran vref_hi max v(xk.vref) from=3m to=4m
meas tran vk_lo min v(xk.vk) from=3m to=4m
meas tran vk_hi max v(xk.vk) from=3m to=4m
let rlo = 0.98*vref_end
let rhi = 1.02*vref_end
let klo = 0.98*vk_end
let khi = 1.02*vk_end

* ---- last time either left its band
let t_settle = 0
let vr = v(xk.vref)
let vkk = v(xk.vk)
let tt = time
let n = length(tt)
let k = 1
while k lt n
  if (vr[k] - rlo)*(vr[k-1] - rlo) lt 0 | (vr[k] - rhi)*(vr[k-1] - rhi) lt 0 | (vkk[k] - klo)*(vkk[k-1] - klo) lt 0 | (vkk[k] - khi)*(vkk[k-1] - khi) lt 0
    let t_settle = tt[k]
  end
  let k = k + 1
end
let start_us = t_settle*1e6

* ---- verdict
let started = 0
let inband = (vref_lo gt rlo) & (vref_hi lt rhi) & (vk_lo gt klo) & (vk_hi lt khi)
let level = (vref_end gt 0.5) & (vk_end gt 0.5) & (abs(vk_end - vref_end) lt 0.02*vref_end)
if inband & level & (start_us lt 3000)
  let started = 1
end
echo "vref_settled_v = $&vref_end"
echo "vk_settled_v = $&vk_end"
echo "start_us = $&start_us"
echo "started = $&started"
.endc
.end
