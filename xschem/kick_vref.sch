v {xschem version=3.4.6 file_version=1.2
* ============================================================
* kick_vref.sch        plate level VK: reference and boosted regulator
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {kick_vref.sch   plate level VK: reference and boosted regulator} -400 -620 0 0 0.4 0.4 {}
T {VREF = VEB(J3) + 3 I R2, with I = Ut ln 4 / R1 from the junction pair JA, JB: the junctions and the} -400 -570 0 0 0.2 0.2 {}
T {ratio R2/R1 carry no process corner, so VREF is flat over process and falls about 0.75 mV/K.} -400 -550 0 0 0.2 0.2 {}
T {The core amplifier (MIA, MIB) holds EA at RB. MSU lifts EA until the core current pulls Z up.} -400 -530 0 0 0.2 0.2 {}
T {VK follows VREF through the OTA: a fraction of a nA in standby, 7 uA and a 6 um pass} -400 -510 0 0 0.2 0.2 {}
T {from KICK rising until about 300 ns after KICK falls, while the plates recharge.} -400 -490 0 0 0.2 0.2 {}
T {VKS is the OTA's sense input (VK one level up); VREF is a pin for the ready detector and the loop bench.} -400 -470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=KICK}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VK}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=VKS}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=VREF}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=EA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PG}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPA: 0.5/10, core source into JA; long for
output resistance at 0.2 V of headroom, 1.08 V, -40 C} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPB l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l5 lab=RB}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=PG}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=VDD}
T {MPB: 0.5/10, core source into R1 and JB} 640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=JA l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l9 lab=EA}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=EA}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l11 lab=EA}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 lab=VSS}
T {JA: four minimum PMOS, gate, source and drain as anode, own
n-well as cathode at VSS: the p+/n-well junction (no process
corner on its current in the model). The vertical PNP into the
substrate that this junction forms is not in the model.} 1340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=JB l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l13 lab=EB}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l14 lab=EB}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l15 lab=EB}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l16 lab=VSS}
T {JB: sixteen of the same, four times the area of JA:
VEB(JA) - VEB(JB) = Ut ln 4 across R1} 2040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2800 0 0 0 {name=R1 w=0.5e-6 l=26000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 -30 0 1 {name=l17 lab=RB}
C {devices/lab_pin.sym} 2800 30 0 1 {name=l18 lab=EB}
T {R1: rhigh 0.5/26000, about 80 Mohm: 0.4 nA a branch at
27 C; same material as R2, so VREF does not move with the
resistor corner except through ln I} 2740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MIA l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=DA}
C {devices/lab_pin.sym} -20 360 0 0 {name=l20 lab=RB}
C {devices/lab_pin.sym} 20 390 0 1 {name=l21 lab=TC}
C {devices/lab_pin.sym} 20 360 0 1 {name=l22 lab=VSS}
T {MIA: 2/4, core amplifier input on RB; NMOS pair, since
the junctions sit within 0.3 V of VDD at 1.08 V, -40 C} -60 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=MIB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 1 {name=l23 lab=PG}
C {devices/lab_pin.sym} 680 360 0 0 {name=l24 lab=EA}
C {devices/lab_pin.sym} 720 390 0 1 {name=l25 lab=TC}
C {devices/lab_pin.sym} 720 360 0 1 {name=l26 lab=VSS}
T {MIB: 2/4, input on EA; PG rises when RB passes EA} 640 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 360 0 0 {name=MLA l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l27 lab=DA}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l28 lab=DA}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l30 lab=VDD}
T {MLA: 0.5/10, load, same as the core sources so that
DA sits near PG} 1340 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 360 0 0 {name=MLB l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 390 0 1 {name=l31 lab=PG}
C {devices/lab_pin.sym} 2080 360 0 0 {name=l32 lab=DA}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 2120 360 0 1 {name=l34 lab=VDD}
T {MLB: 0.5/10} 2040 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 360 0 0 {name=CPG model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 330 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 2800 390 0 1 {name=l36 lab=PG}
T {CPG: 45x45 um, 3 pF, dominant pole of the core loop on PG; it
also slows PG at start-up, so the core current overshoots less} 2740 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MTC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l37 lab=TC}
C {devices/lab_pin.sym} -20 720 0 0 {name=l38 lab=NBI}
C {devices/lab_pin.sym} 20 750 0 1 {name=l39 lab=TCS}
C {devices/lab_pin.sym} 20 720 0 1 {name=l40 lab=VSS}
T {MTC, MTC2: 0.6/0.13 stacked, amplifier tail, a copy of NBI.
Every NMOS copy is a stack of minimum-length devices: long lv
NMOS have almost no threshold at ff, 125 C and would carry
tens of nA at the gate level of NBI.} -60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 720 0 0 {name=MTC2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 690 0 1 {name=l41 lab=TCS}
C {devices/lab_pin.sym} 680 720 0 0 {name=l42 lab=NBI}
C {devices/lab_pin.sym} 720 750 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 720 720 0 1 {name=l44 lab=VSS}
T {MTC2: 0.6/0.13} 640 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 720 0 0 {name=MPN l=10u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l45 lab=NBI}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l46 lab=PG}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l48 lab=VDD}
T {MPN: 0.25/10, half a core branch into the NMOS bias} 1340 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 720 0 0 {name=MND l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l49 lab=NBI}
C {devices/lab_pin.sym} 2080 720 0 0 {name=l50 lab=NBI}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l51 lab=NDS}
C {devices/lab_pin.sym} 2120 720 0 1 {name=l52 lab=VSS}
T {MND, MND2: 0.6/0.13 stacked, bias diode of every NMOS copy} 2040 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 720 0 0 {name=MND2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 690 0 1 {name=l53 lab=NDS}
C {devices/lab_pin.sym} 2780 720 0 0 {name=l54 lab=NBI}
C {devices/lab_pin.sym} 2820 750 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2820 720 0 1 {name=l56 lab=VSS}
T {MND2: 0.6/0.13} 2740 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=MPC l=10u w=0.5u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l57 lab=VREF}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l58 lab=PG}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l60 lab=VDD}
T {MPC: three core sources: 1.2 nA into R2 and J3 at 27 C} -60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 1080 0 0 {name=R2 w=0.5e-6 l=17811e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 1050 0 1 {name=l61 lab=VREF}
C {devices/lab_pin.sym} 700 1110 0 1 {name=l62 lab=E3}
T {R2: rhigh 0.5/17811, about 55 Mohm: sets the PTAT part of
VREF (R2/R1 and the mirror ratio 3)} 640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1080 0 0 {name=J3 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1110 0 1 {name=l63 lab=E3}
C {devices/lab_pin.sym} 1380 1080 0 0 {name=l64 lab=E3}
C {devices/lab_pin.sym} 1420 1050 0 1 {name=l65 lab=E3}
C {devices/lab_pin.sym} 1420 1080 0 1 {name=l66 lab=VSS}
T {J3: four minimum PMOS as a junction like JA; its area sets
the level at 27 C (vertical PNP not modelled, as JA)} 1340 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1080 0 0 {name=CREF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1050 0 1 {name=l67 lab=VREF}
C {devices/lab_pin.sym} 2100 1110 0 1 {name=l68 lab=VSS}
T {CREF: 26x26 um, 1 pF: the OTA moves VREF by under 2 mV when
it switches on} 2040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1080 0 0 {name=MLK l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1110 0 1 {name=l69 lab=EA}
C {devices/lab_pin.sym} 2780 1080 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 2820 1050 0 1 {name=l71 lab=EA}
C {devices/lab_pin.sym} 2820 1080 0 1 {name=l72 lab=VDD}
T {MLK: 4/0.13, off PMOS whose drain and source junctions, reverse
biased from VDD, add their leakage to JA. About 0.4 nA at
125 C and nothing below 60 C: it raises the core current hot,
where the junction voltage falls faster than the PTAT term
rises. It rests on the model's junction leakage.} 2740 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MSP l=10u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l73 lab=Z}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l74 lab=PG}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l76 lab=VDD}
T {MSP: 0.25/10, half a core branch holds Z high once the
core runs} -60 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1440 0 0 {name=CS model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1410 0 1 {name=l77 lab=Z}
C {devices/lab_pin.sym} 700 1470 0 1 {name=l78 lab=VSS}
T {CS: 6x6 um, holds Z low while VDD rises} 640 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1440 0 0 {name=MSN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1410 0 1 {name=l79 lab=Z}
C {devices/lab_pin.sym} 1380 1440 0 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l81 lab=SNS}
C {devices/lab_pin.sym} 1420 1440 0 1 {name=l82 lab=VSS}
T {MSN, MSN2: 0.15/0.13 stacked, off: their leakage pulls Z
down when the core carries no current; the .op can still stop
with Z half way (benches/settle.py runs on from there)} 1340 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1440 0 0 {name=MSN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1410 0 1 {name=l83 lab=SNS}
C {devices/lab_pin.sym} 2080 1440 0 0 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 2120 1440 0 1 {name=l86 lab=VSS}
T {MSN2: 0.15/0.13} 2040 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1440 0 0 {name=MSU l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1470 0 1 {name=l87 lab=EA}
C {devices/lab_pin.sym} 2780 1440 0 0 {name=l88 lab=Z}
C {devices/lab_pin.sym} 2820 1410 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 2820 1440 0 1 {name=l90 lab=VDD}
T {MSU: 0.15/40, start-up: with Z low it lifts EA above RB, so
the amplifier pulls PG down. It acts on EA and not on PG
because an NMOS on PG leaks tens of pA at ff, 125 C, which
the amplifier reads as offset. Long: its own leakage into EA
is a few pA once Z is high.} 2740 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1440 0 0 {name=MSB l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 1470 0 1 {name=l91 lab=NBI}
C {devices/lab_pin.sym} 3480 1440 0 0 {name=l92 lab=Z}
C {devices/lab_pin.sym} 3520 1410 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 3520 1440 0 1 {name=l94 lab=VDD}
T {MSB: 0.15/40, start-up of the NMOS bias: the amplifier's
tail is a copy of the core current, so without MSB the
amplifier has no current to pull PG down with} 3440 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l95 lab=N1}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l96 lab=VKS}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l97 lab=TL}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l98 lab=VSS}
T {M1: 2/2, OTA input on VKS; sized for the 7 uA boosted tail} -60 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1800 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l99 lab=Y}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l100 lab=VREF}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l101 lab=TL}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l102 lab=VSS}
T {M2: 2/2} 640 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l103 lab=N1}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l104 lab=N1}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l106 lab=VDD}
T {M3: 2/2, mirror; carries 3.5 uA boosted within 0.8 V of Vsg} 1340 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1800 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1830 0 1 {name=l107 lab=Y}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l108 lab=N1}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 2120 1800 0 1 {name=l110 lab=VDD}
T {M4: 2/2} 2040 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=MTS l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1770 0 1 {name=l111 lab=TL}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l112 lab=NBI}
C {devices/lab_pin.sym} 2820 1830 0 1 {name=l113 lab=TSS}
C {devices/lab_pin.sym} 2820 1800 0 1 {name=l114 lab=VSS}
T {MTS, MTS2: 1.2/0.13 stacked, standby tail from NBI, one core
branch (0.4 nA at 27 C): the OTA output pole must stay above
the standby crossover, with VK as the dominant pole} 2740 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1800 0 0 {name=MTS2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 1770 0 1 {name=l115 lab=TSS}
C {devices/lab_pin.sym} 3480 1800 0 0 {name=l116 lab=NBI}
C {devices/lab_pin.sym} 3520 1830 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 3520 1800 0 1 {name=l118 lab=VSS}
T {MTS2: 1.2/0.13} 3440 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MT l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l119 lab=TL}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l120 lab=BOOST}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l121 lab=TB}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l122 lab=VSS}
T {MT: 0.3/4, tail of about 7 uA while boosted} -60 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2160 0 0 {name=MTB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2130 0 1 {name=l123 lab=TB}
C {devices/lab_pin.sym} 680 2160 0 0 {name=l124 lab=BOOST}
C {devices/lab_pin.sym} 720 2190 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 720 2160 0 1 {name=l126 lab=VSS}
T {MTB: 0.15/0.13, short switch under MT: the long MT alone
leaks about 6 nA at ff, 125 C} 640 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2160 0 0 {name=MPS l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2190 0 1 {name=l127 lab=VK}
C {devices/lab_pin.sym} 1380 2160 0 0 {name=l128 lab=Y}
C {devices/lab_pin.sym} 1420 2130 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1420 2160 0 1 {name=l130 lab=VDD}
T {MPS: 0.5/0.5, standby pass: supplies the plate-driver
leakage and MBS} 1340 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2160 0 0 {name=MBS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2130 0 1 {name=l131 lab=VK}
C {devices/lab_pin.sym} 2080 2160 0 0 {name=l132 lab=NBI}
C {devices/lab_pin.sym} 2120 2190 0 1 {name=l133 lab=BSS}
C {devices/lab_pin.sym} 2120 2160 0 1 {name=l134 lab=VSS}
T {MBS, MBS2: 0.15/0.13 stacked, standby bleed of a fraction
of a nA: the pass always sources, so VK cannot float up on
the pass leakage at sf} 2040 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2160 0 0 {name=MBS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 2130 0 1 {name=l135 lab=BSS}
C {devices/lab_pin.sym} 2780 2160 0 0 {name=l136 lab=NBI}
C {devices/lab_pin.sym} 2820 2190 0 1 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 2820 2160 0 1 {name=l138 lab=VSS}
T {MBS2: 0.15/0.13} 2740 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2520 0 0 {name=MS1 l=0.3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2550 0 1 {name=l139 lab=PS1}
C {devices/lab_pin.sym} -20 2520 0 0 {name=l140 lab=BOOSTN}
C {devices/lab_pin.sym} 20 2490 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 20 2520 0 1 {name=l142 lab=VDD}
T {MS1: 12/0.3, boosted pass enable, two in series with MP;
0.3 um long for a third of the leakage of 0.13 um} -60 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2520 0 0 {name=MS2 l=0.3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2550 0 1 {name=l143 lab=PS}
C {devices/lab_pin.sym} 680 2520 0 0 {name=l144 lab=BOOSTN}
C {devices/lab_pin.sym} 720 2490 0 1 {name=l145 lab=PS1}
C {devices/lab_pin.sym} 720 2520 0 1 {name=l146 lab=VDD}
T {MS2: 12/0.3} 640 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2520 0 0 {name=MPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2490 0 1 {name=l147 lab=PS}
C {devices/lab_pin.sym} 1380 2520 0 0 {name=l148 lab=BOOSTN}
C {devices/lab_pin.sym} 1420 2550 0 1 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 1420 2520 0 1 {name=l150 lab=VSS}
T {MPD: 0.3/0.13, holds PS at VSS in standby: the leakage
of MS1, MS2 goes to VSS, not into VK, which would float up
above VREF at sf, 125 C} 1340 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2520 0 0 {name=MP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2550 0 1 {name=l151 lab=VK}
C {devices/lab_pin.sym} 2080 2520 0 0 {name=l152 lab=Y}
C {devices/lab_pin.sym} 2120 2490 0 1 {name=l153 lab=PS}
C {devices/lab_pin.sym} 2120 2520 0 1 {name=l154 lab=VDD}
T {MP: 6/0.13, pass: 0.3 mA of plate current at 1.08 V} 2040 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2520 0 0 {name=MBL l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 2490 0 1 {name=l155 lab=VK}
C {devices/lab_pin.sym} 2780 2520 0 0 {name=l156 lab=BOOST}
C {devices/lab_pin.sym} 2820 2550 0 1 {name=l157 lab=BLB}
C {devices/lab_pin.sym} 2820 2520 0 1 {name=l158 lab=VSS}
T {MBL: 0.15/4, bleed of about 2 uA: the pass always has gm} 2740 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2520 0 0 {name=MBLB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 2490 0 1 {name=l159 lab=BLB}
C {devices/lab_pin.sym} 3480 2520 0 0 {name=l160 lab=BOOST}
C {devices/lab_pin.sym} 3520 2550 0 1 {name=l161 lab=VSS}
C {devices/lab_pin.sym} 3520 2520 0 1 {name=l162 lab=VSS}
T {MBLB: 0.15/0.13, short switch under MBL, as MTB} 3440 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 2520 0 0 {name=CC model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 2490 0 1 {name=l163 lab=VK}
C {devices/lab_pin.sym} 4200 2550 0 1 {name=l164 lab=YC}
T {CC: 8x8 um, Miller compensation of the boosted loop only:
in standby its zero (gm of a nA pass over CC) falls below
the crossover} 4140 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 2520 0 0 {name=MCCN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 2490 0 1 {name=l165 lab=YC}
C {devices/lab_pin.sym} 4880 2520 0 0 {name=l166 lab=BOOST}
C {devices/lab_pin.sym} 4920 2550 0 1 {name=l167 lab=Y}
C {devices/lab_pin.sym} 4920 2520 0 1 {name=l168 lab=VSS}
T {MCCN, MCCP: 0.3/0.13, switch CC onto Y while boosted} 4840 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 2520 0 0 {name=MCCP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 2550 0 1 {name=l169 lab=YC}
C {devices/lab_pin.sym} 5580 2520 0 0 {name=l170 lab=BOOSTN}
C {devices/lab_pin.sym} 5620 2490 0 1 {name=l171 lab=Y}
C {devices/lab_pin.sym} 5620 2520 0 1 {name=l172 lab=VDD}
T {MCCP: 0.3/0.13} 5540 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6300 2520 0 0 {name=CDEC model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 6300 2490 0 1 {name=l173 lab=VK}
C {devices/lab_pin.sym} 6300 2550 0 1 {name=l174 lab=VSS}
T {CDEC: 18x18 um, VK decoupling} 6240 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2880 0 0 {name=MKN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l175 lab=X}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l176 lab=KICK}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l177 lab=XS}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l178 lab=VSS}
T {MKN, MKN2: 0.15/0.13 stacked: one 0.5 um device would leak
3 nA at ff, 125 C} -60 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2880 0 0 {name=MKN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2850 0 1 {name=l179 lab=XS}
C {devices/lab_pin.sym} 680 2880 0 0 {name=l180 lab=KICK}
C {devices/lab_pin.sym} 720 2910 0 1 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 720 2880 0 1 {name=l182 lab=VSS}
T {MKN2: 0.15/0.13} 640 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2880 0 0 {name=MKP l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2910 0 1 {name=l183 lab=X}
C {devices/lab_pin.sym} 1380 2880 0 0 {name=l184 lab=KICK}
C {devices/lab_pin.sym} 1420 2850 0 1 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 1420 2880 0 1 {name=l186 lab=VDD}
T {MKP: 0.15/8, weak: X rises slowly after KICK falls} 1340 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2880 0 0 {name=CST model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2850 0 1 {name=l187 lab=X}
C {devices/lab_pin.sym} 2100 2910 0 1 {name=l188 lab=VSS}
T {CST: 16x16 um, stretch timing} 2040 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2880 0 0 {name=MXP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 2910 0 1 {name=l189 lab=BN0}
C {devices/lab_pin.sym} 2780 2880 0 0 {name=l190 lab=X}
C {devices/lab_pin.sym} 2820 2850 0 1 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 2820 2880 0 1 {name=l192 lab=VDD}
T {MXP: 0.15/0.5, long: small crowbar on the slow X ramp} 2740 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2880 0 0 {name=MXN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 2850 0 1 {name=l193 lab=BN0}
C {devices/lab_pin.sym} 3480 2880 0 0 {name=l194 lab=X}
C {devices/lab_pin.sym} 3520 2910 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 3520 2880 0 1 {name=l196 lab=VSS}
T {MXN: 0.15/0.5} 3440 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3240 0 0 {name=MBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l197 lab=BOOSTN}
C {devices/lab_pin.sym} -20 3240 0 0 {name=l198 lab=BN0}
C {devices/lab_pin.sym} 20 3210 0 1 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 20 3240 0 1 {name=l200 lab=VDD}
T {MBP: 1/0.13} -60 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3240 0 0 {name=MBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 3210 0 1 {name=l201 lab=BOOSTN}
C {devices/lab_pin.sym} 680 3240 0 0 {name=l202 lab=BN0}
C {devices/lab_pin.sym} 720 3270 0 1 {name=l203 lab=BNS}
C {devices/lab_pin.sym} 720 3240 0 1 {name=l204 lab=VSS}
T {MBN, MBN2: 0.3/0.13 stacked, off in standby} 640 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3240 0 0 {name=MBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 3210 0 1 {name=l205 lab=BNS}
C {devices/lab_pin.sym} 1380 3240 0 0 {name=l206 lab=BN0}
C {devices/lab_pin.sym} 1420 3270 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1420 3240 0 1 {name=l208 lab=VSS}
T {MBN2: 0.3/0.13} 1340 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3240 0 0 {name=MCP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 3270 0 1 {name=l209 lab=BOOST}
C {devices/lab_pin.sym} 2080 3240 0 0 {name=l210 lab=BOOSTN}
C {devices/lab_pin.sym} 2120 3210 0 1 {name=l211 lab=CPS}
C {devices/lab_pin.sym} 2120 3240 0 1 {name=l212 lab=VDD}
T {MCP, MCP2: 0.15/0.13 stacked, off in standby} 2040 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3240 0 0 {name=MCP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 3270 0 1 {name=l213 lab=CPS}
C {devices/lab_pin.sym} 2780 3240 0 0 {name=l214 lab=BOOSTN}
C {devices/lab_pin.sym} 2820 3210 0 1 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 2820 3240 0 1 {name=l216 lab=VDD}
T {MCP2: 0.15/0.13} 2740 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 3240 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 3210 0 1 {name=l217 lab=BOOST}
C {devices/lab_pin.sym} 3480 3240 0 0 {name=l218 lab=BOOSTN}
C {devices/lab_pin.sym} 3520 3270 0 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 3520 3240 0 1 {name=l220 lab=VSS}
T {MCN: 0.5/0.13} 3440 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MDP l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l301 lab=SG}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l302 lab=N1}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l303 lab=VDD}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l304 lab=VDD}
T {MDP: 1.5/2, copies 3/4 of the sense side current I(M1) onto SG} -60 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3600 0 0 {name=MDN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 3570 0 1 {name=l305 lab=SG}
C {devices/lab_pin.sym} 680 3600 0 0 {name=l306 lab=NBI}
C {devices/lab_pin.sym} 720 3630 0 1 {name=l307 lab=SGS}
C {devices/lab_pin.sym} 720 3600 0 1 {name=l308 lab=VSS}
T {MDN, MDN2, MDN3: 1.2/0.13, three in series against the two of
MTS, half the standby tail (0.51 at tt, 0.48 at ff, 125 C). With MDP
SG rises once I(M1) passes 2/3 of the tail, about 1 nUt above VREF, so
the sink stays off in regulation. Narrower copies of NBI left SG high
at ss, -40 C: the tail copy MTS has another width and Vds} 640 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3600 0 0 {name=MDN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 3570 0 1 {name=l309 lab=SGS}
C {devices/lab_pin.sym} 1380 3600 0 0 {name=l310 lab=NBI}
C {devices/lab_pin.sym} 1420 3630 0 1 {name=l311 lab=SGT}
C {devices/lab_pin.sym} 1420 3600 0 1 {name=l312 lab=VSS}
T {MDN2: 1.2/0.13} 1340 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3600 0 0 {name=MDB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 3570 0 1 {name=l313 lab=SG}
C {devices/lab_pin.sym} 2080 3600 0 0 {name=l314 lab=BOOST}
C {devices/lab_pin.sym} 2120 3630 0 1 {name=l315 lab=VSS}
C {devices/lab_pin.sym} 2120 3600 0 1 {name=l316 lab=VSS}
T {MDB: 0.15/0.13, holds the sink off while boosted, when the tail is
far above the MDN copy} 2040 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3600 0 0 {name=MSK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 3570 0 1 {name=l317 lab=VK}
C {devices/lab_pin.sym} 2780 3600 0 0 {name=l318 lab=SG}
C {devices/lab_pin.sym} 2820 3630 0 1 {name=l319 lab=SKS}
C {devices/lab_pin.sym} 2820 3600 0 1 {name=l320 lab=VSS}
T {MSK: 0.3/0.13, sink on VK while VK is above VREF. The regulator
only sources, and cold the bank leaks pA, so without it VK keeps the
power-up overshoot of VREF} 2740 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 3600 0 0 {name=MSL l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 3570 0 1 {name=l321 lab=SKS}
C {devices/lab_pin.sym} 3480 3600 0 0 {name=l322 lab=NBI}
C {devices/lab_pin.sym} 3520 3630 0 1 {name=l323 lab=SLS}
C {devices/lab_pin.sym} 3520 3600 0 1 {name=l324 lab=VSS}
T {MSL, MSL2: 4.8/0.13 stacked, limit the sink to 8 NBI copies. The
pass must always outrun it: a sink stronger than the pass bottoms Y at
TL, M2 drops out and I(M1) then holds SG high (seen at sf, -40 C)} 3440 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 3600 0 0 {name=MSL2 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 3570 0 1 {name=l325 lab=SLS}
C {devices/lab_pin.sym} 4180 3600 0 0 {name=l326 lab=NBI}
C {devices/lab_pin.sym} 4220 3630 0 1 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 4220 3600 0 1 {name=l328 lab=VSS}
T {MSL2: 4.8/0.13} 4140 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 3600 0 0 {name=MDN3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 3570 0 1 {name=l329 lab=SGT}
C {devices/lab_pin.sym} 4880 3600 0 0 {name=l330 lab=NBI}
C {devices/lab_pin.sym} 4920 3630 0 1 {name=l331 lab=VSS}
C {devices/lab_pin.sym} 4920 3600 0 1 {name=l332 lab=VSS}
T {MDN3: 1.2/0.13} 4840 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3960 0 0 {name=MRP l=15u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3990 0 1 {name=l333 lab=YZ}
C {devices/lab_pin.sym} -20 3960 0 0 {name=l334 lab=Y}
C {devices/lab_pin.sym} 20 3930 0 1 {name=l335 lab=VDD}
C {devices/lab_pin.sym} 20 3960 0 1 {name=l336 lab=VDD}
T {MRP: 0.15/15, a fiftieth of MPS into JZ: hot, the bank's leakage raises
the pass gm a hundredfold and the OTA's output pole only tenfold} -60 4020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3960 0 0 {name=MRB l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 3990 0 1 {name=l337 lab=YZ}
C {devices/lab_pin.sym} 680 3960 0 0 {name=l338 lab=Y}
C {devices/lab_pin.sym} 720 3930 0 1 {name=l339 lab=PS}
C {devices/lab_pin.sym} 720 3960 0 1 {name=l340 lab=VDD}
T {MRB: 0.15/0.3, about a hundredth of MP, the same while boosted} 640 4020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3960 0 0 {name=JZ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 3990 0 1 {name=l341 lab=YZ}
C {devices/lab_pin.sym} 1380 3960 0 0 {name=l342 lab=YZ}
C {devices/lab_pin.sym} 1420 3930 0 1 {name=l343 lab=YZ}
C {devices/lab_pin.sym} 1420 3960 0 1 {name=l344 lab=VSS}
T {JZ: one minimum PMOS as a junction, so YZ conducts I/Ut of the copies;
an NMOS diode has no threshold at ff, 125 C} 1340 4020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 3960 0 0 {name=CZ model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 3930 0 1 {name=l345 lab=Y}
C {devices/lab_pin.sym} 2100 3990 0 1 {name=l346 lab=YZ}
T {CZ: 40x40 um, 2.4 pF, puts YZ on Y above a few kHz only, so DC gain and VK
stay; 20x20 um left 34 deg at ff, 125 C with every plate on VK} 2040 4020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 0 0 0 {name=CEA model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -30 0 1 {name=l347 lab=VDD}
C {devices/lab_pin.sym} 3500 30 0 1 {name=l348 lab=EA}
T {CEA: 52x52 um, 4 pF, makes EA the slower input: R1's own 1.2 pF a side let
EA lead RB above 1 kHz and the core relaxed with mismatch. To VDD, so the
supply ramp lifts EA; to VSS it held EA low after the power-up overshoot} 3440 60 0 0 0.2 0.2 {}
