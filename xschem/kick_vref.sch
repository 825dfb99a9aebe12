v {xschem version=3.4.6 file_version=1.2
* ============================================================
* kick_vref.sch        plate level VK: reference and regulator
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {kick_vref.sch   plate level VK: reference and regulator} -400 -520 0 0 0.4 0.4 {}
T {VREF is two long PMOS diodes fed by a PTAT-like current from the RREF core, so it falls} -400 -470 0 0 0.2 0.2 {}
T {about 0.6 mV/K cold and less hot. VK follows VREF through the OTA: a few nA in standby,} -400 -450 0 0 0.2 0.2 {}
T {1.5 uA and a 6 um pass while BOOST is high. VKS is the OTA's sense input, tied to VK one level up.} -400 -430 0 0 0.2 0.2 {}
T {The core is self-biased: Z holds PG low until the core current pulls Z down.} -400 -410 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=BOOST}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=BOOSTN}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=VKS}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=VK}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=VREF}
C {devices/opin.sym} -400 -150 0 0 {name=p6 lab=NB}
C {devices/opin.sym} -400 -120 0 0 {name=p7 lab=Z}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -60 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=PG}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PG}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MP1: 1/4, diode of the core mirror; long for matching} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l5 lab=NB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=PG}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=PSR}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=PSR}
T {MP2: 2/4, twice MP1: Ut ln 2 across RREF sets the
current; own well} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=RREF w=0.5e-6 l=8000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l10 lab=PSR}
T {RREF: rhigh 0.5/8000, about 24 Mohm: 1.5 nA a branch at
27 C, under 4 nA at ff, 125 C with bcs resistors} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l11 lab=NB}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l12 lab=NB}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l13 lab=N2S}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l14 lab=VSS}
T {MN2A: 0.15/0.13, NMOS mirror in stacked pairs: short
lv NMOS leak least hot, the stack keeps DIBL out} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MN2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l15 lab=N2S}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l16 lab=NB}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l18 lab=VSS}
T {MN2B: 0.15/0.13} 2340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN1A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=PG}
C {devices/lab_pin.sym} -20 260 0 0 {name=l20 lab=NB}
C {devices/lab_pin.sym} 20 290 0 1 {name=l21 lab=N1S}
C {devices/lab_pin.sym} 20 260 0 1 {name=l22 lab=VSS}
T {MN1A: 0.15/0.13} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MN1B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l23 lab=N1S}
C {devices/lab_pin.sym} 580 260 0 0 {name=l24 lab=NB}
C {devices/lab_pin.sym} 620 290 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 620 260 0 1 {name=l26 lab=VSS}
T {MN1B: 0.15/0.13} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MP3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l27 lab=VREF}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l28 lab=PG}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l30 lab=VDD}
T {MP3: 0.5/4, half the core current into the diodes} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MD1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l31 lab=D1}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l32 lab=D1}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l33 lab=VREF}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l34 lab=VREF}
T {MD1: 0.15/10, long PMOS diode in its own well: about
0.34 V, -0.4 mV/K cold and -0.1 mV/K hot at tt} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 260 0 0 {name=MD2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 290 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l37 lab=D1}
C {devices/lab_pin.sym} 2420 260 0 1 {name=l38 lab=D1}
T {MD2: 0.15/10} 2340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CREF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 1 {name=l39 lab=VREF}
C {devices/lab_pin.sym} 0 550 0 1 {name=l40 lab=VSS}
T {CREF: 26x26 um, 1 pF: filters VREF and holds it when
the OTA switches bias} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 520 0 0 {name=CS model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 490 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 600 550 0 1 {name=l42 lab=Z}
T {CS: 3x3 um, Z follows a rising VDD; small, so that the
core current empties it within a few us} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=MSL l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l43 lab=Z}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l46 lab=VDD}
T {MSL: 0.15/2, zero-Vgs pull-up: Z stays high while the
core carries no current} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MINJ l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l47 lab=NB}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l50 lab=VDD}
T {MINJ: 0.15/2, zero-Vgs leak into NB: zero current is
no operating point of the core} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 520 0 0 {name=MSDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 490 0 1 {name=l51 lab=Z}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l52 lab=NB}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l53 lab=SDS}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l54 lab=VSS}
T {MSDA: 1/0.13, copy of the core current: pulls Z down
once the core runs} 2340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MSDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l55 lab=SDS}
C {devices/lab_pin.sym} -20 780 0 0 {name=l56 lab=NB}
C {devices/lab_pin.sym} 20 810 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 20 780 0 1 {name=l58 lab=VSS}
T {MSDB: 1/0.13} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MSUA l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 1 {name=l59 lab=PG}
C {devices/lab_pin.sym} 580 780 0 0 {name=l60 lab=Z}
C {devices/lab_pin.sym} 620 810 0 1 {name=l61 lab=SUS}
C {devices/lab_pin.sym} 620 780 0 1 {name=l62 lab=VSS}
T {MSUA: 0.15/0.5, start-up pull-down of PG while Z is
high; weak, so VREF does not overshoot; stacked for leakage} 540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MSUB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l63 lab=SUS}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l64 lab=Z}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l66 lab=VSS}
T {MSUB: 0.15/0.5} 1140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l67 lab=N1}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l68 lab=VKS}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l69 lab=TL}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l70 lab=VSS}
T {M1: 2/2, input pair: long for gain and offset} 1740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 780 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l71 lab=Y}
C {devices/lab_pin.sym} 2380 780 0 0 {name=l72 lab=VREF}
C {devices/lab_pin.sym} 2420 810 0 1 {name=l73 lab=TL}
C {devices/lab_pin.sym} 2420 780 0 1 {name=l74 lab=VSS}
T {M2: 2/2} 2340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l75 lab=N1}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l76 lab=N1}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l78 lab=VDD}
T {M3: 2/2, mirror load} -60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1040 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l79 lab=Y}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l80 lab=N1}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l82 lab=VDD}
T {M4: 2/2} 540 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=MTA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l83 lab=TL}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l84 lab=NB}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l85 lab=TS1}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l86 lab=VSS}
T {MTA: 0.15/0.13, standby tail: four in series carry
about half the core current} 1140 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1040 0 0 {name=MTB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l87 lab=TS1}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l88 lab=NB}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l89 lab=TS2}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l90 lab=VSS}
T {MTB: 0.15/0.13} 1740 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1040 0 0 {name=MTC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1010 0 1 {name=l91 lab=TS2}
C {devices/lab_pin.sym} 2380 1040 0 0 {name=l92 lab=NB}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=l93 lab=TS3}
C {devices/lab_pin.sym} 2420 1040 0 1 {name=l94 lab=VSS}
T {MTC: 0.15/0.13} 2340 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MTD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l95 lab=TS3}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l96 lab=NB}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l98 lab=VSS}
T {MTD: 0.15/0.13} -60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MT l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l99 lab=TL}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l100 lab=BOOST}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l101 lab=TB}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l102 lab=VSS}
T {MT: 0.15/8, boosted tail, about 1.5 uA} 540 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MTS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l103 lab=TB}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l104 lab=BOOST}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l106 lab=VSS}
T {MTS: 0.3/0.13, short switch under MT: a long lv NMOS
alone leaks several nA hot} 1140 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l107 lab=VK}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l108 lab=Y}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l110 lab=VDD}
T {MPS: 1.5/0.13, standby pass: the bleed and up to
0.4 uA of plate-driver leakage at ff, 125 C} 1740 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1300 0 0 {name=MS1 l=0.4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1330 0 1 {name=l111 lab=PS1}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l112 lab=BOOSTN}
C {devices/lab_pin.sym} 2420 1270 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 2420 1300 0 1 {name=l114 lab=VDD}
T {MS1: 6/0.13, boosted pass enable, two in series with MP
for leakage} 2340 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MS2 l=0.4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l115 lab=PS}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l116 lab=BOOSTN}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l117 lab=PS1}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l118 lab=VDD}
T {MS2: 6/0.13} -60 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1560 0 0 {name=MP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1590 0 1 {name=l119 lab=VK}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l120 lab=Y}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l121 lab=PS}
C {devices/lab_pin.sym} 620 1560 0 1 {name=l122 lab=VDD}
T {MP: 6/0.13, boosted pass: about 0.3 mA of plate
current at 1.08 V} 540 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=MBSA l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l123 lab=VK}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l124 lab=NB}
C {devices/lab_pin.sym} 1220 1590 0 1 {name=l125 lab=BSS}
C {devices/lab_pin.sym} 1220 1560 0 1 {name=l126 lab=VSS}
T {MBSA: 0.45/0.13, standby bleed of about three core
currents: the pass keeps enough gm for 45 deg cold} 1140 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1560 0 0 {name=MBSB l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l127 lab=BSS}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l128 lab=NB}
C {devices/lab_pin.sym} 1820 1590 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 1820 1560 0 1 {name=l130 lab=VSS}
T {MBSB: 0.45/0.13} 1740 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1560 0 0 {name=MBL l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l131 lab=VK}
C {devices/lab_pin.sym} 2380 1560 0 0 {name=l132 lab=BOOST}
C {devices/lab_pin.sym} 2420 1590 0 1 {name=l133 lab=BLS}
C {devices/lab_pin.sym} 2420 1560 0 1 {name=l134 lab=VSS}
T {MBL: 0.15/4, boosted bleed of about 2 uA} 2340 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MBLS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l135 lab=BLS}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l136 lab=BOOST}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l138 lab=VSS}
T {MBLS: 0.3/0.13, switch under MBL for leakage} -60 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1820 0 0 {name=CC model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1790 0 1 {name=l139 lab=VK}
C {devices/lab_pin.sym} 600 1850 0 1 {name=l140 lab=Y}
T {CC: 45x45 um, 3 pF Miller: splits the poles against
the 10 pF bank on VK in standby} 540 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1820 0 0 {name=CDEC model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1790 0 1 {name=l141 lab=VK}
C {devices/lab_pin.sym} 1200 1850 0 1 {name=l142 lab=VSS}
T {CDEC: 18x18 um, VK decoupling} 1140 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1820 0 0 {name=MLK l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l143 lab=VK}
C {devices/lab_pin.sym} 1780 1820 0 0 {name=l144 lab=VSS}
C {devices/lab_pin.sym} 1820 1850 0 1 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 1820 1820 0 1 {name=l146 lab=VSS}
T {MLK: 1/0.13, zero-Vgs sink: takes the pass switches'
leakage hot at sf, where the NMOS bleed is weak} 1740 1880 0 0 0.2 0.2 {}
