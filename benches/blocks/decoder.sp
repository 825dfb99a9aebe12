decoder: 4-to-16 row decoder into the cell array's wordlines at tt
* ============================================================
* decoder.sp           Row decoder and wordline driver bench
* ============================================================
.include kit_tt.inc
.include ../../build/spice/dec_inv.spice
.include ../../build/spice/dec_buf.spice
.include ../../build/spice/dec_and2.spice
.include ../../build/spice/wldrv.spice
.include ../../build/spice/bitcell.spice
.include ../../spice/decoder.spice
.include ../../spice/array.spice
.param vdd=1.2
.option method=gear reltol=1e-4
VDD VDD 0 {vdd}
VSS VSS 0 0
VNWE NWE 0 {vdd}
VRAIL RAIL 0 0
XDEC RA0 RA1 RA2 RA3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS VDD VSS decoder
* load: the whole 16 x 16 array (32 pass gates and 5.6 fF wire on every WL)
XARR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 NWE RAIL VDD VSS array
* bitlines held at VDD as if precharged (weak, 10 kohm)
RPB0 BL0 VDD 10k
RPBB0 BLB0 VDD 10k
RPB1 BL1 VDD 10k
RPBB1 BLB1 VDD 10k
RPB2 BL2 VDD 10k
RPBB2 BLB2 VDD 10k
RPB3 BL3 VDD 10k
RPBB3 BLB3 VDD 10k
RPB4 BL4 VDD 10k
RPBB4 BLB4 VDD 10k
RPB5 BL5 VDD 10k
RPBB5 BLB5 VDD 10k
RPB6 BL6 VDD 10k
RPBB6 BLB6 VDD 10k
RPB7 BL7 VDD 10k
RPBB7 BLB7 VDD 10k
RPB8 BL8 VDD 10k
RPBB8 BLB8 VDD 10k
RPB9 BL9 VDD 10k
RPBB9 BLB9 VDD 10k
RPB10 BL10 VDD 10k
RPBB10 BLB10 VDD 10k
RPB11 BL11 VDD 10k
RPBB11 BLB11 VDD 10k
RPB12 BL12 VDD 10k
RPBB12 BLB12 VDD 10k
RPB13 BL13 VDD 10k
RPBB13 BLB13 VDD 10k
RPB14 BL14 VDD 10k
RPBB14 BLB14 VDD 10k
RPB15 BL15 VDD 10k
RPBB15 BLB15 VDD 10k
* address and enable through 200 ohm, 100 ps edges; addresses 0, 5, 10, 15,
* one 4 ns cycle each: RA at t0, WLEN high from t0+1 to t0+2.5 ns
VRA0 RA0_S 0 PWL(0 {0} 5n {0} 5.1n {vdd} 9n {vdd} 9.1n {0} 13n {0} 13.1n {vdd})
RRA0 RA0_S RA0 200
VRA1 RA1_S 0 PWL(0 {0} 9n {0} 9.1n {vdd})
RRA1 RA1_S RA1 200
VRA2 RA2_S 0 PWL(0 {0} 5n {0} 5.1n {vdd} 9n {vdd} 9.1n {0} 13n {0} 13.1n {vdd})
RRA2 RA2_S RA2 200
VRA3 RA3_S 0 PWL(0 {0} 9n {0} 9.1n {vdd})
RRA3 RA3_S RA3 200
VWLEN WLEN_S 0 PWL(0 {0} 2n {0} 2.1n {vdd} 3.5n {vdd} 3.6n {0} 6n {0} 6.1n {vdd} 7.5n {vdd} 7.6n {0} 10n {0} 10.1n {vdd} 11.5n {vdd} 11.6n {0} 14n {0} 14.1n {vdd} 15.5n {vdd} 15.6n {0})
RWLEN WLEN_S WLEN 200
.save v(wlen) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.tran 5p 17n
.control
set num_threads=1
run
let v10 = 0.12
let v50 = 0.6
let v90 = 1.08
* every WL but the addressed one, summed: its peak bounds each unaddressed WL
let wlsum = v(wl0) + v(wl1) + v(wl2) + v(wl3) + v(wl4) + v(wl5) + v(wl6) + v(wl7) + v(wl8) + v(wl9) + v(wl10) + v(wl11) + v(wl12) + v(wl13) + v(wl14) + v(wl15)
* cycle 0: address 0
meas tran t_wl_rise_c0 trig v(wl0) val=$&v10 rise=1 td=1n targ v(wl0) val=$&v90 rise=1 td=1n
meas tran t_wl_fall_c0 trig v(wl0) val=$&v90 fall=1 td=1n targ v(wl0) val=$&v10 fall=1 td=1n
meas tran t_wlen_wl_on_c0 trig v(wlen) val=$&v50 rise=1 td=1n targ v(wl0) val=$&v50 rise=1 td=1n
meas tran t_wlen_wl_off_c0 trig v(wlen) val=$&v50 fall=1 td=1n targ v(wl0) val=$&v50 fall=1 td=1n
meas tran wl_addr_max_c0 max v(wl0) from=1n to=5n
let oth = wlsum - v(wl0)
meas tran wl_others_c0 max oth from=1n to=5n
* cycle 1: address 5
meas tran t_wl_rise_c1 trig v(wl5) val=$&v10 rise=1 td=5n targ v(wl5) val=$&v90 rise=1 td=5n
meas tran t_wl_fall_c1 trig v(wl5) val=$&v90 fall=1 td=5n targ v(wl5) val=$&v10 fall=1 td=5n
meas tran t_wlen_wl_on_c1 trig v(wlen) val=$&v50 rise=1 td=5n targ v(wl5) val=$&v50 rise=1 td=5n
meas tran t_wlen_wl_off_c1 trig v(wlen) val=$&v50 fall=1 td=5n targ v(wl5) val=$&v50 fall=1 td=5n
meas tran wl_addr_max_c1 max v(wl5) from=5n to=9n
let oth = wlsum - v(wl5)
meas tran wl_others_c1 max oth from=5n to=9n
* cycle 2: address 10
meas tran t_wl_rise_c2 trig v(wl10) val=$&v10 rise=1 td=9n targ v(wl10) val=$&v90 rise=1 td=9n
meas tran t_wl_fall_c2 trig v(wl10) val=$&v90 fall=1 td=9n targ v(wl10) val=$&v10 fall=1 td=9n
meas tran t_wlen_wl_on_c2 trig v(wlen) val=$&v50 rise=1 td=9n targ v(wl10) val=$&v50 rise=1 td=9n
meas tran t_wlen_wl_off_c2 trig v(wlen) val=$&v50 fall=1 td=9n targ v(wl10) val=$&v50 fall=1 td=9n
meas tran wl_addr_max_c2 max v(wl10) from=9n to=13n
let oth = wlsum - v(wl10)
meas tran wl_others_c2 max oth from=9n to=13n
* cycle 3: address 15
meas tran t_wl_rise_c3 trig v(wl15) val=$&v10 rise=1 td=13n targ v(wl15) val=$&v90 rise=1 td=13n
meas tran t_wl_fall_c3 trig v(wl15) val=$&v90 fall=1 td=13n targ v(wl15) val=$&v10 fall=1 td=13n
meas tran t_wlen_wl_on_c3 trig v(wlen) val=$&v50 rise=1 td=13n targ v(wl15) val=$&v50 rise=1 td=13n
meas tran t_wlen_wl_off_c3 trig v(wlen) val=$&v50 fall=1 td=13n targ v(wl15) val=$&v50 fall=1 td=13n
meas tran wl_addr_max_c3 max v(wl15) from=13n to=17n
let oth = wlsum - v(wl15)
meas tran wl_others_c3 max oth from=13n to=17n
.endc
.end
