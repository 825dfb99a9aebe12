v {xschem version=3.4.6 file_version=1.2
* ============================================================
* welldrv.sch          erase well driver: tie, charge-set drop, clamp
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {welldrv.sch   erase well driver: tie, charge-set drop, clamp} -400 -520 0 0 0.4 0.4 {}
T {First typed out from a device table; edited as a schematic since.} -400 -470 0 0 0.2 0.2 {}
T {KICK: SC (reset to VSS while ERASE was low) shares charge with NWE,} -400 -440 0 0 0.2 0.2 {}
T {VDD - NWE = VDD * Cs / (Cs + Cnwe).} -400 -420 0 0 0.2 0.2 {}
T {A second KICK without a re-tie finds SC at the shared level and adds no drop.} -400 -400 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=KICK}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=ERASE}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=NWE}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=NWE}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ERASE}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MT: 4/0.13, tie: NWE to VDD while ERASE is low} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l5 lab=EN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=ERASE}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VDD}
T {MEP: 0.5/0.13} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=EN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=ERASE}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VSS}
T {MEN: 0.3/0.13} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MKP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l13 lab=KN}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=KICK}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VDD}
T {MKP: 1/0.13} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MKN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=KN}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=KICK}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {MKN: 0.5/0.13} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l21 lab=SC}
C {devices/lab_pin.sym} 580 260 0 0 {name=l22 lab=EN}
C {devices/lab_pin.sym} 620 290 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 260 0 1 {name=l24 lab=VSS}
T {MR: 0.5/0.13, share cap reset, only while the tie is on} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l25 lab=SM}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l26 lab=KN}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l27 lab=NWE}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l28 lab=VDD}
T {MS1: 1/0.13, share switch: PMOS, since an NMOS stalls near
VDD - Vt(body) = 0.7 V; stacked for leakage, small for
little charge injection} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l29 lab=SC}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l30 lab=KN}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l31 lab=SM}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l32 lab=VDD}
T {MS2: 1/0.13} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CS model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 1 {name=l33 lab=SC}
C {devices/lab_pin.sym} 0 550 0 1 {name=l34 lab=VSS}
T {CS: 6.4x6.4 um, about 0.26 of the shared charge, VDD - NWE =
0.26 VDD} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 550 0 1 {name=l35 lab=NWE}
C {devices/lab_pin.sym} 580 520 0 0 {name=l36 lab=NWE}
C {devices/lab_pin.sym} 620 490 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 620 520 0 1 {name=l38 lab=VDD}
T {MC: 2/0.13, diode clamp: backstop at about 0.4 V below VDD} 540 580 0 0 0.2 0.2 {}
