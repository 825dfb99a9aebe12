v {xschem version=3.4.6 file_version=1.2
* ============================================================
* lg_hdr.sch           power switch for the erase sequencer
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {lg_hdr.sch   power switch for the erase sequencer} -400 -520 0 0 0.4 0.4 {}
T {First typed out from a device table; edited as a schematic since.} -400 -470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=ENN}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VG}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=VG}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ENN}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MP1: 4/0.26 in 2 fingers, long L: 11 nA off, wakes in 0.4
ns, 20 mV drop on} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=VG}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=ENN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {MN1: 1/0.13, empties VG when off: no floating rail} 540 60 0 0 0.2 0.2 {}
