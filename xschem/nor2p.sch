v {xschem version=3.4.6 file_version=1.2
* ============================================================
* nor2p.sch            two-input NOR, strong pull-up, A idles high
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {nor2p.sch   two-input NOR, strong pull-up, A idles high} -400 -520 0 0 0.4 0.4 {}
T {First typed out from a device table; edited as a schematic since.} -400 -470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=B}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA l=0.26u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=p1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPA: 3/0.26 in 2 fingers, fast rise; A idles high: long L
for leakage} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPB l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l5 lab=Y}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=p1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VDD}
T {MPB: 2/0.13 in 2 fingers, fast rise; B idles low, this one
is on} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=Y}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VSS}
T {MNA: 0.15/0.13, min} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=Y}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VSS}
T {MNB: 0.15/0.13, min} 1740 60 0 0 0.2 0.2 {}
