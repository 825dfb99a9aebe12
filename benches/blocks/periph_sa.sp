periph_sa: StrongARM sense amplifier on a 50 mV split, at tt
* ============================================================
* periph_sa.sp         Sense amplifier resolution and erase bench
* ============================================================
.include kit_tt.inc
.include ../../build/spice/sa.spice
.param vdd=1.2 dv=0.05
.option method=gear reltol=1e-4
VDD VDD 0 {vdd}
VSS VSS 0 0
* DL/DLB float as on a selected bitline: 16 cells, wire, colmux, DL wire (about 20 fF)
CDL DL 0 20f
CDLB DLB 0 20f
* Q pin load
CQ Q 0 10f
XSA DL DLB SAE ERASE Q VDD VSS sa
* controls through 200 ohm, 100 ps edges: SAE at 0.5 ns; ERASE at 1.0 ns with SAE
* still high; a second SAE at 2.0 ns while ERASE holds; ERASE low at 3.0 ns
VSAE SAE_S 0 PWL(0 0 0.5n 0 0.6n {vdd} 1.5n {vdd} 1.6n 0 2.0n 0 2.1n {vdd} 2.6n {vdd} 2.7n 0)
RSAE SAE_S SAE 200
VER ER_S 0 PWL(0 0 1.0n 0 1.1n {vdd} 3.0n {vdd} 3.1n 0)
RER ER_S ERASE 200
* DL - DLB = dv on the floating lines; the latch starts opposite to the expected Q
.ic v(dl)={dv > 0 ? vdd : vdd + dv} v(dlb)={dv > 0 ? vdd - dv : vdd}
.ic v(q)={dv > 0 ? 0 : vdd} v(xsa.qb)={dv > 0 ? vdd : 0}
.save v(sae) v(erase) v(q)
.tran 2p 3.5n
.control
set num_threads=1
set tag = "1v20"
foreach vv 1.2 1.08
  let vh = $vv/2
  * DL above DLB: Q = 1, then ERASE clears it and blocks the second SAE
  alterparam vdd=$vv
  alterparam dv=0.05
  reset
  run
  meas tran t_sa_q1 trig v(sae) val=$&vh rise=1 targ v(q) val=$&vh rise=1
  meas tran q_after_sae1 find v(q) at=1.0n
  meas tran t_erase_q trig v(erase) val=$&vh rise=1 targ v(q) val=$&vh fall=1
  meas tran q_max_blocked max v(q) from=2.0n to=3.5n
  set r1 = $&t_sa_q1
  set r2 = $&q_after_sae1
  set r3 = $&t_erase_q
  set r4 = $&q_max_blocked
  * DLB above DL: Q = 0
  alterparam dv=-0.05
  reset
  run
  meas tran t_sa_q0 trig v(sae) val=$&vh rise=1 targ v(q) val=$&vh fall=1
  meas tran q_after_sae0 find v(q) at=1.0n
  echo "--- figures at $tag"
  echo "t_sa_q1_50mv_$tag = $r1"
  echo "t_sa_q0_50mv_$tag = $&t_sa_q0"
  echo "q_after_sae1_$tag = $r2"
  echo "q_after_sae0_$tag = $&q_after_sae0"
  echo "t_erase_q_$tag = $r3"
  echo "q_max_blocked_$tag = $r4"
  set tag = "1v08"
end
.endc
.end
