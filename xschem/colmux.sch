v {xschem version=3.4.6 file_version=1.2
* ============================================================
* colmux.sch           2:1 column mux, CMOS transmission gates
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {colmux.sch   2:1 column mux, CMOS transmission gates} -400 -520 0 0 0.4 0.4 {}
T {First typed out from a device table; edited as a schematic since.} -400 -470 0 0 0.2 0.2 {}
T {Transmission gates: the NMOS half carries the write's 0 to the cell;} -400 -440 0 0 0.2 0.2 {}
T {the PMOS half passes the read signal near VDD and lets the bitline} -400 -420 0 0 0.2 0.2 {}
T {precharge take DL/DLB to the full rail (an NMOS alone stops at VDD - Vtn).} -400 -400 0 0 0.2 0.2 {}
T {DL/DLB have their own precharge on PRE_N: SEL is off between cycles, and a DL left split} -400 -380 0 0 0.2 0.2 {}
T {by the last read would share its charge into the next column's bitlines.} -400 -360 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=BL0}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=BLB0}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=BL1}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=BLB1}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=SEL0}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=SEL1}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=DL}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=DLB}
C {devices/ipin.sym} -400 -60 0 0 {name=p9 lab=PRE_N}
C {devices/iopin.sym} -400 -30 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 0 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=SEL0N}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SEL0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPI0: 0.3/0.13, local SEL0 inverter, drives two 0.8u gates} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNI0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=SEL0N}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=SEL0}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {MNI0: 0.15/0.13, local SEL0 inverter} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=SEL1N}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=SEL1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDD}
T {MPI1: 0.3/0.13, local SEL1 inverter} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=SEL1N}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=SEL1}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VSS}
T {MNI1: 0.15/0.13, local SEL1 inverter} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNBL0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=BL0}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=SEL0}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 lab=DL}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {MNBL0: 0.8/0.13, write path, 5x the cell pass gate} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MPBL0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 1 {name=l21 lab=DL}
C {devices/lab_pin.sym} 580 260 0 0 {name=l22 lab=SEL0N}
C {devices/lab_pin.sym} 620 230 0 1 {name=l23 lab=BL0}
C {devices/lab_pin.sym} 620 260 0 1 {name=l24 lab=VDD}
T {MPBL0: 0.8/0.13, read path near VDD, full-rail precharge of
DL} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MNBLB0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l25 lab=BLB0}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l26 lab=SEL0}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l27 lab=DLB}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l28 lab=VSS}
T {MNBLB0: 0.8/0.13, write path, 5x the cell pass gate} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MPBLB0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l29 lab=DLB}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l30 lab=SEL0N}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l31 lab=BLB0}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l32 lab=VDD}
T {MPBLB0: 0.8/0.13, read path near VDD, full-rail precharge of
DLB} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNBL1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l33 lab=BL1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l34 lab=SEL1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l35 lab=DL}
C {devices/lab_pin.sym} 20 520 0 1 {name=l36 lab=VSS}
T {MNBL1: 0.8/0.13, write path, 5x the cell pass gate} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MPBL1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 550 0 1 {name=l37 lab=DL}
C {devices/lab_pin.sym} 580 520 0 0 {name=l38 lab=SEL1N}
C {devices/lab_pin.sym} 620 490 0 1 {name=l39 lab=BL1}
C {devices/lab_pin.sym} 620 520 0 1 {name=l40 lab=VDD}
T {MPBL1: 0.8/0.13, read path near VDD, full-rail precharge of
DL} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MNBLB1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l41 lab=BLB1}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l42 lab=SEL1}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l43 lab=DLB}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l44 lab=VSS}
T {MNBLB1: 0.8/0.13, write path, 5x the cell pass gate} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MPBLB1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l45 lab=DLB}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l46 lab=SEL1N}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l47 lab=BLB1}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l48 lab=VDD}
T {MPBLB1: 0.8/0.13, read path near VDD, full-rail precharge of
DLB} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPDL l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l49 lab=DL}
C {devices/lab_pin.sym} -20 780 0 0 {name=l50 lab=PRE_N}
C {devices/lab_pin.sym} 20 750 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 20 780 0 1 {name=l52 lab=VDD}
T {MPDL: 0.4/0.13, DL from 0 V to VDD - 10 mV within the bitline's
precharge (DL is the smaller load)} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=MPDLB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 810 0 1 {name=l53 lab=DLB}
C {devices/lab_pin.sym} 580 780 0 0 {name=l54 lab=PRE_N}
C {devices/lab_pin.sym} 620 750 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 620 780 0 1 {name=l56 lab=VDD}
T {MPDLB: 0.4/0.13, as MPDL} 540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=MPDE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l57 lab=DL}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l58 lab=PRE_N}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l59 lab=DLB}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l60 lab=VDD}
T {MPDE: 0.3/0.13, equaliser: no split left on DL/DLB} 1140 840 0 0 0.2 0.2 {}
