v {xschem version=3.4.6 file_version=1.2
* ============================================================
* wldrv.sch            Wordline driver: NAND3 and inverter
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {wldrv.sch   Wordline driver: NAND3 and inverter} -400 -520 0 0 0.4 0.4 {}
T {First typed out from a device table; edited as a schematic since.} -400 -470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=PA}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=PB}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=WL}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=WLS}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=WLN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PA}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPA: 0.45/0.13, NAND3} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPB l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l5 lab=WLN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VDD}
T {MPB: 0.45/0.13, NAND3} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPE l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=WLN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=EN}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDD}
T {MPE: 0.9/0.13, NAND3, wider: WLEN low turns WL off fast} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNE l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=WLN}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=X1}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VSS}
T {MNE: 0.9/0.13, NAND3, EN next to the output for the fast
fall} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNA l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=X1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=PA}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 lab=X2}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {MNA: 0.9/0.13, NAND3, stack of three} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MNB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l21 lab=X2}
C {devices/lab_pin.sym} 580 260 0 0 {name=l22 lab=PB}
C {devices/lab_pin.sym} 620 290 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 260 0 1 {name=l24 lab=VSS}
T {MNB: 0.9/0.13, NAND3} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MPO l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l25 lab=WL}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l26 lab=WLN}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l28 lab=VDD}
T {MPO: 2.0/0.13, WL 10-90% < 0.3 ns into about 20 fF} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MNO l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l29 lab=WL}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l30 lab=WLN}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l31 lab=WLS}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l32 lab=VSS}
T {MNO: 1.0/0.13, as MPO, WL low fast on WLEN fall. Source on WLS (RAIL):
an unselected WL follows the kicked rail, so pass gates of cells at 1 stay off} 1740 320 0 0 0.2 0.2 {}
