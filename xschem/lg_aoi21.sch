v {xschem version=3.4.6 file_version=1.2
* ============================================================
* lg_aoi21.sch         and-or-invert, Y = not (A1 and A2 or B)
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {lg_aoi21.sch   and-or-invert, Y = not (A1 and A2 or B)} -400 -520 0 0 0.4 0.4 {}
T {First typed out from a device table; edited as a schematic since.} -400 -470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=A1}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=A2}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=B}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=p1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPA1: 0.6/0.13, on when idle} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l5 lab=p1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=A2}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VDD}
T {MPA2: 0.6/0.13, on when idle} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=Y}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=B}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=p1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDD}
T {MPB: 1.2/0.13, on when idle; ends BLCLR fast} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNA1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=Y}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=A1}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=n1}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VSS}
T {MNA1: 0.8/0.13, fast fall into a driver gate, 2-stack} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNA2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=n1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=A2}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {MNA2: 0.8/0.13, 2-stack; A2 idles high} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l21 lab=Y}
C {devices/lab_pin.sym} 580 260 0 0 {name=l22 lab=B}
C {devices/lab_pin.sym} 620 290 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 260 0 1 {name=l24 lab=VSS}
T {MNB: 0.3/0.13, holds Y low after the edge} 540 320 0 0 0.2 0.2 {}
