v {xschem version=3.4.6 file_version=1.2
* ============================================================
* lg_dlyl.sch          low-leakage delay stage, Y = A and EN, slow rise
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {lg_dlyl.sch   low-leakage delay stage, Y = A and EN, slow rise} -400 -520 0 0 0.4 0.4 {}
T {First typed out from a device table; edited as a schematic since.} -400 -470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPA: 0.6/0.26, fast reset of x, long L for leakage} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPE l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l5 lab=x}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VDD}
T {MPE: 0.6/0.26, fast reset when EN falls, long L} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=x}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=n1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VSS}
T {MNA: 0.15/0.13, weak min stack: the delay} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=n1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VSS}
T {MNE: 0.15/0.13, weak min stack: the delay} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 1 {name=l17 lab=x}
C {devices/lab_pin.sym} 0 290 0 1 {name=l18 lab=VSS}
T {C1: 4x4 um, 24 fF load, 0.5 ns a stage} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MPO l=0.26u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 1 {name=l19 lab=Y}
C {devices/lab_pin.sym} 580 260 0 0 {name=l20 lab=x}
C {devices/lab_pin.sym} 620 230 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 620 260 0 1 {name=l22 lab=VDD}
T {MPO: 0.45/0.26, output inverter, long L for leakage} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MNO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l23 lab=Y}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l24 lab=x}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l26 lab=VSS}
T {MNO: 0.15/0.13, output inverter} 1140 320 0 0 0.2 0.2 {}
