v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell.sch   split-well 6T cell, erasable to 1} -400 -420 0 0 0.4 0.4 {}
T {PGL: 0.15/0.13, minimum pass gate; NL is twice it for read stability} -400 -330 0 0 0.2 0.2 {}
T {PL: 0.15/0.13, normal pull-up in its own well NWE (forward bias lifts the left trip point)} -60 -330 0 0 0.2 0.2 {}
T {NL: 0.45/0.13, 3x PGL: a read must not lift Q near the low right trip point} -60 -300 0 0 0.2 0.2 {}
T {PR: 0.15/4.0, deliberately weak: NR at Vgs = d (0.38 V at tt) wins the erase fight} 300 -330 0 0 0.2 0.2 {}
T {NR: 0.50/0.13, sets the flip kick and the right trip point; no wider, for leakage and hold SNM} 300 -300 0 0 0.2 0.2 {}
T {PGR: 0.15/0.13, minimum pass gate} 640 -330 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -240 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -380 -210 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -380 -180 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -380 -150 0 0 {name=p4 lab=NWE}
C {devices/iopin.sym} -380 -120 0 0 {name=p5 lab=RAIL}
C {devices/iopin.sym} -380 -90 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -380 -60 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=PGL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l1 lab=BL}
C {devices/lab_pin.sym} -220 0 0 0 {name=l2 lab=WL}
C {devices/lab_pin.sym} -180 30 0 0 {name=l3 lab=Q}
C {devices/lab_pin.sym} -180 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=PL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l6 lab=QB}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l7 lab=Q}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l8 lab=NWE}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=NL l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 0 {name=l9 lab=Q}
C {devices/lab_pin.sym} -20 80 0 0 {name=l10 lab=QB}
C {devices/lab_pin.sym} 20 110 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 80 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -80 0 0 {name=PR l=4.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -110 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 340 -80 0 0 {name=l14 lab=Q}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l15 lab=QB}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 80 0 0 {name=NR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 50 0 0 {name=l17 lab=QB}
C {devices/lab_pin.sym} 340 80 0 0 {name=l18 lab=Q}
C {devices/lab_pin.sym} 380 110 0 0 {name=l19 lab=RAIL}
C {devices/lab_pin.sym} 380 80 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=PGR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l21 lab=BLB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=WL}
C {devices/lab_pin.sym} 620 30 0 0 {name=l23 lab=QB}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 lab=VSS}
