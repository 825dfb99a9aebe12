v {xschem version=3.4.6 file_version=1.2
* ============================================================
* lg_ilk.sch           erase interlock: wired NOR of WLF and bitlines
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {lg_ilk.sch   erase interlock: wired NOR of WLF and bitlines} -400 -520 0 0 0.4 0.4 {}
T {First typed out from a device table; edited as a schematic since.} -400 -470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=EN}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=WLF0}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=WLF1}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=WLF2}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=WLF3}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=WLF4}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=WLF5}
C {devices/ipin.sym} -400 -90 0 0 {name=p8 lab=WLF6}
C {devices/ipin.sym} -400 -60 0 0 {name=p9 lab=WLF7}
C {devices/ipin.sym} -400 -30 0 0 {name=p10 lab=WLF8}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=WLF9}
C {devices/ipin.sym} -400 30 0 0 {name=p12 lab=WLF10}
C {devices/ipin.sym} -400 60 0 0 {name=p13 lab=WLF11}
C {devices/ipin.sym} -400 90 0 0 {name=p14 lab=WLF12}
C {devices/ipin.sym} -400 120 0 0 {name=p15 lab=WLF13}
C {devices/ipin.sym} -400 150 0 0 {name=p16 lab=WLF14}
C {devices/ipin.sym} -400 180 0 0 {name=p17 lab=WLF15}
C {devices/ipin.sym} -400 210 0 0 {name=p18 lab=BLS}
C {devices/ipin.sym} -400 240 0 0 {name=p19 lab=BLBS}
C {devices/opin.sym} -400 270 0 0 {name=p20 lab=OK}
C {devices/iopin.sym} -400 300 0 0 {name=p21 lab=VDD}
C {devices/iopin.sym} -400 330 0 0 {name=p22 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=enn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPE: 0.3/0.13, enable inverter} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=enn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {MNE: 0.15/0.13, enable inverter} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPU1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=pu}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=enn}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDD}
T {MPU1: 0.6/0.13, pull-up stack on in erase only, ~50 uA} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPU2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l13 lab=x}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=enn}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l15 lab=pu}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VDD}
T {MPU2: 0.6/0.13, pull-up stack, off and stacked when idle} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNX l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=x}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=enn}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {MNX: 0.15/0.13, holds x low when idle} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l21 lab=x}
C {devices/lab_pin.sym} 580 260 0 0 {name=l22 lab=WLF0}
C {devices/lab_pin.sym} 620 290 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 260 0 1 {name=l24 lab=VSS}
T {MW0: 1/0.13, beats pull-up above ~0.5 V} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l25 lab=x}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l26 lab=WLF1}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l28 lab=VSS}
T {MW1: 1/0.13, beats pull-up above ~0.5 V} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l29 lab=x}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l30 lab=WLF2}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l32 lab=VSS}
T {MW2: 1/0.13, beats pull-up above ~0.5 V} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MW3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l33 lab=x}
C {devices/lab_pin.sym} -20 520 0 0 {name=l34 lab=WLF3}
C {devices/lab_pin.sym} 20 550 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 520 0 1 {name=l36 lab=VSS}
T {MW3: 1/0.13, beats pull-up above ~0.5 V} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MW4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l37 lab=x}
C {devices/lab_pin.sym} 580 520 0 0 {name=l38 lab=WLF4}
C {devices/lab_pin.sym} 620 550 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 520 0 1 {name=l40 lab=VSS}
T {MW4: 1/0.13, beats pull-up above ~0.5 V} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MW5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l41 lab=x}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l42 lab=WLF5}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l44 lab=VSS}
T {MW5: 1/0.13, beats pull-up above ~0.5 V} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=MW6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l45 lab=x}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l46 lab=WLF6}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l48 lab=VSS}
T {MW6: 1/0.13, beats pull-up above ~0.5 V} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MW7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l49 lab=x}
C {devices/lab_pin.sym} -20 780 0 0 {name=l50 lab=WLF7}
C {devices/lab_pin.sym} 20 810 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 780 0 1 {name=l52 lab=VSS}
T {MW7: 1/0.13, beats pull-up above ~0.5 V} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MW8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 1 {name=l53 lab=x}
C {devices/lab_pin.sym} 580 780 0 0 {name=l54 lab=WLF8}
C {devices/lab_pin.sym} 620 810 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 620 780 0 1 {name=l56 lab=VSS}
T {MW8: 1/0.13, beats pull-up above ~0.5 V} 540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MW9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l57 lab=x}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l58 lab=WLF9}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l60 lab=VSS}
T {MW9: 1/0.13, beats pull-up above ~0.5 V} 1140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=MW10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l61 lab=x}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l62 lab=WLF10}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l64 lab=VSS}
T {MW10: 1/0.13, beats pull-up above ~0.5 V} 1740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MW11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l65 lab=x}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l66 lab=WLF11}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l68 lab=VSS}
T {MW11: 1/0.13, beats pull-up above ~0.5 V} -60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1040 0 0 {name=MW12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l69 lab=x}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l70 lab=WLF12}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l72 lab=VSS}
T {MW12: 1/0.13, beats pull-up above ~0.5 V} 540 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=MW13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l73 lab=x}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l74 lab=WLF13}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l76 lab=VSS}
T {MW13: 1/0.13, beats pull-up above ~0.5 V} 1140 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1040 0 0 {name=MW14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l77 lab=x}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l78 lab=WLF14}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l80 lab=VSS}
T {MW14: 1/0.13, beats pull-up above ~0.5 V} 1740 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MW15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l81 lab=x}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l82 lab=WLF15}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l84 lab=VSS}
T {MW15: 1/0.13, beats pull-up above ~0.5 V} -60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MBS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l85 lab=x}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l86 lab=BLS}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l88 lab=VSS}
T {MBS: 2/0.13, 2x: trips lower, ~0.45 V} 540 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MBB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l89 lab=x}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l90 lab=BLBS}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l92 lab=VSS}
T {MBB: 2/0.13, 2x: trips lower, ~0.45 V} 1140 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=MPO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l93 lab=xn}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l94 lab=x}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l96 lab=VDD}
T {MPO1: 0.3/0.13, output inverter} 1740 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MNO1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l97 lab=xn}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l98 lab=x}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l100 lab=VSS}
T {MNO1: 0.15/0.13, output inverter} -60 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1560 0 0 {name=MPO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1590 0 1 {name=l101 lab=OK}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l102 lab=xn}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 620 1560 0 1 {name=l104 lab=VDD}
T {MPO2: 0.3/0.13, output inverter} 540 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=MNO2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l105 lab=OK}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l106 lab=xn}
C {devices/lab_pin.sym} 1220 1590 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1220 1560 0 1 {name=l108 lab=VSS}
T {MNO2: 0.15/0.13, output inverter} 1140 1620 0 0 0.2 0.2 {}
