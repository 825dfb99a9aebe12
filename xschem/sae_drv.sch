v {xschem version=3.4.6 file_version=1.2
* ============================================================
* sae_drv.sch          Sense enable driver from the replica bitline
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {sae_drv.sch   Sense enable driver from the replica bitline} -400 -520 0 0 0.4 0.4 {}
T {SAE = (RBL low) and G. G (read cycle, no erase) settles before the replica} -400 -440 0 0 0.2 0.2 {}
T {bitline falls, so RBL sees three gates to SAE. The input inverter is skewed} -400 -420 0 0 0.2 0.2 {}
T {high: it trips as RBL passes about 0.6 V.} -400 -400 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=RBL}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=G}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=SAE}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=RB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=RBL}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MP1: 1.2/0.13, RBL inverter, wide: trip point above VDD/2} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=RB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=RBL}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {MN1: 0.3/0.13, RBL inverter} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=SX}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=RB}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDD}
T {MP2A: 1.2/0.13, NAND, takes SAE low at the cycle end} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP2B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l13 lab=SX}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=G}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VDD}
T {MP2B: 1.2/0.13, NAND} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MN2A l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l17 lab=SX}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l18 lab=RB}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l19 lab=NX}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l20 lab=VSS}
T {MN2A: 1.6/0.13, NAND stack, on the SAE rising path; drives
the output stage at a fan-out of about five} 2340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN2B l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 lab=NX}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 lab=G}
C {devices/lab_pin.sym} 20 290 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l24 lab=VSS}
T {MN2B: 1.6/0.13, NAND stack} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MP3 l=0.13u w=8.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 1 {name=l25 lab=SAE}
C {devices/lab_pin.sym} 580 260 0 0 {name=l26 lab=SX}
C {devices/lab_pin.sym} 620 230 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 620 260 0 1 {name=l28 lab=VDD}
T {MP3: 8/0.13, SAE up: eight 3 um tails and their
precharge gates (about 40 fF) in 50 ps} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MN3 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l29 lab=SAE}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l30 lab=SX}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l32 lab=VSS}
T {MN3: 3/0.13, SAE down} 1140 320 0 0 0.2 0.2 {}
