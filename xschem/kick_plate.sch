v {xschem version=3.4.6 file_version=1.2
* ============================================================
* kick_plate.sch       one unit of the kick bank: cap and plate driver
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {kick_plate.sch   one unit of the kick bank: cap and plate driver} -400 -520 0 0 0.4 0.4 {}
T {First typed out from a device table; edited as a schematic since.} -400 -470 0 0 0.2 0.2 {}
T {A selected unit (T high) rests at VK and falls to VSS on KICK; an unselected unit rests at VSS,} -400 -440 0 0 0.2 0.2 {}
T {so it costs no charge in an erase. KICK low: a selected plate rises to VK through MPU while} -400 -420 0 0 0.2 0.2 {}
T {the holder is still off, so RAIL comes back with the bank's own charge. BOOST pulls the plate up from} -400 -400 0 0 0.2 0.2 {}
T {VDD through MB1, MB2 until RAIL is nearly back, because VK alone supplies too little current.} -400 -380 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=KICK}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=BOOST}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=T}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=RAIL}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=VK}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MTP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=TB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=T}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MTP: 0.15/0.13, TB = not T} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MTN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=TB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=T}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {MTN: 0.15/0.13} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MRP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=PA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=KICK}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDD}
T {MRP1: 0.3/0.13, NOR of KICK and TB: GN falls, and the plate
falls, on KICK or when the unit is not selected} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MRP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l13 lab=GN}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=TB}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l15 lab=PA}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VDD}
T {MRP2: 0.3/0.13, small: GN rises only at release} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MRN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=GN}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=KICK}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {MRN1: 0.5/0.13, GN falls on KICK: the kick path} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MRN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l21 lab=GN}
C {devices/lab_pin.sym} 580 260 0 0 {name=l22 lab=TB}
C {devices/lab_pin.sym} 620 290 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 260 0 1 {name=l24 lab=VSS}
T {MRN2: 0.15/0.13} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MPI1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l25 lab=GP}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l26 lab=GN}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l28 lab=VDD}
T {MPI1: 3/0.13 in 2 fingers, G driver: 90 fF of gates in
0.2 ns; three high, since a selected unit holds it off in standby} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MPI2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l29 lab=GQ}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l30 lab=GN}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l31 lab=GP}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l32 lab=VDD}
T {MPI2: 3/0.13 in 2 fingers} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l33 lab=G}
C {devices/lab_pin.sym} -20 520 0 0 {name=l34 lab=GN}
C {devices/lab_pin.sym} 20 550 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 520 0 1 {name=l36 lab=VSS}
T {MNI: 0.5/0.13, G falls only at release} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MN1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l37 lab=P}
C {devices/lab_pin.sym} 580 520 0 0 {name=l38 lab=G}
C {devices/lab_pin.sym} 620 550 0 1 {name=l39 lab=NS1}
C {devices/lab_pin.sym} 620 520 0 1 {name=l40 lab=VSS}
T {MN1: 10/0.13 in 4 fingers, plate pull-down, stack of three for
leakage: 1.84 pF to VSS in about 1 ns} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MN2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l41 lab=NS1}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l42 lab=G}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l43 lab=NS2}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l44 lab=VSS}
T {MN2: 10/0.13 in 4 fingers} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=MN3 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l45 lab=NS2}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l46 lab=G}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l48 lab=VSS}
T {MN3: 10/0.13 in 4 fingers} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l49 lab=P}
C {devices/lab_pin.sym} -20 780 0 0 {name=l50 lab=G}
C {devices/lab_pin.sym} 20 750 0 1 {name=l51 lab=VK}
C {devices/lab_pin.sym} 20 780 0 1 {name=l52 lab=VDD}
T {MPU: 2/0.13, plate pull-up from VK: the plate rises in a few ns
when VK can supply it; gate at VDD holds an unselected unit off} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 780 0 0 {name=CU model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 750 0 1 {name=l53 lab=RAIL}
C {devices/lab_pin.sym} 600 810 0 1 {name=l54 lab=P}
T {CU: 35x35 um, one unit Cu = 1.84 pF; top plate on RAIL} 540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MB1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l56 lab=BOOST}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l57 lab=BM}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l58 lab=VSS}
T {MB1: 3/0.13 in 2 fingers, release boost from VDD; NMOS, so that
its gate at VSS holds it off below a plate at VK in standby} 1140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=MB2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l59 lab=BM}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l60 lab=GN}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l61 lab=P}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l62 lab=VSS}
T {MB2: 3/0.13 in 2 fingers, selected units only (GN high)} 1740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPI3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l63 lab=G}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l64 lab=GN}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l65 lab=GQ}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l66 lab=VDD}
T {MPI3: 3/0.13 in 2 fingers} -60 1100 0 0 0.2 0.2 {}
