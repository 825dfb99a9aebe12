v {xschem version=3.4.6 file_version=1.2
* ============================================================
* kick_ready.sch       V_K ready detector and its latch
* ============================================================
}
G {}
K {}
V {}
S {}
E {}
T {kick_ready.sch   V_K ready detector and its latch} -400 -520 0 0 0.4 0.4 {}
T {RDY falls on HOLDOFF and at power-up, and rises once a replica plate charged from VK} -400 -470 0 0 0.2 0.2 {}
T {is within about 5 mV of VKS. The comparator runs only while RDY is low.} -400 -450 0 0 0.2 0.2 {}
T {VKS is compared rather than VREF because the regulator's own offset (several mV a seed)} -400 -430 0 0 0.2 0.2 {}
T {would leave a part whose VK settles under VREF - 8 mV busy for ever.} -400 -410 0 0 0.2 0.2 {}
T {The power-up timer holds RDY low until VREF has settled: its leaker is the reference's own kind.} -400 -390 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=KICK}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=HOLDOFF}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=VK}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=VKS}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=RDY}
C {devices/iopin.sym} -400 -150 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=VSS}
T {replica plate} -60 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MRP1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VK}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=KICK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=RP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MRP1: 0.6/0.2, four times the plate pull-up's width, two
in series: with CR and M1, about 1.2 times the plates' RC} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MRP2 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=RP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=HOLDOFF}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=R}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VDD}
T {MRP2: 0.6/0.2} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MRN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=R}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=KICK}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=RN1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VSS}
T {MRN1: 0.3/0.13, R empty on KICK or HOLDOFF;
three high, since VK feeds their leakage} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MRN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=RN1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=KICK}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=RN3}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VSS}
T {MRN2: 0.3/0.13} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MRN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l17 lab=R}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l18 lab=HOLDOFF}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l19 lab=RN2}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l20 lab=VSS}
T {MRN3: 0.3/0.13} 2340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MRN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l21 lab=RN2}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l22 lab=HOLDOFF}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l23 lab=RN4}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l24 lab=VSS}
T {MRN4: 0.3/0.13} 2940 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=MRN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l185 lab=RN3}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l186 lab=KICK}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l188 lab=VSS}
T {MRN5: 0.3/0.13} 4140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=MRN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l189 lab=RN4}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l190 lab=HOLDOFF}
C {devices/lab_pin.sym} 4820 30 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l192 lab=VSS}
T {MRN6: 0.3/0.13} 4740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=CR model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -30 0 1 {name=l25 lab=R}
C {devices/lab_pin.sym} 3600 30 0 1 {name=l26 lab=VSS}
T {CR: 24x24 um, large against M1's gate, which lifts R
as the tail node follows it} 3540 60 0 0 0.2 0.2 {}
T {comparator, on while RDY is low} -60 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MEN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} -20 260 0 0 {name=l28 lab=RDY2}
C {devices/lab_pin.sym} 20 290 0 1 {name=l29 lab=VC}
C {devices/lab_pin.sym} 20 260 0 1 {name=l30 lab=VDD}
T {MEN: 0.3/0.5, header: with the tail, two off devices
in series in standby. Y, N1 and TL float once off, so the
input gates keep their charge and VK and R are not kicked} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l31 lab=VC}
C {devices/lab_pin.sym} 580 260 0 0 {name=l32 lab=N1}
C {devices/lab_pin.sym} 620 290 0 1 {name=l33 lab=N1}
C {devices/lab_pin.sym} 620 260 0 1 {name=l34 lab=VDD}
T {M3: 4/4, mirror diode on the VKS side: M2 always conducts,
so the tail node holds while R is low. 0.55 mV of Vt sigma} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l35 lab=VC}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l36 lab=N1}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l37 lab=Y}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l38 lab=VDD}
T {M4: 4/4} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=M1 l=5u w=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l39 lab=Y}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l40 lab=R}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l41 lab=TL}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l42 lab=VSS}
T {M1: 5.4/5, 1.08 times M2: the trip 4 to 6 mV under VKS
over the corners. Small gate on R, since the tail node
lifts R through it} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 260 0 0 {name=M2 l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l43 lab=N1}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l44 lab=VKS}
C {devices/lab_pin.sym} 2420 290 0 1 {name=l45 lab=TL}
C {devices/lab_pin.sym} 2420 260 0 1 {name=l46 lab=VSS}
T {M2: 5/5, 0.78 mV of Vt sigma} 2340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 260 0 0 {name=MT l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l47 lab=TL}
C {devices/lab_pin.sym} 2980 260 0 0 {name=l48 lab=NB}
C {devices/lab_pin.sym} 3020 290 0 1 {name=l49 lab=TS}
C {devices/lab_pin.sym} 3020 260 0 1 {name=l50 lab=VSS}
T {MT: 1/2, tail} 2940 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 260 0 0 {name=MTS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 230 0 1 {name=l217 lab=TS}
C {devices/lab_pin.sym} 4180 260 0 0 {name=l218 lab=QB2}
C {devices/lab_pin.sym} 4220 290 0 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 4220 260 0 1 {name=l220 lab=VSS}
T {MTS: 0.3/0.13, tail switch: MT alone leaks tens of nA
at ff, 125 C once off} 4140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 260 0 0 {name=MNB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l51 lab=NB}
C {devices/lab_pin.sym} 3580 260 0 0 {name=l52 lab=NB}
C {devices/lab_pin.sym} 3620 290 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 3620 260 0 1 {name=l54 lab=VSS}
T {MNB: 1/2, tail mirror} 3540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPB l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} -20 520 0 0 {name=l56 lab=RDY2}
C {devices/lab_pin.sym} 20 550 0 1 {name=l57 lab=NB}
C {devices/lab_pin.sym} 20 520 0 1 {name=l58 lab=VDD}
T {MPB: 0.15/6, about 2 uA while enabled: at 0.5 uA the mirror
settled too slowly and the first stage tripped 20 mV early} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MNO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l59 lab=NB}
C {devices/lab_pin.sym} 580 520 0 0 {name=l60 lab=RDY2}
C {devices/lab_pin.sym} 620 550 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 620 520 0 1 {name=l62 lab=VSS}
T {MNO: 0.15/0.13, tail off once ready} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=MZP l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l193 lab=VC}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l194 lab=Y}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l195 lab=Z}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l196 lab=VDD}
T {MZP: 2/2, second stage, M3's W/L against half the tail
current: it turns at the first stage's balance. Y cannot fall below
the tail node, near 0.8 V with VKS at 1.04 V (ff, 125 C)} 1140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=MZN l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l197 lab=Z}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l198 lab=NB}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l199 lab=ZS}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l200 lab=VSS}
T {MZN: 0.5/2, load, half the tail's current} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 520 0 0 {name=MZS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 490 0 1 {name=l201 lab=ZS}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l202 lab=QB2}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l204 lab=VSS}
T {MZS: 0.3/0.13, a long NMOS leaks more than a short
one hot: the short switch stops it} 2340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 520 0 0 {name=MZD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 490 0 1 {name=l205 lab=Z}
C {devices/lab_pin.sym} 2980 520 0 0 {name=l206 lab=RDY2}
C {devices/lab_pin.sym} 3020 550 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 3020 520 0 1 {name=l208 lab=VSS}
T {MZD: 0.15/0.13, Z low once ready} 2940 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 520 0 0 {name=MI1 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 490 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 3580 520 0 0 {name=l210 lab=Z}
C {devices/lab_pin.sym} 3620 550 0 1 {name=l211 lab=ZB}
C {devices/lab_pin.sym} 3620 520 0 1 {name=l212 lab=VDD}
T {MI1: 0.3/0.26, two inverters square Z up, so the set
pulse is sharp and the latch is not left at its midpoint} 3540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 520 0 0 {name=MI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 490 0 1 {name=l213 lab=ZB}
C {devices/lab_pin.sym} 4180 520 0 0 {name=l214 lab=Z}
C {devices/lab_pin.sym} 4220 550 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 4220 520 0 1 {name=l216 lab=VSS}
T {MI2: 0.15/0.13} 4140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 520 0 0 {name=MI3 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 490 0 1 {name=l251 lab=VDD}
C {devices/lab_pin.sym} 4780 520 0 0 {name=l252 lab=ZB}
C {devices/lab_pin.sym} 4820 550 0 1 {name=l253 lab=OK}
C {devices/lab_pin.sym} 4820 520 0 1 {name=l254 lab=VDD}
T {MI3: 0.3/0.26} 4740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 520 0 0 {name=MI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5420 490 0 1 {name=l255 lab=OK}
C {devices/lab_pin.sym} 5380 520 0 0 {name=l256 lab=ZB}
C {devices/lab_pin.sym} 5420 550 0 1 {name=l257 lab=VSS}
C {devices/lab_pin.sym} 5420 520 0 1 {name=l258 lab=VSS}
T {MI4: 0.3/0.13} 5340 580 0 0 0.2 0.2 {}
T {power-up timer} -60 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MLT l=1.0u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} -20 780 0 0 {name=l68 lab=TM}
C {devices/lab_pin.sym} 20 810 0 1 {name=l69 lab=TM}
C {devices/lab_pin.sym} 20 780 0 1 {name=l70 lab=VSS}
T {MLT: 1/1.0, zero-Vgs leaker of VREF's kind, about 1/60 of
its current; none once TM is at VDD} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 780 0 0 {name=CT model=cap_cmim w=42e-6 l=42e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 750 0 1 {name=l71 lab=TM}
C {devices/lab_pin.sym} 600 810 0 1 {name=l72 lab=VSS}
T {CT: 42x42 um, 2.6 pF: TM crosses the inverter about twice
as late as VREF settles at ff, 125 C; 30x30 um was only as late} 540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=MIP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l74 lab=TM}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l75 lab=TMB}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l76 lab=VDD}
T {MIP: 0.15/1, long: small crowbar on the slow TM ramp} 1140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=MIN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l77 lab=TMB}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l78 lab=TM}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l80 lab=VSS}
T {MIN: 0.15/1} 1740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 780 0 0 {name=MTF l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l259 lab=VDD}
C {devices/lab_pin.sym} 2380 780 0 0 {name=l260 lab=TMB}
C {devices/lab_pin.sym} 2420 810 0 1 {name=l261 lab=TM}
C {devices/lab_pin.sym} 2420 780 0 1 {name=l262 lab=VDD}
T {MTF: 0.15/1, feedback: TM snaps to VDD once TMB starts to
fall, and is held there. The bare leaker's edge, some 50 mV/ms,
stopped the simulator (timestep too small, tt)} 2340 840 0 0 0.2 0.2 {}
T {reset: HOLDOFF or the timer} -60 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MR1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l82 lab=HOLDOFF}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l83 lab=PR}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l84 lab=VDD}
T {MR1: 0.3/0.5, NOR} -60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1040 0 0 {name=MR2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l85 lab=PR}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l86 lab=TMB}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l87 lab=RSTN}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l88 lab=VDD}
T {MR2: 0.3/0.5} 540 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=MR3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l89 lab=RSTN}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l90 lab=HOLDOFF}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l92 lab=VSS}
T {MR3: 0.15/0.13} 1140 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1040 0 0 {name=MR4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l93 lab=RSTN}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l94 lab=TMB}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l96 lab=VSS}
T {MR4: 0.15/0.13} 1740 1100 0 0 0.2 0.2 {}
T {set, gated by reset so that reset wins} -60 1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MS1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l98 lab=OK}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l99 lab=SN}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l100 lab=VDD}
T {MS1: 0.15/0.5, NAND3} -60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MS2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l102 lab=RSTN}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l103 lab=SN}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l104 lab=VDD}
T {MS2: 0.15/0.5} 540 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MS3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l105 lab=SN}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l106 lab=OK}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l107 lab=SS}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l108 lab=VSS}
T {MS3: 0.15/0.13} 1140 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=MS4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l109 lab=SS}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l110 lab=RSTN}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l111 lab=SS2}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l112 lab=VSS}
T {MS4: 0.15/0.13} 1740 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1300 0 0 {name=MS5 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1270 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l178 lab=QB2}
C {devices/lab_pin.sym} 2420 1330 0 1 {name=l179 lab=SN}
C {devices/lab_pin.sym} 2420 1300 0 1 {name=l180 lab=VDD}
T {MS5: 0.15/0.5, QB2 input} 2340 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1300 0 0 {name=MS6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1270 0 1 {name=l181 lab=SS2}
C {devices/lab_pin.sym} 2980 1300 0 0 {name=l182 lab=QB2}
C {devices/lab_pin.sym} 3020 1330 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 3020 1300 0 1 {name=l184 lab=VSS}
T {MS6: 0.15/0.13} 2940 1360 0 0 0.2 0.2 {}
T {ready latch} -60 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MQ1 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l114 lab=SN}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l115 lab=Q}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l116 lab=VDD}
T {MQ1: 0.3/0.26, Q = NAND(SN, QB)} -60 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1560 0 0 {name=MQ2 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l118 lab=QB}
C {devices/lab_pin.sym} 620 1590 0 1 {name=l119 lab=Q}
C {devices/lab_pin.sym} 620 1560 0 1 {name=l120 lab=VDD}
T {MQ2: 0.3/0.26} 540 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=MQ3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l121 lab=Q}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l122 lab=SN}
C {devices/lab_pin.sym} 1220 1590 0 1 {name=l123 lab=QS}
C {devices/lab_pin.sym} 1220 1560 0 1 {name=l124 lab=VSS}
T {MQ3: 0.3/0.13} 1140 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1560 0 0 {name=MQ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l125 lab=QS}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l126 lab=QB}
C {devices/lab_pin.sym} 1820 1590 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1820 1560 0 1 {name=l128 lab=VSS}
T {MQ4: 0.3/0.13} 1740 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1560 0 0 {name=MB1 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 2380 1560 0 0 {name=l130 lab=RSTN}
C {devices/lab_pin.sym} 2420 1590 0 1 {name=l131 lab=QB}
C {devices/lab_pin.sym} 2420 1560 0 1 {name=l132 lab=VDD}
T {MB1: 0.3/0.26, QB = NAND(RSTN, Q)} 2340 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1560 0 0 {name=MB2 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1530 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 2980 1560 0 0 {name=l134 lab=Q}
C {devices/lab_pin.sym} 3020 1590 0 1 {name=l135 lab=QB}
C {devices/lab_pin.sym} 3020 1560 0 1 {name=l136 lab=VDD}
T {MB2: 0.3/0.26} 2940 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1560 0 0 {name=MB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 1530 0 1 {name=l137 lab=QB}
C {devices/lab_pin.sym} 3580 1560 0 0 {name=l138 lab=RSTN}
C {devices/lab_pin.sym} 3620 1590 0 1 {name=l139 lab=BS}
C {devices/lab_pin.sym} 3620 1560 0 1 {name=l140 lab=VSS}
T {MB3: 0.3/0.13} 3540 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1560 0 0 {name=MB4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 1530 0 1 {name=l141 lab=BS}
C {devices/lab_pin.sym} 4180 1560 0 0 {name=l142 lab=Q}
C {devices/lab_pin.sym} 4220 1590 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 4220 1560 0 1 {name=l144 lab=VSS}
T {MB4: 0.3/0.13} 4140 1620 0 0 0.2 0.2 {}
T {output} -60 1760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MO1 l=0.26u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l146 lab=QB}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l147 lab=RDY}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l148 lab=VDD}
T {MO1: 0.9/0.26, RDY driver} -60 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1820 0 0 {name=MO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l149 lab=RDY}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l150 lab=QB}
C {devices/lab_pin.sym} 620 1850 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 620 1820 0 1 {name=l152 lab=VSS}
T {MO2: 0.3/0.13} 540 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=MD1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1790 0 1 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l234 lab=RDY}
C {devices/lab_pin.sym} 1220 1850 0 1 {name=l235 lab=QB2}
C {devices/lab_pin.sym} 1220 1820 0 1 {name=l236 lab=VDD}
T {MD1: 0.15/0.5, QB2: QB delayed through RDY. The set ends
and the comparator stops only after the latch has flipped;
taken from QB itself, they left it at its midpoint} 1140 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1820 0 0 {name=MD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l237 lab=QB2}
C {devices/lab_pin.sym} 1780 1820 0 0 {name=l238 lab=RDY}
C {devices/lab_pin.sym} 1820 1850 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 1820 1820 0 1 {name=l240 lab=VSS}
T {MD2: 0.15/0.13} 1740 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1820 0 0 {name=MD3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1790 0 1 {name=l241 lab=VDD}
C {devices/lab_pin.sym} 2380 1820 0 0 {name=l242 lab=QB2}
C {devices/lab_pin.sym} 2420 1850 0 1 {name=l243 lab=RDY2}
C {devices/lab_pin.sym} 2420 1820 0 1 {name=l244 lab=VDD}
T {MD3: 0.15/0.5, RDY2, RDY delayed: the comparator and Z
stop only after the latch has flipped} 2340 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 1820 0 0 {name=CD model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 1790 0 1 {name=l249 lab=QB2}
C {devices/lab_pin.sym} 3600 1850 0 1 {name=l250 lab=VSS}
T {CD: 5x5 um, QB2 some 0.5 ns behind QB} 3540 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1820 0 0 {name=MD4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1790 0 1 {name=l245 lab=RDY2}
C {devices/lab_pin.sym} 2980 1820 0 0 {name=l246 lab=QB2}
C {devices/lab_pin.sym} 3020 1850 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 3020 1820 0 1 {name=l248 lab=VSS}
T {MD4: 0.15/0.13, short: a long NMOS leaks more} 2940 1880 0 0 0.2 0.2 {}
