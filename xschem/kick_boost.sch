v {xschem version=3.4.6 file_version=1.2
* ============================================================
* kick_boost.sch       regulator boost after a kick
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {kick_boost.sch   regulator boost after a kick} -400 -520 0 0 0.4 0.4 {}
T {BOOST is high from KICK rising until about 300 ns after KICK falls, and for the same time after} -400 -470 0 0 0.2 0.2 {}
T {power-up while CST charges. READY does not feed back into BOOST: that loop chattered.} -400 -450 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=KICK}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=BOOST}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=BOOSTN}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MKN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=KICK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MKN: 0.5/0.13, empties CST at once on KICK} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MKP l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l5 lab=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=KICK}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VDD}
T {MKP: 0.15/8, weak: X rises slowly after KICK falls} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CST model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l9 lab=X}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l10 lab=VSS}
T {CST: 16x16 um, stretch timing} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MXP1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l11 lab=BN0}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l12 lab=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l14 lab=VDD}
T {MXP1: 0.15/0.5, long: small crowbar on the slow X
ramp} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MXN1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=BN0}
C {devices/lab_pin.sym} -20 260 0 0 {name=l20 lab=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l22 lab=VSS}
T {MXN1: 0.15/0.5} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l27 lab=BOOSTN}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l28 lab=BN0}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l30 lab=VDD}
T {MBP: 1/0.13, drives the two 6 um pass switches} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l31 lab=BOOSTN}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l32 lab=BN0}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l34 lab=VSS}
T {MBN: 0.5/0.13} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 260 0 0 {name=MCP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 290 0 1 {name=l35 lab=BOOST}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l36 lab=BOOSTN}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 2420 260 0 1 {name=l38 lab=VDD}
T {MCP: 0.3/0.13, off in standby: small} 2340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l39 lab=BOOST}
C {devices/lab_pin.sym} -20 520 0 0 {name=l40 lab=BOOSTN}
C {devices/lab_pin.sym} 20 550 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 20 520 0 1 {name=l42 lab=VSS}
T {MCN: 0.5/0.13} -60 580 0 0 0.2 0.2 {}
