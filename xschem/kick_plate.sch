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
T {Standby: plate at VK. HOLDOFF: an unselected unit (T low) takes its plate to VSS} -400 -440 0 0 0.2 0.2 {}
T {while the holder still holds RAIL. KICK: every plate to VSS, so only the selected} -400 -420 0 0 0.2 0.2 {}
T {units move RAIL. KICK low: plate back to VK through MPU.} -400 -400 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=KICK}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=HOLDOFF}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=GN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=KICK}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VSS}
T {MNA1: 0.15/0.13, AOI: plate low on KICK, or on HOLDOFF when
the unit is not selected} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=GN}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=HOLDOFF}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=NA}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VSS}
T {MNA2: 0.6/0.13} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNA3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=NA}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=TB}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {MNA3: 0.6/0.13} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MPA1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 1 {name=l21 lab=PA}
C {devices/lab_pin.sym} 580 260 0 0 {name=l22 lab=KICK}
C {devices/lab_pin.sym} 620 230 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 620 260 0 1 {name=l24 lab=VDD}
T {MPA1: 1.0/0.13} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MPA2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l25 lab=GN}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l26 lab=HOLDOFF}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l27 lab=PA}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l28 lab=VDD}
T {MPA2: 1.0/0.13} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MPA3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l29 lab=GN}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l30 lab=TB}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l31 lab=PA}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l32 lab=VDD}
T {MPA3: 1.0/0.13} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l33 lab=GP}
C {devices/lab_pin.sym} -20 520 0 0 {name=l34 lab=GN}
C {devices/lab_pin.sym} 20 490 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 520 0 1 {name=l36 lab=VDD}
T {MPI1: 0.6/0.13, G driver: 20 fF of gates in 0.2 ns; stacked,
since it is off in standby} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MPI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 550 0 1 {name=l37 lab=G}
C {devices/lab_pin.sym} 580 520 0 0 {name=l38 lab=GN}
C {devices/lab_pin.sym} 620 490 0 1 {name=l39 lab=GP}
C {devices/lab_pin.sym} 620 520 0 1 {name=l40 lab=VDD}
T {MPI2: 0.6/0.13} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l41 lab=G}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l42 lab=GN}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l44 lab=VSS}
T {MNI: 0.5/0.13} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=MN1 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l45 lab=P}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l46 lab=G}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l47 lab=NS1}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l48 lab=VSS}
T {MN1: 3.0/0.13, plate pull-down, stack of three for leakage:
RAIL to 90% in under 1 ns} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MN2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l49 lab=NS1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l50 lab=G}
C {devices/lab_pin.sym} 20 810 0 1 {name=l51 lab=NS2}
C {devices/lab_pin.sym} 20 780 0 1 {name=l52 lab=VSS}
T {MN2: 3.0/0.13} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MN3 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 1 {name=l53 lab=NS2}
C {devices/lab_pin.sym} 580 780 0 0 {name=l54 lab=G}
C {devices/lab_pin.sym} 620 810 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 620 780 0 1 {name=l56 lab=VSS}
T {MN3: 3.0/0.13} 540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=MPU l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l57 lab=P}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l58 lab=G}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l59 lab=VK}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l60 lab=VDD}
T {MPU: 0.15/0.2, weak plate pull-up from VK, about 45 kohm:
the plate rises over about 100 ns, so RAIL barely bumps} 1140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 780 0 0 {name=CU model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 750 0 1 {name=l61 lab=RAIL}
C {devices/lab_pin.sym} 1800 810 0 1 {name=l62 lab=P}
T {CU: 20x20 um, one unit Cu = 0.6 pF; top plate on RAIL} 1740 840 0 0 0.2 0.2 {}
