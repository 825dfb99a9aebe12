v {xschem version=3.4.6 file_version=1.2
* ============================================================
* invl.sch             low-leakage minimum inverter
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {invl.sch   low-leakage minimum inverter} -400 -520 0 0 0.4 0.4 {}
T {First typed out from a device table; edited as a schematic since.} -400 -470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {devices/opin.sym} -400 -270 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.26u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=Y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MP: 0.45/0.26, long L: 1 nA off at ff 125 C} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=Y}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=n1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {MN1: 0.15/0.13, min stack: 1/3 the leakage} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=n1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VSS}
T {MN2: 0.15/0.13, min stack} 1140 60 0 0 0.2 0.2 {}
