v {xschem version=3.4.6 file_version=1.2
* ============================================================
* dffr.sch             D flip-flop, rising edge, asynchronous clear
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {dffr.sch   D flip-flop, rising edge, asynchronous clear} -400 -520 0 0 0.4 0.4 {}
T {First typed out from a device table; edited as a schematic since.} -400 -470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=CLK}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=CLR}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=QN}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=0.26u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=ckb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MP0: 0.45/0.26, clock inverter, off the CLK-Q path: long L} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {MN0: 0.15/0.13, clock inverter} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=cki}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDD}
T {MP1: 0.3/0.13, clock inverter} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=cki}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=ckb}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VSS}
T {MN1: 0.15/0.13, clock inverter} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MT1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=D}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=ckb}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 lab=m1}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {MT1N: 0.15/0.13, master input gate, open at CLK low} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MT1P l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 1 {name=l21 lab=D}
C {devices/lab_pin.sym} 580 260 0 0 {name=l22 lab=cki}
C {devices/lab_pin.sym} 620 230 0 1 {name=l23 lab=m1}
C {devices/lab_pin.sym} 620 260 0 1 {name=l24 lab=VDD}
T {MT1P: 0.3/0.26, master input gate, long L for leakage} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MP2 l=0.26u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l25 lab=m2}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l26 lab=m1}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l28 lab=VDD}
T {MP2: 0.45/0.26, master forward inverter, long L} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l29 lab=m2}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l30 lab=m1}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l32 lab=VSS}
T {MN2: 0.15/0.13, master forward inverter} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP3A l=0.26u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l33 lab=p3}
C {devices/lab_pin.sym} -20 520 0 0 {name=l34 lab=CLR}
C {devices/lab_pin.sym} 20 490 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 520 0 1 {name=l36 lab=VDD}
T {MP3A: 0.45/0.26, master keeper NOR, CLR forces m1 low; long
L} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MP3B l=0.26u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 550 0 1 {name=l37 lab=mf}
C {devices/lab_pin.sym} 580 520 0 0 {name=l38 lab=m2}
C {devices/lab_pin.sym} 620 490 0 1 {name=l39 lab=p3}
C {devices/lab_pin.sym} 620 520 0 1 {name=l40 lab=VDD}
T {MP3B: 0.45/0.26, master keeper NOR, long L} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MN3A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l41 lab=mf}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l42 lab=m2}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l44 lab=VSS}
T {MN3A: 0.15/0.13, master keeper NOR} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=MN3B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l45 lab=mf}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l46 lab=CLR}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l48 lab=VSS}
T {MN3B: 0.15/0.13, master keeper NOR} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MT2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l49 lab=mf}
C {devices/lab_pin.sym} -20 780 0 0 {name=l50 lab=cki}
C {devices/lab_pin.sym} 20 810 0 1 {name=l51 lab=m1}
C {devices/lab_pin.sym} 20 780 0 1 {name=l52 lab=VSS}
T {MT2N: 0.15/0.13, master keeper gate, closed at CLK low} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=MT2P l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 810 0 1 {name=l53 lab=mf}
C {devices/lab_pin.sym} 580 780 0 0 {name=l54 lab=ckb}
C {devices/lab_pin.sym} 620 750 0 1 {name=l55 lab=m1}
C {devices/lab_pin.sym} 620 780 0 1 {name=l56 lab=VDD}
T {MT2P: 0.3/0.26, master keeper gate, long L} 540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MT3N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l57 lab=m2}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l58 lab=cki}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l59 lab=s1}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l60 lab=VSS}
T {MT3N: 0.15/0.13, slave input gate, open at CLK high} 1140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 780 0 0 {name=MT3P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l61 lab=m2}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l62 lab=ckb}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l63 lab=s1}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l64 lab=VDD}
T {MT3P: 0.15/0.13, slave input gate} 1740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MP4A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l65 lab=p4}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l66 lab=CLR}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l68 lab=VDD}
T {MP4A: 0.6/0.13, output NOR, CLR forces Q low} -60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1040 0 0 {name=MP4B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l69 lab=Q}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l70 lab=s1}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l71 lab=p4}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l72 lab=VDD}
T {MP4B: 0.6/0.13, output NOR} 540 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=MN4A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l73 lab=Q}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l74 lab=s1}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l76 lab=VSS}
T {MN4A: 0.3/0.13, output NOR, drives a few gates} 1140 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1040 0 0 {name=MN4B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l77 lab=Q}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l78 lab=CLR}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l80 lab=VSS}
T {MN4B: 0.3/0.13, output NOR} 1740 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l81 lab=QN}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l82 lab=Q}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l84 lab=VDD}
T {MP5: 0.3/0.13, slave keeper inverter, also QN} -60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l85 lab=QN}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l86 lab=Q}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l88 lab=VSS}
T {MN5: 0.15/0.13, slave keeper inverter, also QN} 540 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MT4N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l89 lab=QN}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l90 lab=ckb}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l91 lab=s1}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l92 lab=VSS}
T {MT4N: 0.15/0.13, slave keeper gate, closed at CLK high} 1140 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=MT4P l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l93 lab=QN}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l94 lab=cki}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l95 lab=s1}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l96 lab=VDD}
T {MT4P: 0.3/0.26, slave keeper gate, long L} 1740 1360 0 0 0.2 0.2 {}
