v {xschem version=3.4.6 file_version=1.2
* ============================================================
* wdrv.sch             Write driver, tri-state on WE
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {wdrv.sch   Write driver, tri-state on WE} -400 -520 0 0 0.4 0.4 {}
T {First typed out from a device table; edited as a schematic since.} -400 -470 0 0 0.2 0.2 {}
T {WE high: DL = D, DLB = not D (tri-state inverters). WE low: both off.} -400 -440 0 0 0.2 0.2 {}
T {In erase keep D low: the DLB pull-down is then a stack of two off devices.} -400 -420 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=WE}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=DL}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=DLB}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=DN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPD: 0.6/0.13, D inverter, drives 1.6u of gate} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=DN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {MND: 0.3/0.13, D inverter} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPW l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=WEN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=WE}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDD}
T {MPW: 0.6/0.13, WE inverter} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=WEN}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=WE}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VSS}
T {MNW: 0.3/0.13, WE inverter} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l17 lab=XPA}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=DN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=VDD}
T {MPA: 1.0/0.13, restores the high line to VDD} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MPAE l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 1 {name=l21 lab=DL}
C {devices/lab_pin.sym} 580 260 0 0 {name=l22 lab=WEN}
C {devices/lab_pin.sym} 620 230 0 1 {name=l23 lab=XPA}
C {devices/lab_pin.sym} 620 260 0 1 {name=l24 lab=VDD}
T {MPAE: 1.0/0.13, enable, next to the output} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MNAE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l25 lab=DL}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l26 lab=WE}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l27 lab=XNA}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l28 lab=VSS}
T {MNAE: 0.6/0.13, enable; flips the cell in 0.2 ns, no wider:
a gate at VSS leaks once DLB follows RAIL below VSS} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MNA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l29 lab=XNA}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l30 lab=DN}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l32 lab=VSS}
T {MNA: 0.6/0.13, pulls DL low for D = 0} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l33 lab=XPB}
C {devices/lab_pin.sym} -20 520 0 0 {name=l34 lab=D}
C {devices/lab_pin.sym} 20 490 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 520 0 1 {name=l36 lab=VDD}
T {MPB: 1.0/0.13, as MPA} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MPBE l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 550 0 1 {name=l37 lab=DLB}
C {devices/lab_pin.sym} 580 520 0 0 {name=l38 lab=WEN}
C {devices/lab_pin.sym} 620 490 0 1 {name=l39 lab=XPB}
C {devices/lab_pin.sym} 620 520 0 1 {name=l40 lab=VDD}
T {MPBE: 1.0/0.13, as MPAE} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MNBE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l41 lab=DLB}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l42 lab=WE}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l43 lab=XNB}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l44 lab=VSS}
T {MNBE: 0.6/0.13, as MNAE} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=MNB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l45 lab=XNB}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l46 lab=D}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l48 lab=VSS}
T {MNB: 0.6/0.13, pulls DLB low for D = 1} 1740 580 0 0 0.2 0.2 {}
