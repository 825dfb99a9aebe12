v {xschem version=3.4.6 file_version=1.2
* ============================================================
* lg_rcd8.sch          RC delay, about 8 ns both edges, idles at 0 V
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {lg_rcd8.sch   RC delay, about 8 ns both edges, idles at 0 V} -400 -520 0 0 0.4 0.4 {}
T {First typed out from a device table; edited as a schematic since.} -400 -470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=CLR}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=zb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPI1: 0.3/0.13, buffer} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=zb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {MNI1: 0.15/0.13, buffer} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=z}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=zb}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDD}
T {MPI2: 0.6/0.13, drives R, small against R} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=z}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=zb}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VSS}
T {MNI2: 0.3/0.13, drives R, small against R} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R1 w=0.5e-6 l=88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 230 0 1 {name=l17 lab=z}
C {devices/lab_pin.sym} 0 290 0 1 {name=l18 lab=vr}
T {R1: rppd 0.5/88, 45 kohm: 25 uA from vg} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 260 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 230 0 1 {name=l19 lab=vr}
C {devices/lab_pin.sym} 600 290 0 1 {name=l20 lab=VSS}
T {C1: 8.2x8.2 um, 100 fF} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l21 lab=vr}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l22 lab=CLR}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l24 lab=VSS}
T {MC: 0.3/0.13, empties the cap when idle} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=SMP1 l=0.26u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l25 lab=Sp1}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l26 lab=vr}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l28 lab=VDD}
T {SMP1: 0.9/0.26, Schmitt pull-up stack} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=SMP2 l=0.26u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l29 lab=yb}
C {devices/lab_pin.sym} -20 520 0 0 {name=l30 lab=vr}
C {devices/lab_pin.sym} 20 490 0 1 {name=l31 lab=Sp1}
C {devices/lab_pin.sym} 20 520 0 1 {name=l32 lab=VDD}
T {SMP2: 0.9/0.26, Schmitt pull-up stack} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=SMPF l=0.26u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 550 0 1 {name=l33 lab=Sp1}
C {devices/lab_pin.sym} 580 520 0 0 {name=l34 lab=yb}
C {devices/lab_pin.sym} 620 490 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 620 520 0 1 {name=l36 lab=VDD}
T {SMPF: 0.45/0.26, Schmitt feedback} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=SMN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l37 lab=yb}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l38 lab=vr}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l39 lab=Sn1}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l40 lab=VSS}
T {SMN1: 0.3/0.13, Schmitt pull-down stack} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=SMN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l41 lab=Sn1}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l42 lab=vr}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l44 lab=VSS}
T {SMN2: 0.3/0.13, Schmitt pull-down stack} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=SMNF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l45 lab=Sn1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l46 lab=yb}
C {devices/lab_pin.sym} 20 810 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 20 780 0 1 {name=l48 lab=VSS}
T {SMNF: 0.3/0.13, Schmitt feedback} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=MPO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 810 0 1 {name=l49 lab=Y}
C {devices/lab_pin.sym} 580 780 0 0 {name=l50 lab=yb}
C {devices/lab_pin.sym} 620 750 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 620 780 0 1 {name=l52 lab=VDD}
T {MPO: 0.3/0.13, output inverter} 540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MNO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l53 lab=Y}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l54 lab=yb}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l56 lab=VSS}
T {MNO: 0.15/0.13, output inverter} 1140 840 0 0 0.2 0.2 {}
