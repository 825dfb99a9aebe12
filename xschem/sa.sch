v {xschem version=3.4.6 file_version=1.2
* ============================================================
* sa.sch               StrongARM sense amplifier with output latch
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {sa.sch   StrongARM sense amplifier with output latch} -400 -520 0 0 0.4 0.4 {}
T {First typed out from a device table; edited as a schematic since.} -400 -470 0 0 0.2 0.2 {}
T {SAE low: O1, O2, P1, P2 precharged. SAE high: DL above DLB pulls O1 low, Q = 1;} -400 -440 0 0 0.2 0.2 {}
T {DLB above DL pulls O2 low, Q = 0. O1/O2 see equal loads. The latch holds Q} -400 -420 0 0 0.2 0.2 {}
T {between reads. ERASE: tail switch off (no resolution), Q pulled low, set path off.} -400 -400 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=DL}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=DLB}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=SAE}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=ERASE}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=Q}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPER l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=ERN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ERASE}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPER: 0.6/0.13, ERASE inverter, drives the tail switch} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNER l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=ERN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=ERASE}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {MNER: 0.3/0.13, ERASE inverter} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MT l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=SAE}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=XT}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VSS}
T {MT: 3.0/0.13, tail on SAE; wide, it sits in a stack of two} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MTE l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=XT}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=ERN}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VSS}
T {MTE: 3.0/0.13, tail switch: ERASE blocks any resolution} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l17 lab=P1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l18 lab=DL}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l19 lab=X}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l20 lab=VSS}
T {M1: 2.0/0.13, input pair; 2u for offset (about 7 mV sigma)
against an 80 mV split} 2340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 lab=P2}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 lab=DLB}
C {devices/lab_pin.sym} 20 290 0 1 {name=l23 lab=X}
C {devices/lab_pin.sym} 20 260 0 1 {name=l24 lab=VSS}
T {M2: 2.0/0.13, input pair} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l25 lab=O1}
C {devices/lab_pin.sym} 580 260 0 0 {name=l26 lab=O2}
C {devices/lab_pin.sym} 620 290 0 1 {name=l27 lab=P1}
C {devices/lab_pin.sym} 620 260 0 1 {name=l28 lab=VSS}
T {M3: 1.5/0.13, cross-coupled NMOS} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l29 lab=O2}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l30 lab=O1}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l31 lab=P2}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l32 lab=VSS}
T {M4: 1.5/0.13, cross-coupled NMOS} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l33 lab=O1}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l34 lab=O2}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l36 lab=VDD}
T {M5: 0.6/0.13, cross-coupled PMOS, small: less load on O1} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 260 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 290 0 1 {name=l37 lab=O2}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l38 lab=O1}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 2420 260 0 1 {name=l40 lab=VDD}
T {M6: 0.6/0.13, cross-coupled PMOS} 2340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPO1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l41 lab=O1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l42 lab=SAE}
C {devices/lab_pin.sym} 20 490 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 20 520 0 1 {name=l44 lab=VDD}
T {MPO1: 0.4/0.13, output precharge} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MPO2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 550 0 1 {name=l45 lab=O2}
C {devices/lab_pin.sym} 580 520 0 0 {name=l46 lab=SAE}
C {devices/lab_pin.sym} 620 490 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 620 520 0 1 {name=l48 lab=VDD}
T {MPO2: 0.4/0.13, output precharge} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=MPP1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l49 lab=P1}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l50 lab=SAE}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l52 lab=VDD}
T {MPP1: 0.4/0.13, inner node precharge, no memory between
reads} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MPP2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l53 lab=P2}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l54 lab=SAE}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l56 lab=VDD}
T {MPP2: 0.4/0.13, inner node precharge} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 520 0 0 {name=MPS l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l57 lab=S}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l58 lab=O1}
C {devices/lab_pin.sym} 2420 490 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l60 lab=VDD}
T {MPS: 0.4/0.13, O1 inverter, same as the O2 one} 2340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l61 lab=S}
C {devices/lab_pin.sym} -20 780 0 0 {name=l62 lab=O1}
C {devices/lab_pin.sym} 20 810 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 20 780 0 1 {name=l64 lab=VSS}
T {MNS: 0.3/0.13, O1 inverter} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=MPR l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 810 0 1 {name=l65 lab=R}
C {devices/lab_pin.sym} 580 780 0 0 {name=l66 lab=O2}
C {devices/lab_pin.sym} 620 750 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 620 780 0 1 {name=l68 lab=VDD}
T {MPR: 0.4/0.13, O2 inverter} 540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MNR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l69 lab=R}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l70 lab=O2}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l72 lab=VSS}
T {MNR: 0.3/0.13, O2 inverter} 1140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 780 0 0 {name=MPQE l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l73 lab=XQ}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l74 lab=ERASE}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l76 lab=VDD}
T {MPQE: 1.6/0.13, no set of Q while ERASE is high} 1740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 780 0 0 {name=MPQ l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 810 0 1 {name=l77 lab=Q}
C {devices/lab_pin.sym} 2380 780 0 0 {name=l78 lab=O1}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l79 lab=XQ}
C {devices/lab_pin.sym} 2420 780 0 1 {name=l80 lab=VDD}
T {MPQ: 1.6/0.13, sets Q: one stage from O1, 10 fF pin in about
50 ps} 2340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNQ l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l81 lab=Q}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l82 lab=R}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l84 lab=VSS}
T {MNQ: 0.8/0.13, resets Q} -60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1040 0 0 {name=MNQE l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l85 lab=Q}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l86 lab=ERASE}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l88 lab=VSS}
T {MNQE: 0.8/0.13, ERASE clears Q} 540 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1040 0 0 {name=MPB l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l89 lab=QB}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l90 lab=O2}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l92 lab=VDD}
T {MPB: 1.6/0.13, sets QB; gate load on O2 equal to MPQ's on O1} 1140 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1040 0 0 {name=MNB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l93 lab=QB}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l94 lab=S}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l96 lab=VSS}
T {MNB: 0.8/0.13, resets QB} 1740 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1040 0 0 {name=MPK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=l97 lab=QB}
C {devices/lab_pin.sym} 2380 1040 0 0 {name=l98 lab=Q}
C {devices/lab_pin.sym} 2420 1010 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 2420 1040 0 1 {name=l100 lab=VDD}
T {MPK1: 0.15/0.13, keeper, minimum: overridden by the drivers} 2340 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l101 lab=QB}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l102 lab=Q}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l104 lab=VSS}
T {MNK1: 0.15/0.13, keeper} -60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MPK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l105 lab=Q}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l106 lab=QB}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l108 lab=VDD}
T {MPK2: 0.3/0.13, keeper on the pin, holds Q between reads} 540 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MNK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l109 lab=Q}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l110 lab=QB}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l112 lab=VSS}
T {MNK2: 0.15/0.13, keeper} 1140 1360 0 0 0.2 0.2 {}
