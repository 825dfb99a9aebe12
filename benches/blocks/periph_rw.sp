periph_rw: one column pair, precharge, write, read, erase at tt
* ============================================================
* periph_rw.sp          Column pair read/write/erase bench at tt
* ============================================================
.include kit_tt.inc
.include ../../build/spice/precharge.spice
.include ../../build/spice/colmux.spice
.include ../../build/spice/wdrv.spice
.include ../../build/spice/sa.spice
.include ../../build/spice/wldrv.spice
.include ../../build/spice/bitcell.spice
.param vdd=1.2
.option method=gear reltol=1e-4
VDD VDD 0 {vdd}
VSS VSS 0 0
VNWE NWE 0 {vdd}
VRAIL RAIL 0 0
* ---- column pair: 16 cells a column, row 3 accessed, other rows held off
XC0_0 BL0 BLB0 WLOFF NWE RAIL VDD VSS bitcell
XC0_1 BL0 BLB0 WLOFF NWE RAIL VDD VSS bitcell
XC0_2 BL0 BLB0 WLOFF NWE RAIL VDD VSS bitcell
XC0_3 BL0 BLB0 WL3 NWE RAIL VDD VSS bitcell
XC0_4 BL0 BLB0 WLOFF NWE RAIL VDD VSS bitcell
XC0_5 BL0 BLB0 WLOFF NWE RAIL VDD VSS bitcell
XC0_6 BL0 BLB0 WLOFF NWE RAIL VDD VSS bitcell
XC0_7 BL0 BLB0 WLOFF NWE RAIL VDD VSS bitcell
XC0_8 BL0 BLB0 WLOFF NWE RAIL VDD VSS bitcell
XC0_9 BL0 BLB0 WLOFF NWE RAIL VDD VSS bitcell
XC0_10 BL0 BLB0 WLOFF NWE RAIL VDD VSS bitcell
XC0_11 BL0 BLB0 WLOFF NWE RAIL VDD VSS bitcell
XC0_12 BL0 BLB0 WLOFF NWE RAIL VDD VSS bitcell
XC0_13 BL0 BLB0 WLOFF NWE RAIL VDD VSS bitcell
XC0_14 BL0 BLB0 WLOFF NWE RAIL VDD VSS bitcell
XC0_15 BL0 BLB0 WLOFF NWE RAIL VDD VSS bitcell
XC1_0 BL1 BLB1 WLOFF NWE RAIL VDD VSS bitcell
XC1_1 BL1 BLB1 WLOFF NWE RAIL VDD VSS bitcell
XC1_2 BL1 BLB1 WLOFF NWE RAIL VDD VSS bitcell
XC1_3 BL1 BLB1 WL3 NWE RAIL VDD VSS bitcell
XC1_4 BL1 BLB1 WLOFF NWE RAIL VDD VSS bitcell
XC1_5 BL1 BLB1 WLOFF NWE RAIL VDD VSS bitcell
XC1_6 BL1 BLB1 WLOFF NWE RAIL VDD VSS bitcell
XC1_7 BL1 BLB1 WLOFF NWE RAIL VDD VSS bitcell
XC1_8 BL1 BLB1 WLOFF NWE RAIL VDD VSS bitcell
XC1_9 BL1 BLB1 WLOFF NWE RAIL VDD VSS bitcell
XC1_10 BL1 BLB1 WLOFF NWE RAIL VDD VSS bitcell
XC1_11 BL1 BLB1 WLOFF NWE RAIL VDD VSS bitcell
XC1_12 BL1 BLB1 WLOFF NWE RAIL VDD VSS bitcell
XC1_13 BL1 BLB1 WLOFF NWE RAIL VDD VSS bitcell
XC1_14 BL1 BLB1 WLOFF NWE RAIL VDD VSS bitcell
XC1_15 BL1 BLB1 WLOFF NWE RAIL VDD VSS bitcell
VWLOFF WLOFF 0 0
* bitline wire as in array.py (16 x 0.2 fF); DL/DLB wire 3 fF; WL3: 14 more cells (28 pass gates,
* about 0.4 fF each) and 16 x 0.35 fF wire
CWBL0 BL0 0 3.2f
CWBLB0 BLB0 0 3.2f
CWBL1 BL1 0 3.2f
CWBLB1 BLB1 0 3.2f
CWDL DL 0 3f
CWDLB DLB 0 3f
CQ Q 0 10f
CWL3 WL3 0 17f
* ---- periphery
XPC0 BL0 BLB0 PRE_N BLCLR VDD VSS precharge
XPC1 BL1 BLB1 PRE_N BLCLR VDD VSS precharge
XMUX BL0 BLB0 BL1 BLB1 SEL0 SEL1 DL DLB PRE_N VDD VSS colmux
XWD D WE DL DLB VDD VSS wdrv
XSA DL DLB SAE ERASE Q VDD VSS sa
XWLD VDD VDD WLEN WL3 VDD VSS wldrv
* ---- controls: PWL through 200 ohm, 100 ps edges (times in ns)
* 0-1 ERASE (Q cleared), 0-1.5 BLCLR (bitlines at 0); PRE_N low at 2 (precharge from 0 V)
* 5 read row 3 col 0 (1) | 10 write 0 | 15 read (0) | 20 write 1 | 25 read (1)
* 30 read row 3 col 1 (0) | 35 read col 0 (1) | 40.5 ERASE pulse clears Q
* 44.5-50 ERASE high through a read at 45 (Q must stay 0) | 50.5-52.5 BLCLR
* each cycle: PRE_N high at t, WLEN t+0.2..t+1.7 (WL 50% at t+0.37), SAE rises at t+0.45
VPRE_N PRE_N_S 0 PWL(0 {vdd} 2n {vdd} 2.1n {0} 5n {0} 5.1n {vdd} 7.2n {vdd} 7.3n {0} 10n {0} 10.1n {vdd} 12.2n {vdd} 12.3n {0} 15n {0} 15.1n {vdd} 17.2n {vdd} 17.3n {0} 20n {0} 20.1n {vdd} 22.2n {vdd} 22.3n {0} 25n {0} 25.1n {vdd} 27.2n {vdd} 27.3n {0} 30n {0} 30.1n {vdd} 32.2n {vdd} 32.3n {0} 35n {0} 35.1n {vdd} 37.2n {vdd} 37.3n {0} 45n {0} 45.1n {vdd})
RPRE_N PRE_N_S PRE_N 200
VWLEN WLEN_S 0 PWL(0 {0} 5.2n {0} 5.3n {vdd} 6.7n {vdd} 6.8n {0} 10.2n {0} 10.3n {vdd} 11.7n {vdd} 11.8n {0} 15.2n {0} 15.3n {vdd} 16.7n {vdd} 16.8n {0} 20.2n {0} 20.3n {vdd} 21.7n {vdd} 21.8n {0} 25.2n {0} 25.3n {vdd} 26.7n {vdd} 26.8n {0} 30.2n {0} 30.3n {vdd} 31.7n {vdd} 31.8n {0} 35.2n {0} 35.3n {vdd} 36.7n {vdd} 36.8n {0} 45.2n {0} 45.3n {vdd} 46.7n {vdd} 46.8n {0})
RWLEN WLEN_S WLEN 200
VWE WE_S 0 PWL(0 {0} 10.2n {0} 10.3n {vdd} 11.7n {vdd} 11.8n {0} 20.2n {0} 20.3n {vdd} 21.7n {vdd} 21.8n {0})
RWE WE_S WE 200
VSAE SAE_S 0 PWL(0 {0} 5.45n {0} 5.55n {vdd} 6.7n {vdd} 6.8n {0} 15.45n {0} 15.55n {vdd} 16.7n {vdd} 16.8n {0} 25.45n {0} 25.55n {vdd} 26.7n {vdd} 26.8n {0} 30.45n {0} 30.55n {vdd} 31.7n {vdd} 31.8n {0} 35.45n {0} 35.55n {vdd} 36.7n {vdd} 36.8n {0} 45.45n {0} 45.55n {vdd} 46.7n {vdd} 46.8n {0})
RSAE SAE_S SAE 200
VD D_S 0 PWL(0 {0} 19.5n {0} 19.6n {vdd})
RD D_S D 200
VSEL0 SEL0_S 0 PWL(0 {0} 1n {0} 1.1n {vdd} 29.5n {vdd} 29.6n {0} 34.5n {0} 34.6n {vdd})
RSEL0 SEL0_S SEL0 200
VSEL1 SEL1_S 0 PWL(0 {0} 29.5n {0} 29.6n {vdd} 34.5n {vdd} 34.6n {0})
RSEL1 SEL1_S SEL1 200
VERASE ERASE_S 0 PWL(0 {vdd} 1n {vdd} 1.1n {0} 40.5n {0} 40.6n {vdd} 41.5n {vdd} 41.6n {0} 44.5n {0} 44.6n {vdd} 50n {vdd} 50.1n {0})
RERASE ERASE_S ERASE 200
VBLCLR BLCLR_S 0 PWL(0 {vdd} 1.5n {vdd} 1.6n {0} 50.5n {0} 50.6n {vdd} 52.5n {vdd} 52.6n {0})
RBLCLR BLCLR_S BLCLR 200
* ---- initial state: checkerboard, cell (3,0) = 1, cell (3,1) = 0
.ic v(xc0_0.q)={0} v(xc0_0.qb)={vdd} v(xc0_1.q)={vdd} v(xc0_1.qb)={0} v(xc0_2.q)={0} v(xc0_2.qb)={vdd} v(xc0_3.q)={vdd} v(xc0_3.qb)={0}
.ic v(xc0_4.q)={0} v(xc0_4.qb)={vdd} v(xc0_5.q)={vdd} v(xc0_5.qb)={0} v(xc0_6.q)={0} v(xc0_6.qb)={vdd} v(xc0_7.q)={vdd} v(xc0_7.qb)={0}
.ic v(xc0_8.q)={0} v(xc0_8.qb)={vdd} v(xc0_9.q)={vdd} v(xc0_9.qb)={0} v(xc0_10.q)={0} v(xc0_10.qb)={vdd} v(xc0_11.q)={vdd} v(xc0_11.qb)={0}
.ic v(xc0_12.q)={0} v(xc0_12.qb)={vdd} v(xc0_13.q)={vdd} v(xc0_13.qb)={0} v(xc0_14.q)={0} v(xc0_14.qb)={vdd} v(xc0_15.q)={vdd} v(xc0_15.qb)={0}
.ic v(xc1_0.q)={vdd} v(xc1_0.qb)={0} v(xc1_1.q)={0} v(xc1_1.qb)={vdd} v(xc1_2.q)={vdd} v(xc1_2.qb)={0} v(xc1_3.q)={0} v(xc1_3.qb)={vdd}
.ic v(xc1_4.q)={vdd} v(xc1_4.qb)={0} v(xc1_5.q)={0} v(xc1_5.qb)={vdd} v(xc1_6.q)={vdd} v(xc1_6.qb)={0} v(xc1_7.q)={0} v(xc1_7.qb)={vdd}
.ic v(xc1_8.q)={vdd} v(xc1_8.qb)={0} v(xc1_9.q)={0} v(xc1_9.qb)={vdd} v(xc1_10.q)={vdd} v(xc1_10.qb)={0} v(xc1_11.q)={0} v(xc1_11.qb)={vdd}
.ic v(xc1_12.q)={vdd} v(xc1_12.qb)={0} v(xc1_13.q)={0} v(xc1_13.qb)={vdd} v(xc1_14.q)={vdd} v(xc1_14.qb)={0} v(xc1_15.q)={0} v(xc1_15.qb)={vdd}
.ic v(bl0)=0 v(blb0)=0 v(bl1)=0 v(blb1)=0 v(dl)=0 v(dlb)=0
.save v(pre_n) v(blclr) v(wl3) v(we) v(sae) v(erase) v(q) v(bl0) v(blb0) v(bl1) v(blb1) v(dl) v(dlb) v(xc0_3.q) v(xc0_3.qb) v(xc1_3.q) v(xc1_3.qb)
.tran 10p 55n
.control
set num_threads=1
set tag = "1v20"
foreach vv 1.2 1.08
  alterparam vdd=$vv
  let vsup = $vv
  reset
  run
  let vh = vsup/2
  let vp = vsup - 0.01
  * precharge from 0 V (bitlines cleared): PRE_N 50% to VDD-10 mV
  meas tran t_pre_bl trig v(pre_n) val=$&vh fall=1 targ v(bl0) val=$&vp rise=1
  meas tran t_pre_dl trig v(pre_n) val=$&vh fall=1 targ v(dl) val=$&vp rise=1
  * precharge after the write of 0 (BL0 and DL from 0 V)
  meas tran t_pre_bl_w trig v(pre_n) val=$&vh fall=3 targ v(bl0) val=$&vp td=12.2n rise=1
  meas tran t_pre_dl_w trig v(pre_n) val=$&vh fall=3 targ v(dl) val=$&vp td=12.2n rise=1
  * writes: WL 50% to the cell's Q = QB crossing
  let dq0 = v(xc0_3.q) - v(xc0_3.qb)
  meas tran t_flip_w0 trig v(wl3) val=$&vh rise=2 targ dq0 val=0 fall=1
  meas tran t_flip_w1 trig v(wl3) val=$&vh rise=4 targ dq0 val=0 rise=1
  * reads: WL 50% to Q 50%, SAE 50% to Q 50%, DL - DLB at SAE 50%
  meas tran t_rd1 trig v(wl3) val=$&vh rise=1 targ v(q) val=$&vh rise=1
  meas tran t_rd0 trig v(wl3) val=$&vh rise=3 targ v(q) val=$&vh fall=1
  meas tran t_rd1_after_w1 trig v(wl3) val=$&vh rise=5 targ v(q) val=$&vh rise=2
  meas tran t_rd0_col1 trig v(wl3) val=$&vh rise=6 targ v(q) val=$&vh fall=2
  meas tran t_sa_rd1 trig v(sae) val=$&vh rise=1 targ v(q) val=$&vh rise=1
  meas tran t_sa_rd0 trig v(sae) val=$&vh rise=2 targ v(q) val=$&vh fall=1
  let dsp = v(dl) - v(dlb)
  meas tran split_rd1 find dsp when v(sae)=$&vh rise=1
  meas tran split_rd0 find dsp when v(sae)=$&vh rise=2
  meas tran split_rd0_col1 find dsp when v(sae)=$&vh rise=4
  meas tran t_split80_rd1 trig v(wl3) val=$&vh rise=1 targ dsp val=0.08 rise=1
  meas tran t_split80_rd0 trig v(wl3) val=$&vh rise=3 targ dsp val=-0.08 td=15n fall=1
  * erase: ERASE 50% to Q 50%; Q held low through a read while ERASE is high
  meas tran t_erase_q trig v(erase) val=$&vh rise=1 targ v(q) val=$&vh fall=3
  meas tran q_max_blocked max v(q) from=45n to=50n
  * BLCLR: BLCLR 50% to BL0 below 0.1 V
  meas tran t_blclr trig v(blclr) val=$&vh rise=1 targ v(bl0) val=0.1 td=50.5n fall=1
  echo "--- figures at $tag"
  echo "t_pre_bl_$tag = $&t_pre_bl"
  echo "t_pre_dl_$tag = $&t_pre_dl"
  echo "t_pre_bl_w_$tag = $&t_pre_bl_w"
  echo "t_pre_dl_w_$tag = $&t_pre_dl_w"
  echo "t_flip_w0_$tag = $&t_flip_w0"
  echo "t_flip_w1_$tag = $&t_flip_w1"
  echo "t_rd1_$tag = $&t_rd1"
  echo "t_rd0_$tag = $&t_rd0"
  echo "t_rd1_after_w1_$tag = $&t_rd1_after_w1"
  echo "t_rd0_col1_$tag = $&t_rd0_col1"
  echo "t_sa_rd1_$tag = $&t_sa_rd1"
  echo "t_sa_rd0_$tag = $&t_sa_rd0"
  echo "split_rd1_$tag = $&split_rd1"
  echo "split_rd0_$tag = $&split_rd0"
  echo "split_rd0_col1_$tag = $&split_rd0_col1"
  echo "t_split80_rd1_$tag = $&t_split80_rd1"
  echo "t_split80_rd0_$tag = $&t_split80_rd0"
  echo "t_erase_q_$tag = $&t_erase_q"
  echo "q_max_blocked_$tag = $&q_max_blocked"
  echo "t_blclr_$tag = $&t_blclr"
  set tag = "1v08"
end
.endc
.end
