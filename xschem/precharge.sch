v {xschem version=3.4.6 file_version=1.2
* ============================================================
* precharge.sch        Bitline precharge, equaliser and erase clamp
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {precharge.sch   Bitline precharge, equaliser and erase clamp} -400 -520 0 0 0.4 0.4 {}
T {First typed out from a device table; edited as a schematic since.} -400 -470 0 0 0.2 0.2 {}
T {PRE_N low: precharge and equalise to VDD. BLCLR high: BL, BLB to VSS.} -400 -440 0 0 0.2 0.2 {}
T {During the kick a floating BLB follows RAIL below VSS and MNR1/MNR2} -400 -420 0 0 0.2 0.2 {}
T {(gate at VSS) conduct; a BLCLR low level at RAIL stops it.} -400 -400 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=PRE_N}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=BLCLR}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=BL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PRE_N}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPL: 0.6/0.13, BL 0 V to VDD-10 mV in < 1 ns (about 20 fF
with DL)} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l5 lab=BLB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=PRE_N}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VDD}
T {MPR: 0.6/0.13, as MPL} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=BL}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=PRE_N}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=BLB}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDD}
T {MPE: 0.3/0.13, equaliser, shares the written side's charge} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=BL}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=BLCLR}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=XL}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VSS}
T {MNL1: 0.3/0.13, BL below 0.1 V in about 0.5 ns of the 2 ns
clear} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNL2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=XL}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=BLCLR}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {MNL2: 0.3/0.13, stack of two: less leak once BL follows RAIL
below VSS} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MNR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l21 lab=BLB}
C {devices/lab_pin.sym} 580 260 0 0 {name=l22 lab=BLCLR}
C {devices/lab_pin.sym} 620 290 0 1 {name=l23 lab=XR}
C {devices/lab_pin.sym} 620 260 0 1 {name=l24 lab=VSS}
T {MNR1: 0.3/0.13, as MNL1} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MNR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l25 lab=XR}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l26 lab=BLCLR}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l28 lab=VSS}
T {MNR2: 0.3/0.13, as MNL2} 1140 320 0 0 0.2 0.2 {}
