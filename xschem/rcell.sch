v {xschem version=3.4.6 file_version=1.2
* ============================================================
* rcell.sch            Replica cell: pass gate and pull-down
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {rcell.sch   Replica cell: pass gate and pull-down} -400 -520 0 0 0.4 0.4 {}
T {The read path of a cell holding 0: pass gate into a pull-down held on.} -400 -440 0 0 0.2 0.2 {}
T {WL on the replica wordline: discharges the replica bitline as a cell does.} -400 -420 0 0 0.2 0.2 {}
T {WL at VSS: a dummy cell, its junction and leakage on the replica bitline.} -400 -400 0 0 0.2 0.2 {}
T {BL at VSS: gate load of a row's pass gate on the replica wordline.} -400 -380 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=WL}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=PG l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=BL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=WL}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=X}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {PG: 0.15/0.13, as the cell's pass gate} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=PD l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {PD: 0.45/0.13, as the cell's NL, gate held at VDD} 540 60 0 0 0.2 0.2 {}
