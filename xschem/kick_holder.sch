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
T {The holder lets go of RAIL at once on HOLDOFF and ties it again only once KD (KICK with its fall} -400 -440 0 0 0.2 0.2 {}
T {delayed about 5 ns) has fallen too. Between KICK falling and KD falling, BOOST is high while RAIL} -400 -420 0 0 0.2 0.2 {}
T {is more than about 40 mV below VSS, so the plates rise from VDD and RAIL comes back with the bank's charge.} -400 -400 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -330 0 0 {name=p0 lab=KICK}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=HOLDOFF}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=RAIL}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=BOOST}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l21 lab=KN}
C {devices/lab_pin.sym} 580 260 0 0 {name=l22 lab=KICK}
C {devices/lab_pin.sym} 620 290 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 260 0 1 {name=l24 lab=VSS}
T {MKN: 0.3/0.13, KN falls at once when KICK rises} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MKP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l25 lab=KR}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l26 lab=KICK}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l28 lab=VDD}
T {MKP: 0.3/0.13, KN rises through RKD after KICK falls} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 260 0 0 {name=CKD model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l29 lab=KN}
C {devices/lab_pin.sym} 1800 290 0 1 {name=l30 lab=VSS}
T {CKD: 8x8 um, release delay: KD falls about 5 ns after KICK,
before the sequencer's done at 8 ns; RC like its delays} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MKIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l31 lab=KD}
C {devices/lab_pin.sym} -20 520 0 0 {name=l32 lab=KN}
C {devices/lab_pin.sym} 20 490 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 20 520 0 1 {name=l34 lab=VDD}
T {MKIP: 0.3/0.13, KD = KICK with its fall delayed: the
holder ties RAIL when KD falls} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MKIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l35 lab=KD}
C {devices/lab_pin.sym} 580 520 0 0 {name=l36 lab=KN}
C {devices/lab_pin.sym} 620 550 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 620 520 0 1 {name=l38 lab=VSS}
T {MKIN: 0.3/0.13} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=MNRP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l39 lab=NRM}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l40 lab=HOLDOFF}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l42 lab=VDD}
T {MNRP1: 1/0.13, NOR: the holder lets go at once on HOLDOFF and
ties RAIL only once KD has fallen too} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MNRP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l43 lab=HDN}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l44 lab=KD}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l45 lab=NRM}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l46 lab=VDD}
T {MNRP2: 1/0.13} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNRN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l47 lab=HDN}
C {devices/lab_pin.sym} -20 780 0 0 {name=l48 lab=HOLDOFF}
C {devices/lab_pin.sym} 20 810 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 20 780 0 1 {name=l50 lab=VSS}
T {MNRN1: 0.5/0.13} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MNRN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 1 {name=l51 lab=HDN}
C {devices/lab_pin.sym} 580 780 0 0 {name=l52 lab=KD}
C {devices/lab_pin.sym} 620 810 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 620 780 0 1 {name=l54 lab=VSS}
T {MNRN2: 0.5/0.13} 540 840 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 600 1040 0 0 {name=CX1 model=cap_cmim w=34e-6 l=34e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1010 0 1 {name=l67 lab=RAIL}
C {devices/lab_pin.sym} 600 1070 0 1 {name=l68 lab=VSS}
T {CX1: 34x34 um, 1.74 pF, one of six: the ballast Cx = 10.4 pF, with
the array's 0.95 pF, sets the depth per code} 540 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1040 0 0 {name=CX2 model=cap_cmim w=34e-6 l=34e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1010 0 1 {name=l69 lab=RAIL}
C {devices/lab_pin.sym} 1200 1070 0 1 {name=l70 lab=VSS}
T {CX2: 34x34 um} 1140 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1040 0 0 {name=CX3 model=cap_cmim w=34e-6 l=34e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1010 0 1 {name=l71 lab=RAIL}
C {devices/lab_pin.sym} 1800 1070 0 1 {name=l72 lab=VSS}
T {CX3: 34x34 um} 1740 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CX4 model=cap_cmim w=34e-6 l=34e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l73 lab=RAIL}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l74 lab=VSS}
T {CX4: 34x34 um} -60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1300 0 0 {name=CX5 model=cap_cmim w=34e-6 l=34e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1270 0 1 {name=l75 lab=RAIL}
C {devices/lab_pin.sym} 600 1330 0 1 {name=l76 lab=VSS}
T {CX5: 34x34 um} 540 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1300 0 0 {name=CX6 model=cap_cmim w=34e-6 l=34e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1270 0 1 {name=l77 lab=RAIL}
C {devices/lab_pin.sym} 1200 1330 0 1 {name=l78 lab=VSS}
T {CX6: 34x34 um} 1140 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 1300 0 0 {name=RKD w=0.5e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 1270 0 1 {name=l200 lab=KR}
C {devices/lab_pin.sym} 1800 1330 0 1 {name=l201 lab=KN}
T {RKD: rhigh 0.5/20, 54 kohm} 1740 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MKBP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l202 lab=VDD}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l203 lab=KD}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l204 lab=KDB}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l205 lab=VDD}
T {MKBP: 0.15/0.13, KDB = not KD} -60 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1560 0 0 {name=MKBN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l206 lab=KDB}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l207 lab=KD}
C {devices/lab_pin.sym} 620 1590 0 1 {name=l208 lab=VSS}
C {devices/lab_pin.sym} 620 1560 0 1 {name=l209 lab=VSS}
T {MKBN: 0.15/0.13} 540 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1560 0 0 {name=MEP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l210 lab=VDD}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l211 lab=KICK}
C {devices/lab_pin.sym} 1220 1590 0 1 {name=l212 lab=EM}
C {devices/lab_pin.sym} 1220 1560 0 1 {name=l213 lab=VDD}
T {MEP1: 0.3/0.13, NOR: EN is the release window, from
KICK falling to KD falling} 1140 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1560 0 0 {name=MEP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l214 lab=EM}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l215 lab=KDB}
C {devices/lab_pin.sym} 1820 1590 0 1 {name=l216 lab=EN}
C {devices/lab_pin.sym} 1820 1560 0 1 {name=l217 lab=VDD}
T {MEP2: 0.3/0.13} 1740 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MEN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l218 lab=EN}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l219 lab=KICK}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l220 lab=VSS}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l221 lab=VSS}
T {MEN1: 0.3/0.13} -60 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1820 0 0 {name=MEN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l222 lab=EN}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l223 lab=KDB}
C {devices/lab_pin.sym} 620 1850 0 1 {name=l224 lab=VSS}
C {devices/lab_pin.sym} 620 1820 0 1 {name=l225 lab=VSS}
T {MEN2: 0.3/0.13} 540 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=MEIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1790 0 1 {name=l226 lab=VDD}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l227 lab=EN}
C {devices/lab_pin.sym} 1220 1850 0 1 {name=l228 lab=ENB}
C {devices/lab_pin.sym} 1220 1820 0 1 {name=l229 lab=VDD}
T {MEIP: 0.6/0.13} 1140 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1820 0 0 {name=MEIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l230 lab=ENB}
C {devices/lab_pin.sym} 1780 1820 0 0 {name=l231 lab=EN}
C {devices/lab_pin.sym} 1820 1850 0 1 {name=l232 lab=VSS}
C {devices/lab_pin.sym} 1820 1820 0 1 {name=l233 lab=VSS}
T {MEIN: 0.3/0.13} 1740 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MSB1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l234 lab=VDD}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l235 lab=ENB}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l236 lab=VR}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l237 lab=VDD}
T {MSB1: 0.3/0.3, detector bias on only in the release
window: no standby current} -60 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 2080 0 0 {name=RB1 w=0.5e-6 l=28e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 2050 0 1 {name=l238 lab=VR}
C {devices/lab_pin.sym} 600 2110 0 1 {name=l239 lab=VB}
T {RB1: rhigh 0.5/28, 76 kohm: about 10 uA into MR} 540 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2080 0 0 {name=MR l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2050 0 1 {name=l240 lab=VB}
C {devices/lab_pin.sym} 1180 2080 0 0 {name=l241 lab=VB}
C {devices/lab_pin.sym} 1220 2110 0 1 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 1220 2080 0 1 {name=l243 lab=VSS}
T {MR: 4/0.5, replica of MS at RAIL = 0} 1140 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2080 0 0 {name=MVB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2050 0 1 {name=l244 lab=VB}
C {devices/lab_pin.sym} 1780 2080 0 0 {name=l245 lab=ENB}
C {devices/lab_pin.sym} 1820 2110 0 1 {name=l246 lab=RAIL}
C {devices/lab_pin.sym} 1820 2080 0 1 {name=l247 lab=VSS}
T {MVB: 0.3/0.13, VB to RAIL outside the window, so
MS is off while RAIL is kicked} 1740 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MSB2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l248 lab=VDD}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l249 lab=ENB}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l250 lab=XR}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l251 lab=VDD}
T {MSB2: 0.3/0.3} -60 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 2340 0 0 {name=RB2 w=0.5e-6 l=28e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 2310 0 1 {name=l252 lab=XR}
C {devices/lab_pin.sym} 600 2370 0 1 {name=l253 lab=X}
T {RB2: rhigh 0.5/28} 540 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2340 0 0 {name=MS l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2310 0 1 {name=l254 lab=X}
C {devices/lab_pin.sym} 1180 2340 0 0 {name=l255 lab=VB}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l256 lab=RAIL}
C {devices/lab_pin.sym} 1220 2340 0 1 {name=l257 lab=VSS}
T {MS: 2/0.5, half of MR at the same current: X falls
while RAIL is more than about 40 mV below VSS} 1140 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2340 0 0 {name=MXL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2310 0 1 {name=l258 lab=X}
C {devices/lab_pin.sym} 1780 2340 0 0 {name=l259 lab=ENB}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l260 lab=VSS}
C {devices/lab_pin.sym} 1820 2340 0 1 {name=l261 lab=VSS}
T {MXL: 0.15/0.13, X low outside the window, so that MS, at RAIL with
Vgs = 0, sees no drain voltage in standby (about 100 nA otherwise at ff_hot)} 1740 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MXP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l262 lab=VDD}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l263 lab=X}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l264 lab=XB}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l265 lab=VDD}
T {MXP: 0.15/0.13, XB = not X} -60 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2600 0 0 {name=MXN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2570 0 1 {name=l266 lab=XB}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l267 lab=X}
C {devices/lab_pin.sym} 620 2630 0 1 {name=l268 lab=VSS}
C {devices/lab_pin.sym} 620 2600 0 1 {name=l269 lab=VSS}
T {MXN: 0.15/0.13} 540 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2600 0 0 {name=MQP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2570 0 1 {name=l270 lab=VDD}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l271 lab=EN}
C {devices/lab_pin.sym} 1220 2630 0 1 {name=l272 lab=BOOSTN}
C {devices/lab_pin.sym} 1220 2600 0 1 {name=l273 lab=VDD}
T {MQP1: 1/0.13, NAND: boost while in the window and
RAIL is still low} 1140 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2600 0 0 {name=MQP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2570 0 1 {name=l274 lab=VDD}
C {devices/lab_pin.sym} 1780 2600 0 0 {name=l275 lab=XB}
C {devices/lab_pin.sym} 1820 2630 0 1 {name=l276 lab=BOOSTN}
C {devices/lab_pin.sym} 1820 2600 0 1 {name=l277 lab=VDD}
T {MQP2: 1/0.13} 1740 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MQN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l278 lab=BOOSTN}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l279 lab=EN}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l280 lab=QM}
C {devices/lab_pin.sym} 20 2860 0 1 {name=l281 lab=VSS}
T {MQN1: 1/0.13} -60 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2860 0 0 {name=MQN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2830 0 1 {name=l282 lab=QM}
C {devices/lab_pin.sym} 580 2860 0 0 {name=l283 lab=XB}
C {devices/lab_pin.sym} 620 2890 0 1 {name=l284 lab=VSS}
C {devices/lab_pin.sym} 620 2860 0 1 {name=l285 lab=VSS}
T {MQN2: 1/0.13} 540 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2860 0 0 {name=MOP1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2830 0 1 {name=l286 lab=VDD}
C {devices/lab_pin.sym} 1180 2860 0 0 {name=l287 lab=BOOSTN}
C {devices/lab_pin.sym} 1220 2890 0 1 {name=l288 lab=BP}
C {devices/lab_pin.sym} 1220 2860 0 1 {name=l289 lab=VDD}
T {MOP1: 3/0.13 in 2 fingers, BOOST drives the 22 plate boost
gates (about 100 fF); stacked, off in standby} 1140 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2860 0 0 {name=MON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2830 0 1 {name=l290 lab=BOOST}
C {devices/lab_pin.sym} 1780 2860 0 0 {name=l291 lab=BOOSTN}
C {devices/lab_pin.sym} 1820 2890 0 1 {name=l292 lab=VSS}
C {devices/lab_pin.sym} 1820 2860 0 1 {name=l293 lab=VSS}
T {MON: 1/0.13} 1740 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=MOP2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3090 0 1 {name=l294 lab=BP}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l295 lab=BOOSTN}
C {devices/lab_pin.sym} 20 3150 0 1 {name=l296 lab=BOOST}
C {devices/lab_pin.sym} 20 3120 0 1 {name=l297 lab=VDD}
T {MOP2: 3/0.13 in 2 fingers} -60 3180 0 0 0.2 0.2 {}
