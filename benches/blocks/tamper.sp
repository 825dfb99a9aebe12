tamper block bench: one edge, second edge, 1 ns glitch, re-arm (tt, 1.2 V)
* ============================================================
* tamper.sp            tamper bench: erase sequence and T_E
* ============================================================
* ---- TAMPER events (rising edge, 50 %)
* A    5 ns      10 ns pulse: one whole erase; WLF3 falls 0.45 ns after it;
*                TRIM changes from 0101 to 1010 at 10 ns and must not pass
* D1  55 ns      WLF7 held high until 59 ns: KICK waits for it
* D2  70 ns      second edge during the erase: T_E restarts, no new BLCLR
* B  120 ns      1 ns glitch: one whole erase
* C1 151.6 ns    2 ns after B's HOLDOFF fell: a whole new T_E
* C2 192.3 ns    1.3 ns after C1's ERASE fell: a whole new erase
.include kit_tt.inc
.include ../../build/spice/inv.spice
.include ../../build/spice/invl.spice
.include ../../build/spice/inv2l.spice
.include ../../build/spice/inv4.spice
.include ../../build/spice/nand2.spice
.include ../../build/spice/nand3.spice
.include ../../build/spice/nand2l.spice
.include ../../build/spice/nand3l.spice
.include ../../build/spice/nor2.spice
.include ../../build/spice/nor2l.spice
.include ../../build/spice/nor2x.spice
.include ../../build/spice/nor2p.spice
.include ../../build/spice/lg_latchl.spice
.include ../../build/spice/lg_aoi21.spice
.include ../../build/spice/lg_dly.spice
.include ../../build/spice/lg_dlyl.spice
.include ../../build/spice/lg_tmr.spice
.include ../../build/spice/lg_rcd1.spice
.include ../../build/spice/lg_rcd2.spice
.include ../../build/spice/lg_rcd3.spice
.include ../../build/spice/lg_rcd8.spice
.include ../../build/spice/lg_hdr.spice
.include ../../build/spice/lg_ilk.spice
.include ../../spice/tamper.spice
.param vdd=1.2
vdd VDD 0 {vdd}
vss VSS 0 0
vddl VDDL 0 {vdd}
* ---- pins: PWL sources through 200 ohm, 100 ps edges
vtamper tamper_s 0 pwl(0 0 4.95n 0 5.05n 1.2 14.95n 1.2 15.05n 0 54.95n 0 55.05n 1.2 56.95n 1.2 57.05n 0 69.95n 0 70.05n 1.2 71.95n 1.2 72.05n 0 119.95n 0 120.05n 1.2 120.95n 1.2 121.05n 0 151.55n 0 151.65n 1.2 153.55n 1.2 153.65n 0 192.25n 0 192.35n 1.2 193.75n 1.2 193.85n 0)
rtamper tamper_s tamper 200
vtrim0 trim0_s 0 pwl(0 1.2 9.95n 1.2 10.05n 0)
rtrim0 trim0_s trim0 200
vtrim1 trim1_s 0 pwl(0 0 9.95n 0 10.05n 1.2)
rtrim1 trim1_s trim1 200
vtrim2 trim2_s 0 pwl(0 1.2 9.95n 1.2 10.05n 0)
rtrim2 trim2_s trim2 200
vtrim3 trim3_s 0 pwl(0 0 9.95n 0 10.05n 1.2)
rtrim3 trim3_s trim3 200
* V_K ready throughout
vrdy rdy_s 0 {vdd}
rrdy rdy_s rdy 200
* ---- far-end wordlines: WLF3 high (a read in progress) until 0.45 ns after edge A
vwl3 wlf3_s 0 pwl(0 0 3.95n 0 4.05n 1.2 5.3n 1.2 5.6n 0)
rwl3 wlf3_s wlf3 200
xcwl3 wlf3 VSS cap_cmim w=3e-6 l=3e-6 m=1
* ---- WLF7 stuck high until 4 ns after edge D1: KICK must wait for it
vwl7 wlf7_s 0 pwl(0 0 49.95n 0 50.05n 1.2 58.85n 1.2 59.15n 0)
rwl7 wlf7_s wlf7 200
xcwl7 wlf7 VSS cap_cmim w=3e-6 l=3e-6 m=1
* other far-end wordlines held low by their drivers
rwl0 wlf0 VSS 200
rwl1 wlf1 VSS 200
rwl2 wlf2 VSS 200
rwl4 wlf4 VSS 200
rwl5 wlf5 VSS 200
rwl6 wlf6 VSS 200
rwl8 wlf8 VSS 200
rwl9 wlf9 VSS 200
rwl10 wlf10 VSS 200
rwl11 wlf11 VSS 200
rwl12 wlf12 VSS 200
rwl13 wlf13 VSS 200
rwl14 wlf14 VSS 200
rwl15 wlf15 VSS 200
* ---- sensed bitline pair: 100 fF, precharge PMOS off in erase, clamp NMOS on BLCLR
xcbls bls VSS cap_cmim w=8.2e-6 l=8.2e-6 m=1
xpbls bls erase VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnbls bls blclr VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xcblbs blbs VSS cap_cmim w=8.2e-6 l=8.2e-6 m=1
xpblbs blbs erase VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnblbs blbs blclr VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdut tamper trim0 trim1 trim2 trim3 wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7 wlf8 wlf9 wlf10 wlf11 wlf12 wlf13 wlf14 wlf15 bls blbs erase busy blclr kick holdoff t0 t1 t2 t3 rdy VDD VSS tamper
* ---- loads: next stages, on their own supply so that i(vdd) is the block's
* ERASE: ctrl input, 8 SA clears, welldrv tie PMOS (20 um)
xlen VSS erase VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xlep VDDL erase VDDL VDDL sg13_lv_pmos w=28u l=0.13u ng=8 m=1
* BUSY: pin and wire, 20 fF, one gate
xcbusy busy VSS cap_cmim w=3.65e-6 l=3.65e-6 m=1
xlbn VSS busy VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* BLCLR: 16 precharge cells, two 1 um clamp NMOS each
xlbc VSS blclr VSS VSS sg13_lv_nmos w=30u l=0.13u ng=10 m=1
xcblc blclr VSS cap_cmim w=4e-6 l=4e-6 m=1
* HOLDOFF, KICK: kick block and welldrv inputs
xlhn VSS holdoff VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xlhp VDDL holdoff VDDL VDDL sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xlkn VSS kick VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xlkp VDDL kick VDDL VDDL sg13_lv_pmos w=8u l=0.13u ng=4 m=1
* T0..T3: plate driver inputs
xlt0n VSS t0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xlt0p VDDL t0 VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xlt1n VSS t1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xlt1p VDDL t1 VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xlt2n VSS t2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xlt2p VDDL t2 VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xlt3n VSS t3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xlt3p VDDL t3 VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* ---- start idle: no erase pending
.ic v(xdut.rst)=0 v(xdut.era)=0 v(xdut.ho)=0
.save v(tamper) v(erase) v(busy) v(blclr) v(kick) v(holdoff) v(bls) v(blbs) v(wlf3) v(wlf7) v(t0) v(t1) v(t2) v(t3) i(vdd) v(xdut.xt1.vt) v(xdut.vg)
.control
set num_threads=1
tran 10p 260n
meas tran a_erase_rise trig v(tamper) val=0.6 rise=1 targ v(erase) val=0.6 rise=1
meas tran a_busy_rise trig v(tamper) val=0.6 rise=1 targ v(busy) val=0.6 rise=1
meas tran a_holdoff_rise trig v(tamper) val=0.6 rise=1 targ v(holdoff) val=0.6 rise=1
meas tran a_blclr_rise trig v(tamper) val=0.6 rise=1 targ v(blclr) val=0.6 rise=1
meas tran a_blclr_fall trig v(tamper) val=0.6 rise=1 targ v(blclr) val=0.6 fall=1
meas tran a_bls_below_0v2 trig v(tamper) val=0.6 rise=1 targ v(bls) val=0.2 fall=1
meas tran a_kick_rise trig v(tamper) val=0.6 rise=1 targ v(kick) val=0.6 rise=1
meas tran a_t_e trig v(tamper) val=0.6 rise=1 targ v(holdoff) val=0.6 fall=1
meas tran a_kick_fall trig v(tamper) val=0.6 rise=1 targ v(kick) val=0.6 fall=1
meas tran a_erase_fall trig v(tamper) val=0.6 rise=1 targ v(erase) val=0.6 fall=1
meas tran a_busy_fall trig v(tamper) val=0.6 rise=1 targ v(busy) val=0.6 fall=1
meas tran a_t0 find v(t0) at=30n
meas tran a_t1 find v(t1) at=30n
meas tran a_t2 find v(t2) at=30n
meas tran a_t3 find v(t3) at=30n
meas tran d_kick_rise trig v(tamper) val=0.6 rise=2 targ v(kick) val=0.6 rise=2
meas tran d_kick_after_wlf7_fall trig v(wlf7) val=0.6 fall=1 targ v(kick) val=0.6 rise=2
meas tran d_t_e_from_second trig v(tamper) val=0.6 rise=3 targ v(holdoff) val=0.6 fall=2
meas tran d_kick_fall trig v(tamper) val=0.6 rise=3 targ v(kick) val=0.6 fall=2
meas tran d_erase_fall trig v(tamper) val=0.6 rise=3 targ v(erase) val=0.6 fall=2
meas tran d_holdoff_min min v(holdoff) from=56n to=90n
meas tran d_kick_min min v(kick) from=65n to=90n
meas tran d_blclr_max_second max v(blclr) from=70n to=80n
meas tran d_t0 find v(t0) at=80n
meas tran d_t1 find v(t1) at=80n
meas tran b_erase_rise trig v(tamper) val=0.6 rise=4 targ v(erase) val=0.6 rise=3
meas tran b_kick_rise trig v(tamper) val=0.6 rise=4 targ v(kick) val=0.6 rise=3
meas tran b_t_e trig v(tamper) val=0.6 rise=4 targ v(holdoff) val=0.6 fall=3
meas tran b_kick_fall trig v(tamper) val=0.6 rise=4 targ v(kick) val=0.6 fall=3
meas tran c1_gap_after_holdoff_fall trig v(holdoff) val=0.6 fall=3 targ v(tamper) val=0.6 rise=5
meas tran c1_holdoff_rise trig v(tamper) val=0.6 rise=5 targ v(holdoff) val=0.6 rise=4
meas tran c1_kick_rise trig v(tamper) val=0.6 rise=5 targ v(kick) val=0.6 rise=4
meas tran c1_t_e trig v(tamper) val=0.6 rise=5 targ v(holdoff) val=0.6 fall=4
meas tran c1_erase_fall trig v(tamper) val=0.6 rise=5 targ v(erase) val=0.6 fall=3
meas tran c1_erase_min min v(erase) from=150n to=190n
meas tran c2_gap_after_erase_fall trig v(erase) val=0.6 fall=3 targ v(tamper) val=0.6 rise=6
meas tran c2_erase_rise trig v(tamper) val=0.6 rise=6 targ v(erase) val=0.6 rise=4
meas tran c2_blclr_rise trig v(tamper) val=0.6 rise=6 targ v(blclr) val=0.6 rise=4
meas tran c2_kick_rise trig v(tamper) val=0.6 rise=6 targ v(kick) val=0.6 rise=5
meas tran c2_t_e trig v(tamper) val=0.6 rise=6 targ v(holdoff) val=0.6 fall=5
meas tran c2_erase_fall trig v(tamper) val=0.6 rise=6 targ v(erase) val=0.6 fall=4
meas tran i_idle avg i(vdd) from=1n to=4.5n
meas tran i_after avg i(vdd) from=250n to=260n
let a_kick_after_holdoff = a_kick_rise - a_holdoff_rise
let c1_kick_after_holdoff = c1_kick_rise - c1_holdoff_rise
let a_kick_fall_after_holdoff = a_kick_fall - a_t_e
let a_erase_fall_after_kick = a_erase_fall - a_kick_fall
let a_blclr_width = a_blclr_fall - a_blclr_rise
let b_kick_fall_after_holdoff = b_kick_fall - b_t_e
let i_idle_na = -i_idle * 1e9
let i_after_na = -i_after * 1e9
echo ---- tamper figures (s, V, A)
print a_erase_rise
print a_busy_rise
print a_holdoff_rise
print a_blclr_rise
print a_blclr_fall
print a_bls_below_0v2
print a_kick_rise
print a_t_e
print a_kick_fall
print a_erase_fall
print a_busy_fall
print a_t0
print a_t1
print a_t2
print a_t3
print d_kick_rise
print d_kick_after_wlf7_fall
print d_t_e_from_second
print d_kick_fall
print d_erase_fall
print d_holdoff_min
print d_kick_min
print d_blclr_max_second
print d_t0
print d_t1
print b_erase_rise
print b_kick_rise
print b_t_e
print b_kick_fall
print c1_gap_after_holdoff_fall
print c1_holdoff_rise
print c1_kick_rise
print c1_t_e
print c1_erase_fall
print c1_erase_min
print c2_gap_after_erase_fall
print c2_erase_rise
print c2_blclr_rise
print c2_kick_rise
print c2_t_e
print c2_erase_fall
print i_idle
print i_after
print a_kick_after_holdoff
print c1_kick_after_holdoff
print a_kick_fall_after_holdoff
print a_erase_fall_after_kick
print a_blclr_width
print b_kick_fall_after_holdoff
print i_idle_na
print i_after_na
.endc
.end
