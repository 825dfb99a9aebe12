ctrl block bench: read, write, idle, ERASE mid-cycle, read after erase (tt, 1.2 V)
* ============================================================
* ctrl.sp              ctrl bench: cycle timing and erase
* ============================================================
* ---- sequence (inputs change at CLK fall, CLK rises at 5 ns steps)
* edge  time   CEN WEN A4..A0  D     expected
*  1     5 ns   0   1   00101   5A    read: row 2, SEL1
*  2    10 ns   0   0   10010   A5    write: row 9, SEL0, DR = A5
*  3    15 ns   1   1   11111   FF    idle: no cycle, registers keep
*  4    20 ns   0   1   01011   3C    read; ERASE 21.6-28 ns cuts it, clears all
*  5    25 ns   0   0   00110   0F    ignored: ERASE high
*  6    30 ns   0   1   11100   00    read after erase: row 14
*  7    35 ns   1   1   00000   00    idle; ERASE 37-39 ns in precharge
.include kit_tt.inc
.include ../../build/spice/inv.spice
.include ../../build/spice/invl.spice
.include ../../build/spice/inv2l.spice
.include ../../build/spice/inv4.spice
.include ../../build/spice/nand2.spice
.include ../../build/spice/nand3.spice
.include ../../build/spice/nor2.spice
.include ../../build/spice/nor3.spice
.include ../../build/spice/dffr.spice
.include ../../build/spice/lg_latch.spice
.include ../../build/spice/lg_dly.spice
.include ../../build/spice/lg_dlyl.spice
.include ../../build/spice/lg_aoi21.spice
.include ../../build/spice/dec_buf.spice
.include ../../build/spice/wldrv.spice
.include ../../build/spice/rcell.spice
.include ../../build/spice/precharge.spice
.include ../../build/spice/sae_drv.spice
.include ../../spice/ctrl.spice
.param vdd=1.2
vdd VDD 0 {vdd}
vss VSS 0 0
* ---- pins: PWL sources through 200 ohm, 100 ps edges
vcen cen_s 0 pwl(0 1.2 2.45n 1.2 2.55n 0 12.45n 0 12.55n 1.2 17.45n 1.2 17.55n 0 32.45n 0 32.55n 1.2)
rcen cen_s cen 200
vwen wen_s 0 pwl(0 0 2.45n 0 2.55n 1.2 7.45n 1.2 7.55n 0 12.45n 0 12.55n 1.2 22.45n 1.2 22.55n 0 27.45n 0 27.55n 1.2)
rwen wen_s wen 200
va0 a0_s 0 pwl(0 0 2.45n 0 2.55n 1.2 7.45n 1.2 7.55n 0 12.45n 0 12.55n 1.2 22.45n 1.2 22.55n 0)
ra0 a0_s a0 200
va1 a1_s 0 pwl(0 0 7.45n 0 7.55n 1.2 27.45n 1.2 27.55n 0)
ra1 a1_s a1 200
va2 a2_s 0 pwl(0 0 2.45n 0 2.55n 1.2 7.45n 1.2 7.55n 0 12.45n 0 12.55n 1.2 17.45n 1.2 17.55n 0 22.45n 0 22.55n 1.2 32.45n 1.2 32.55n 0)
ra2 a2_s a2 200
va3 a3_s 0 pwl(0 0 12.45n 0 12.55n 1.2 22.45n 1.2 22.55n 0 27.45n 0 27.55n 1.2 32.45n 1.2 32.55n 0)
ra3 a3_s a3 200
va4 a4_s 0 pwl(0 0 7.45n 0 7.55n 1.2 17.45n 1.2 17.55n 0 27.45n 0 27.55n 1.2 32.45n 1.2 32.55n 0)
ra4 a4_s a4 200
vd0 d0_s 0 pwl(0 0 7.45n 0 7.55n 1.2 17.45n 1.2 17.55n 0 22.45n 0 22.55n 1.2 27.45n 1.2 27.55n 0)
rd0 d0_s d0 200
vd1 d1_s 0 pwl(0 0 2.45n 0 2.55n 1.2 7.45n 1.2 7.55n 0 12.45n 0 12.55n 1.2 17.45n 1.2 17.55n 0 22.45n 0 22.55n 1.2 27.45n 1.2 27.55n 0)
rd1 d1_s d1 200
vd2 d2_s 0 pwl(0 0 7.45n 0 7.55n 1.2 27.45n 1.2 27.55n 0)
rd2 d2_s d2 200
vd3 d3_s 0 pwl(0 0 2.45n 0 2.55n 1.2 7.45n 1.2 7.55n 0 12.45n 0 12.55n 1.2 27.45n 1.2 27.55n 0)
rd3 d3_s d3 200
vd4 d4_s 0 pwl(0 0 2.45n 0 2.55n 1.2 7.45n 1.2 7.55n 0 12.45n 0 12.55n 1.2 22.45n 1.2 22.55n 0)
rd4 d4_s d4 200
vd5 d5_s 0 pwl(0 0 7.45n 0 7.55n 1.2 22.45n 1.2 22.55n 0)
rd5 d5_s d5 200
vd6 d6_s 0 pwl(0 0 2.45n 0 2.55n 1.2 7.45n 1.2 7.55n 0 12.45n 0 12.55n 1.2 17.45n 1.2 17.55n 0)
rd6 d6_s d6 200
vd7 d7_s 0 pwl(0 0 7.45n 0 7.55n 1.2 17.45n 1.2 17.55n 0)
rd7 d7_s d7 200
vclk clk_s 0 pwl(0 0 4.95n 0 5.05n 1.2 7.45n 1.2 7.55n 0 9.95n 0 10.05n 1.2 12.45n 1.2 12.55n 0 14.95n 0 15.05n 1.2 17.45n 1.2 17.55n 0 19.95n 0 20.05n 1.2 22.45n 1.2 22.55n 0 24.95n 0 25.05n 1.2 27.45n 1.2 27.55n 0 29.95n 0 30.05n 1.2 32.45n 1.2 32.55n 0 34.95n 0 35.05n 1.2 37.45n 1.2 37.55n 0)
rclk clk_s clk 200
verase erase_s 0 pwl(0 0 21.55n 0 21.65n 1.2 27.95n 1.2 28.05n 0 36.95n 0 37.05n 1.2 38.95n 1.2 39.05n 0)
rerase erase_s erase 200
xdut clk cen wen a0 erase rbl gck eb sel0 sel1 pre_n wlen sae we VDD VSS ctrl
xregs a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 gck eb ra0 ra1 ra2 ra3 dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 VDD VSS regs
* the replica column times SAE and the precharge
xrep wlen pre_n rbl VDD VSS replica
* ---- loads: gates of the next stages, plus wire
* PRE_N: 16 precharge cells, 3 PMOS of 1 um each
xlpre VDD pre_n VDD VDD sg13_lv_pmos w=48u l=0.13u ng=16 m=1
xcpre pre_n VSS cap_cmim w=4e-6 l=4e-6 m=1
* WLEN: 16 final decoder gates, 1 um n and p each
xlwn VSS wlen VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xlwp VDD wlen VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 m=1
xcwl wlen VSS cap_cmim w=4e-6 l=4e-6 m=1
* SAE: 8 StrongARM tails of 3 um, precharge and latch clocks
xlsn VSS sae VSS VSS sg13_lv_nmos w=26u l=0.13u ng=8 m=1
xlsp VDD sae VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4 m=1
xcsa sae VSS cap_cmim w=3e-6 l=3e-6 m=1
* WE: 8 write drivers, 2 gates of 1 um n and p
xlen VSS we VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xlep VDD we VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 m=1
xcwe we VSS cap_cmim w=3e-6 l=3e-6 m=1
* SEL0/SEL1: 8 colmux cells, 3 gates of 1 um
xlsel0 VSS sel0 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=8 m=1
xcsel0 sel0 VSS cap_cmim w=3e-6 l=3e-6 m=1
xlsel1 VSS sel1 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=8 m=1
xcsel1 sel1 VSS cap_cmim w=3e-6 l=3e-6 m=1
* RA: predecoder gates; DR: one write driver each
xlra0n VSS ra0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xlra0p VDD ra0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xlra1n VSS ra1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xlra1p VDD ra1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xlra2n VSS ra2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xlra2p VDD ra2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xlra3n VSS ra3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xlra3p VDD ra3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xldr0n VSS dr0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xldr0p VDD dr0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xldr1n VSS dr1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xldr1p VDD dr1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xldr2n VSS dr2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xldr2p VDD dr2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xldr3n VSS dr3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xldr3p VDD dr3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xldr4n VSS dr4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xldr4p VDD dr4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xldr5n VSS dr5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xldr5p VDD dr5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xldr6n VSS dr6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xldr6p VDD dr6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xldr7n VSS dr7 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xldr7p VDD dr7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* ---- start idle: no cycle pending
.ic v(xdut.cyq)=0
.save v(clk) v(erase) v(pre_n) v(wlen) v(sae) v(we) v(sel0) v(sel1) v(ra0) v(ra1) v(ra2) v(ra3) v(dr0) v(dr1) v(dr2) v(dr3) v(dr4) v(dr5) v(dr6) v(dr7) i(vdd)
.control
set num_threads=1
tran 5p 44n
meas tran rd_pre_n_rise trig v(clk) val=0.6 rise=1 targ v(pre_n) val=0.6 rise=1
meas tran rd_wlen_rise trig v(clk) val=0.6 rise=1 targ v(wlen) val=0.6 rise=1
meas tran rd_wlen_fall trig v(clk) val=0.6 rise=1 targ v(wlen) val=0.6 fall=1
meas tran rd_sae_rise trig v(clk) val=0.6 rise=1 targ v(sae) val=0.6 rise=1
meas tran rd_sae_fall trig v(clk) val=0.6 rise=1 targ v(sae) val=0.6 fall=1
meas tran rd_pre_n_fall trig v(clk) val=0.6 rise=1 targ v(pre_n) val=0.6 fall=1
meas tran rd_sel1_rise trig v(clk) val=0.6 rise=1 targ v(sel1) val=0.6 rise=1
meas tran rd_sel1_fall trig v(clk) val=0.6 rise=1 targ v(sel1) val=0.6 fall=1
meas tran rd_wlen_10_90 trig v(wlen) val=0.12 rise=1 targ v(wlen) val=1.08 rise=1
meas tran rd_we_max max v(we) from=5n to=10n
meas tran rd_sel0_max max v(sel0) from=5n to=10n
meas tran wr_pre_n_rise trig v(clk) val=0.6 rise=2 targ v(pre_n) val=0.6 rise=2
meas tran wr_wlen_rise trig v(clk) val=0.6 rise=2 targ v(wlen) val=0.6 rise=2
meas tran wr_wlen_fall trig v(clk) val=0.6 rise=2 targ v(wlen) val=0.6 fall=2
meas tran wr_we_rise trig v(clk) val=0.6 rise=2 targ v(we) val=0.6 rise=1
meas tran wr_we_fall trig v(clk) val=0.6 rise=2 targ v(we) val=0.6 fall=1
meas tran wr_pre_n_fall trig v(clk) val=0.6 rise=2 targ v(pre_n) val=0.6 fall=2
meas tran wr_sae_max max v(sae) from=10n to=15n
meas tran wr_sel0_rise trig v(clk) val=0.6 rise=2 targ v(sel0) val=0.6 rise=1
meas tran idle_wlen_max max v(wlen) from=15n to=20n
meas tran idle_pre_n_max max v(pre_n) from=15.5n to=20n
meas tran er_wlen_fall trig v(erase) val=0.6 rise=1 targ v(wlen) val=0.6 fall=3
meas tran er_pre_n_rise_hold min v(pre_n) from=22.1n to=28n
meas tran er_wlen_max max v(wlen) from=22.3n to=28n
meas tran er_sae_max max v(sae) from=22.1n to=28n
meas tran er_we_max max v(we) from=22.1n to=28n
meas tran er_sel_max max v(sel1) from=22.1n to=28n
meas tran er_sel1_fall trig v(erase) val=0.6 rise=1 targ v(sel1) val=0.6 fall=2
meas tran er_ra0 find v(ra0) at=24n
meas tran er_ra1 find v(ra1) at=24n
meas tran er_ra2 find v(ra2) at=24n
meas tran er_ra3 find v(ra3) at=24n
meas tran er_dr0 find v(dr0) at=24n
meas tran er_dr1 find v(dr1) at=24n
meas tran er_dr2 find v(dr2) at=24n
meas tran er_dr3 find v(dr3) at=24n
meas tran er_dr4 find v(dr4) at=24n
meas tran er_dr5 find v(dr5) at=24n
meas tran er_dr6 find v(dr6) at=24n
meas tran er_dr7 find v(dr7) at=24n
meas tran ae_wlen_rise trig v(clk) val=0.6 rise=6 targ v(wlen) val=0.6 rise=4
meas tran ae_sae_rise trig v(clk) val=0.6 rise=6 targ v(sae) val=0.6 rise=2
meas tran rd_ra0 find v(ra0) at=7n
meas tran rd_ra1 find v(ra1) at=7n
meas tran rd_ra2 find v(ra2) at=7n
meas tran rd_ra3 find v(ra3) at=7n
meas tran wr_dr0 find v(dr0) at=12n
meas tran wr_dr1 find v(dr1) at=12n
meas tran wr_dr2 find v(dr2) at=12n
meas tran wr_dr3 find v(dr3) at=12n
meas tran wr_dr4 find v(dr4) at=12n
meas tran wr_dr5 find v(dr5) at=12n
meas tran wr_dr6 find v(dr6) at=12n
meas tran wr_dr7 find v(dr7) at=12n
meas tran ae_ra3 find v(ra3) at=32n
meas tran ei_pre_n_rise trig v(erase) val=0.6 rise=2 targ v(pre_n) val=0.6 rise=5
meas tran ei_pre_n_fall trig v(erase) val=0.6 fall=2 targ v(pre_n) val=0.6 fall=5
meas tran i_idle avg i(vdd) from=42n to=44n
let rd_wlen_width = rd_wlen_fall - rd_wlen_rise
let rd_sae_after_wlen = rd_sae_rise - rd_wlen_rise
let rd_pre_n_after_wlen = rd_pre_n_fall - rd_wlen_fall
let wr_wlen_width = wr_wlen_fall - wr_wlen_rise
let wr_we_width = wr_we_fall - wr_we_rise
echo ---- ctrl figures (s, V, A)
print rd_pre_n_rise
print rd_wlen_rise
print rd_wlen_fall
print rd_sae_rise
print rd_sae_fall
print rd_pre_n_fall
print rd_sel1_rise
print rd_sel1_fall
print rd_wlen_10_90
print rd_we_max
print rd_sel0_max
print wr_pre_n_rise
print wr_wlen_rise
print wr_wlen_fall
print wr_we_rise
print wr_we_fall
print wr_pre_n_fall
print wr_sae_max
print wr_sel0_rise
print idle_wlen_max
print idle_pre_n_max
print er_wlen_fall
print er_pre_n_rise_hold
print er_wlen_max
print er_sae_max
print er_we_max
print er_sel_max
print er_sel1_fall
print er_ra0
print er_ra1
print er_ra2
print er_ra3
print er_dr0
print er_dr1
print er_dr2
print er_dr3
print er_dr4
print er_dr5
print er_dr6
print er_dr7
print ae_wlen_rise
print ae_sae_rise
print rd_ra0
print rd_ra1
print rd_ra2
print rd_ra3
print wr_dr0
print wr_dr1
print wr_dr2
print wr_dr3
print wr_dr4
print wr_dr5
print wr_dr6
print wr_dr7
print ae_ra3
print ei_pre_n_rise
print ei_pre_n_fall
print i_idle
print rd_wlen_width
print rd_sae_after_wlen
print rd_pre_n_after_wlen
print wr_wlen_width
print wr_we_width
.endc
.end
