v {xschem version=3.4.6 file_version=1.2
* ============================================================
* lg_latchl.sch        low-leakage D latch, transparent while G high
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {lg_latchl.sch   low-leakage D latch, transparent while G high} -400 -520 0 0 0.4 0.4 {}
T {First typed out from a device table; edited as a schematic since.} -400 -470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=G}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=Q}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=QN}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=0.26u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=gb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MP0: 0.45/0.26, gate inverter, long L for leakage} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=gb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {MN0: 0.15/0.13, gate inverter} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MT1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=D}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=G}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=m}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VSS}
T {MT1N: 0.15/0.13, input gate} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MT1P l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l13 lab=D}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=gb}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l15 lab=m}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VDD}
T {MT1P: 0.3/0.26, input gate, long L for leakage} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP1 l=0.26u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l17 lab=QN}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=m}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=VDD}
T {MP1: 0.45/0.26, forward inverter, long L} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l21 lab=QN}
C {devices/lab_pin.sym} 580 260 0 0 {name=l22 lab=m}
C {devices/lab_pin.sym} 620 290 0 1 {name=l23 lab=n1}
C {devices/lab_pin.sym} 620 260 0 1 {name=l24 lab=VSS}
T {MN1: 0.15/0.13, forward inverter, min stack} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MN1B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l25 lab=n1}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l26 lab=m}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l28 lab=VSS}
T {MN1B: 0.15/0.13, forward inverter, min stack} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MP2 l=0.26u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l29 lab=Q}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l30 lab=QN}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l32 lab=VDD}
T {MP2: 0.45/0.26, keeper inverter, also Q, long L} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l33 lab=Q}
C {devices/lab_pin.sym} -20 520 0 0 {name=l34 lab=QN}
C {devices/lab_pin.sym} 20 550 0 1 {name=l35 lab=n2}
C {devices/lab_pin.sym} 20 520 0 1 {name=l36 lab=VSS}
T {MN2: 0.15/0.13, keeper inverter, min stack} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MN2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l37 lab=n2}
C {devices/lab_pin.sym} 580 520 0 0 {name=l38 lab=QN}
C {devices/lab_pin.sym} 620 550 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 520 0 1 {name=l40 lab=VSS}
T {MN2B: 0.15/0.13, keeper inverter, min stack} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MT2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l41 lab=Q}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l42 lab=gb}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l43 lab=m}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l44 lab=VSS}
T {MT2N: 0.15/0.13, keeper gate} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MT2P l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l45 lab=Q}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l46 lab=G}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l47 lab=m}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l48 lab=VDD}
T {MT2P: 0.3/0.26, keeper gate, long L for leakage} 1740 580 0 0 0.2 0.2 {}
