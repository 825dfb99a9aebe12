v {xschem version=3.4.6 file_version=1.2
* ============================================================
* kick_holder.sch      rail holder with its gate switch, and the ballast
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {kick_holder.sch   rail holder with its gate switch, and the ballast} -400 -520 0 0 0.4 0.4 {}
T {First typed out from a device table; edited as a schematic since.} -400 -470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=HOLDOFF}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=RAIL}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MH l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=RAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=GH}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MH: 40/0.13 in 20 fingers, about 18 ohm at VDD = 1.2 V, ties
RAIL to VSS} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MGP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l5 lab=GP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=HD}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VDD}
T {MGP1: 4/0.13, gate to VDD when HD low; stacked to halve the
1.9 V across it in a kick} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MGP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=GH}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=HD}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=GP}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDD}
T {MGP2: 4/0.13} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MGN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=GH}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=HD}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=GN}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VSS}
T {MGN1: 2/0.13, gate to RAIL when HD high: holder off in 0.1
ns; stacked for leakage} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MGN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=GN}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=HD}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 lab=RAIL}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {MGN2: 2/0.13} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MD1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 1 {name=l21 lab=DN}
C {devices/lab_pin.sym} 580 260 0 0 {name=l22 lab=HOLDOFF}
C {devices/lab_pin.sym} 620 230 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 620 260 0 1 {name=l24 lab=VDD}
T {MD1P: 0.5/0.13} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MD1N l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l25 lab=DN}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l26 lab=HOLDOFF}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l28 lab=VSS}
T {MD1N: 0.15/1, slow fall of DN: the delay} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 260 0 0 {name=CDLY model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l29 lab=DN}
C {devices/lab_pin.sym} 1800 290 0 1 {name=l30 lab=VSS}
T {CDLY: 6x6 um, delay} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MD2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l31 lab=HDL}
C {devices/lab_pin.sym} -20 520 0 0 {name=l32 lab=DN}
C {devices/lab_pin.sym} 20 490 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 20 520 0 1 {name=l34 lab=VDD}
T {MD2P: 0.3/0.13} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MD2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l35 lab=HDL}
C {devices/lab_pin.sym} 580 520 0 0 {name=l36 lab=DN}
C {devices/lab_pin.sym} 620 550 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 620 520 0 1 {name=l38 lab=VSS}
T {MD2N: 0.3/0.13} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=MNDP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l39 lab=HDN}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l40 lab=HOLDOFF}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l42 lab=VDD}
T {MNDP1: 1/0.13, NAND: HD falls at once when HOLDOFF falls} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MNDP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l43 lab=HDN}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l44 lab=HDL}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l46 lab=VDD}
T {MNDP2: 1/0.13} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNDN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l47 lab=HDN}
C {devices/lab_pin.sym} -20 780 0 0 {name=l48 lab=HOLDOFF}
C {devices/lab_pin.sym} 20 810 0 1 {name=l49 lab=NDM}
C {devices/lab_pin.sym} 20 780 0 1 {name=l50 lab=VSS}
T {MNDN1: 1/0.13} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MNDN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 1 {name=l51 lab=NDM}
C {devices/lab_pin.sym} 580 780 0 0 {name=l52 lab=HDL}
C {devices/lab_pin.sym} 620 810 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 620 780 0 1 {name=l54 lab=VSS}
T {MNDN2: 1/0.13} 540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=MHDP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l55 lab=HDP}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l56 lab=HDN}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l58 lab=VDD}
T {MHDP1: 1/0.13, drives the four gate switches (30 fF);
stacked, off in standby} 1140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 780 0 0 {name=MHDP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l59 lab=HD}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l60 lab=HDN}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l61 lab=HDP}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l62 lab=VDD}
T {MHDP2: 1/0.13} 1740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MHDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l63 lab=HD}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l64 lab=HDN}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l66 lab=VSS}
T {MHDN: 1/0.13} -60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1040 0 0 {name=CX1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1010 0 1 {name=l67 lab=RAIL}
C {devices/lab_pin.sym} 600 1070 0 1 {name=l68 lab=VSS}
T {CX1: 20x20 um, one of 5 units: ballast Cx sets the depth per
code} 540 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1040 0 0 {name=CX2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1010 0 1 {name=l69 lab=RAIL}
C {devices/lab_pin.sym} 1200 1070 0 1 {name=l70 lab=VSS}
T {CX2: 20x20 um} 1140 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1040 0 0 {name=CX3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1010 0 1 {name=l71 lab=RAIL}
C {devices/lab_pin.sym} 1800 1070 0 1 {name=l72 lab=VSS}
T {CX3: 20x20 um} 1740 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CX4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l73 lab=RAIL}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l74 lab=VSS}
T {CX4: 20x20 um} -60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1300 0 0 {name=CX5 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1270 0 1 {name=l75 lab=RAIL}
C {devices/lab_pin.sym} 600 1330 0 1 {name=l76 lab=VSS}
T {CX5: 20x20 um} 540 1360 0 0 0.2 0.2 {}
