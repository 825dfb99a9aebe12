v {xschem version=3.4.6 file_version=1.2
* ============================================================
* inv4.sch             strong buffer inverter, long pull-up
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {inv4.sch   strong buffer inverter, long pull-up} -400 -520 0 0 0.4 0.4 {}
T {First typed out from a device table; edited as a schematic since.} -400 -470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {devices/opin.sym} -400 -270 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.26u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=Y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MP: 3/0.26 in 2 fingers, long L: 100 fF in 0.2 ns, 1/3 the
leakage of L 0.13} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=Y}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {MN: 1/0.13, 100 fF in 0.1 ns} 540 60 0 0 0.2 0.2 {}
