v {xschem version=3.4.6 file_version=1.2
* ============================================================
* kick_vref.sch        plate level VK: reference and boosted regulator
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {kick_vref.sch   plate level VK: reference and boosted regulator} -400 -520 0 0 0.4 0.4 {}
T {First typed out from a device table; edited as a schematic since.} -400 -470 0 0 0.2 0.2 {}
T {VK follows VREF through the OTA: a fraction of a nA in standby, 7 uA and a 6 um pass} -400 -440 0 0 0.2 0.2 {}
T {from KICK rising until about 300 ns after KICK falls, while the plates recharge.} -400 -420 0 0 0.2 0.2 {}
T {VREF is not self-biased: the leaker current sets it, with no start-up state.} -400 -400 0 0 0.2 0.2 {}
T {VKS is the OTA's sense input (VK one level up); VREF is a pin for the ready detector and the loop bench.} -400 -380 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=KICK}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VK}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=VKS}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=VREF}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MLK1 l=1.0u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=LM}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=LM}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MLK1: 40/1.0 in 8 fingers, zero-Vgs leaker: about 0.3 nA,
set by its size, not by VDD} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MLK2 l=1.0u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=LM}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=VREF}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VREF}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {MLK2: 40/1.0 in 8 fingers, cascode of the leaker, same size} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MD1 l=4.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=D1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=D1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VREF}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VREF}
T {MD1: 0.15/4.0, diode stack sets VREF = 0.79 V at 27 C; own
wells} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MD2 l=4.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l13 lab=D2}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=D2}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l15 lab=D1}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=D1}
T {MD2: 0.15/4.0} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MD3 l=4.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l19 lab=D2}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l20 lab=D2}
T {MD3: 0.15/4.0} 2340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=CREF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 1 {name=l21 lab=VREF}
C {devices/lab_pin.sym} 0 290 0 1 {name=l22 lab=VSS}
T {CREF: 26x26 um, 1 pF: the OTA moves VREF by under 2 mV when
it switches on} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l23 lab=N1}
C {devices/lab_pin.sym} 580 260 0 0 {name=l24 lab=VKS}
C {devices/lab_pin.sym} 620 290 0 1 {name=l25 lab=TL}
C {devices/lab_pin.sym} 620 260 0 1 {name=l26 lab=VSS}
T {M1: 2/2, input pair: long for gain, small so that it moves
VREF little} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l27 lab=Y}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l28 lab=VREF}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l29 lab=TL}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l30 lab=VSS}
T {M2: 2/2} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l31 lab=N1}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l32 lab=N1}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l34 lab=VDD}
T {M3: 2/2, mirror, weak inversion: N1 near the pass gate
level, small offset} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 260 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 290 0 1 {name=l35 lab=Y}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l36 lab=N1}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 2420 260 0 1 {name=l38 lab=VDD}
T {M4: 2/2} 2340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MT l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l39 lab=TL}
C {devices/lab_pin.sym} -20 520 0 0 {name=l40 lab=BOOST}
C {devices/lab_pin.sym} 20 550 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 20 520 0 1 {name=l42 lab=VSS}
T {MT: 0.3/4, tail: about 7 uA while boosted, off in standby} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MTS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l43 lab=TL}
C {devices/lab_pin.sym} 580 520 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 620 550 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 620 520 0 1 {name=l46 lab=VSS}
T {MTS: 1/0.13, zero-Vgs standby tail: a fraction of a nA} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=MPS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l47 lab=VK}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l48 lab=Y}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l50 lab=VDD}
T {MPS: 0.5/0.13, standby pass: supplies the plate-driver
leakage} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MS1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l51 lab=PS1}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l52 lab=BOOSTN}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l54 lab=VDD}
T {MS1: 6/0.13, boosted pass enable, two in series with MP for
leakage} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 520 0 0 {name=MS2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l55 lab=PS}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l56 lab=BOOSTN}
C {devices/lab_pin.sym} 2420 490 0 1 {name=l57 lab=PS1}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l58 lab=VDD}
T {MS2: 6/0.13} 2340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l59 lab=VK}
C {devices/lab_pin.sym} -20 780 0 0 {name=l60 lab=Y}
C {devices/lab_pin.sym} 20 750 0 1 {name=l61 lab=PS}
C {devices/lab_pin.sym} 20 780 0 1 {name=l62 lab=VDD}
T {MP: 6/0.13, pass: 0.3 mA of plate current at 1.08 V} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MBL l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 1 {name=l63 lab=VK}
C {devices/lab_pin.sym} 580 780 0 0 {name=l64 lab=BOOST}
C {devices/lab_pin.sym} 620 810 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 620 780 0 1 {name=l66 lab=VSS}
T {MBL: 0.15/4, bleed of about 2 uA: the pass always has gm} 540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 780 0 0 {name=CC model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 750 0 1 {name=l67 lab=VK}
C {devices/lab_pin.sym} 1200 810 0 1 {name=l68 lab=Y}
T {CC: 8x8 um, Miller compensation} 1140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 780 0 0 {name=CDEC model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 750 0 1 {name=l69 lab=VK}
C {devices/lab_pin.sym} 1800 810 0 1 {name=l70 lab=VSS}
T {CDEC: 18x18 um, VK decoupling} 1740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 780 0 0 {name=MKN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l71 lab=X}
C {devices/lab_pin.sym} 2380 780 0 0 {name=l72 lab=KICK}
C {devices/lab_pin.sym} 2420 810 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 2420 780 0 1 {name=l74 lab=VSS}
T {MKN: 0.5/0.13} 2340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MKP l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l75 lab=X}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l76 lab=KICK}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l78 lab=VDD}
T {MKP: 0.15/8, weak: X rises slowly after KICK falls} -60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1040 0 0 {name=CST model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1010 0 1 {name=l79 lab=X}
C {devices/lab_pin.sym} 600 1070 0 1 {name=l80 lab=VSS}
T {CST: 16x16 um, stretch timing} 540 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1040 0 0 {name=MXP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l81 lab=BN0}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l82 lab=X}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l84 lab=VDD}
T {MXP: 0.15/0.5, long: small crowbar on the slow X ramp} 1140 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1040 0 0 {name=MXN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l85 lab=BN0}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l86 lab=X}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l88 lab=VSS}
T {MXN: 0.15/0.5} 1740 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1040 0 0 {name=MBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=l89 lab=BOOSTN}
C {devices/lab_pin.sym} 2380 1040 0 0 {name=l90 lab=BN0}
C {devices/lab_pin.sym} 2420 1010 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 2420 1040 0 1 {name=l92 lab=VDD}
T {MBP: 1/0.13} 2340 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l93 lab=BOOSTN}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l94 lab=BN0}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l96 lab=VSS}
T {MBN: 0.5/0.13} -60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MCP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l97 lab=BOOST}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l98 lab=BOOSTN}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l100 lab=VDD}
T {MCP: 0.3/0.13, off in standby: small} 540 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l101 lab=BOOST}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l102 lab=BOOSTN}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l104 lab=VSS}
T {MCN: 0.5/0.13} 1140 1360 0 0 0.2 0.2 {}
