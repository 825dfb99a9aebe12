v {xschem version=3.4.6 file_version=1.2
* ============================================================
* kick_ready.sch       VK ready detector: VK within a quarter LSB
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {kick_ready.sch   VK ready detector: VK within a quarter LSB} -400 -520 0 0 0.4 0.4 {}
T {READY is high once VK is above VREF less about 8 mV (a quarter LSB of code 15 referred to VK),} -400 -470 0 0 0.2 0.2 {}
T {the reference core runs (Z low) and the boost after a kick is over. The threshold is the} -400 -450 0 0 0.2 0.2 {}
T {pair's 5:4 width ratio, Ut ln 1.25. OUT only swings down to the tail node, so S2 restores it.} -400 -430 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=VK}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=VREF}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=NB}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=BOOST}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=Z}
C {devices/opin.sym} -400 -150 0 0 {name=p6 lab=READY}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MRA l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=TR}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MRA: 2.5/2, VK side of the pair, 5 units against 4:
balances with VK about 8 mV below VREF} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MRB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=RB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=VREF}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=TR}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {MRB: 2/2, VREF side} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MRC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=RB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=RB}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDD}
T {MRC: 1/2, mirror diode on the VREF side} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MRD l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=RB}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VDD}
T {MRD: 1/2, OUT low once VK is high enough} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MTA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l17 lab=TR}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l19 lab=TRS}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l20 lab=VSS}
T {MTA: 0.15/0.13, standby tail, one core current;
stacked pair like the core mirror} 2340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MTB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 lab=TRS}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 20 290 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l24 lab=VSS}
T {MTB: 0.15/0.13} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MT l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l25 lab=TR}
C {devices/lab_pin.sym} 580 260 0 0 {name=l26 lab=BOOST}
C {devices/lab_pin.sym} 620 290 0 1 {name=l27 lab=TBS}
C {devices/lab_pin.sym} 620 260 0 1 {name=l28 lab=VSS}
T {MT: 0.15/8, boosted tail: the decision follows VK
within tens of ns during the recharge} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MTS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l29 lab=TBS}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l30 lab=BOOST}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l32 lab=VSS}
T {MTS: 0.3/0.13, switch under MT for leakage} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MNP1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l33 lab=NP}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l34 lab=S2B}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l36 lab=VDD}
T {MNP1: 0.15/0.5, NOR of S2B, Z and BOOST; long, since
S2B moves slowly on nA} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 260 0 0 {name=MNP2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 290 0 1 {name=l37 lab=NP2}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l38 lab=Z}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l39 lab=NP}
C {devices/lab_pin.sym} 2420 260 0 1 {name=l40 lab=VDD}
T {MNP2: 0.15/0.5} 2340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNN1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l41 lab=READY}
C {devices/lab_pin.sym} -20 520 0 0 {name=l42 lab=S2B}
C {devices/lab_pin.sym} 20 550 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 520 0 1 {name=l44 lab=VSS}
T {MNN1: 0.15/0.5} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MNN2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l45 lab=READY}
C {devices/lab_pin.sym} 580 520 0 0 {name=l46 lab=Z}
C {devices/lab_pin.sym} 620 550 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 520 0 1 {name=l48 lab=VSS}
T {MNN2: 0.15/0.5} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=MNP3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l49 lab=READY}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l50 lab=BOOST}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l51 lab=NP2}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l52 lab=VDD}
T {MNP3: 0.15/0.5} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=MNN3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l53 lab=READY}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l54 lab=BOOST}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l56 lab=VSS}
T {MNN3: 0.15/0.5, READY stays low while BOOST is high:
VK is judged on the standby bias} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 520 0 0 {name=MS2P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l57 lab=S2}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l58 lab=OUT}
C {devices/lab_pin.sym} 2420 490 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l60 lab=VDD}
T {MS2P: 0.3/0.5, second stage: S2 high once OUT is low} 2340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MS2A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l61 lab=S2}
C {devices/lab_pin.sym} -20 780 0 0 {name=l62 lab=NB}
C {devices/lab_pin.sym} 20 810 0 1 {name=l63 lab=S2S}
C {devices/lab_pin.sym} 20 780 0 1 {name=l64 lab=VSS}
T {MS2A: 0.15/0.13, load of S2, one core current} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MS2B l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 1 {name=l65 lab=S2S}
C {devices/lab_pin.sym} 580 780 0 0 {name=l66 lab=NB}
C {devices/lab_pin.sym} 620 810 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 620 780 0 1 {name=l68 lab=VSS}
T {MS2B: 0.15/0.13} 540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=MIP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l69 lab=S2B}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l70 lab=S2}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l72 lab=VDD}
T {MIP: 0.15/0.5, inverter S2 to S2B} 1140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=MIN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l73 lab=S2B}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l74 lab=S2}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l76 lab=VSS}
T {MIN: 0.15/0.5} 1740 840 0 0 0.2 0.2 {}
