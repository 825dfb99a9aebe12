#!/usr/bin/env python3
# ==============================================================================
# xschem/gen/logic.py   device tables of the control and erase logic cells
# ==============================================================================
"""Gates, latches, flip-flop, delays, timer and interlock of ctrl and tamper."""

from schgen import Cell, main

# Schmitt inverter a -> y, inner nodes Sp1, Sn1
SCHMITT = """
        SMP1  pmos  0.9   0.26  Sp1  {a:4} VDD  VDD ; Schmitt pull-up stack
        SMP2  pmos  0.9   0.26  {y:4} {a:4} Sp1  VDD ; Schmitt pull-up stack
        SMPF  pmos  0.45  0.26  Sp1  {y:4} VSS  VDD ; Schmitt feedback
        SMN1  nmos  0.3   0.13  {y:4} {a:4} Sn1  VSS ; Schmitt pull-down stack
        SMN2  nmos  0.3   0.13  Sn1  {a:4} VSS  VSS ; Schmitt pull-down stack
        SMNF  nmos  0.3   0.13  Sn1  {y:4} VDD  VSS ; Schmitt feedback
"""

# RC delay: A buffered into R1-C1 (CLR empties C1), Schmitt and inverter out to Y
RC_DELAY = """
        MPI1  pmos  0.3   0.13  zb   A    VDD  VDD ; buffer
        MNI1  nmos  0.15  0.13  zb   A    VSS  VSS ; buffer
        MPI2  pmos  0.6   0.13  z    zb   VDD  VDD ; drives R, small against R
        MNI2  nmos  0.3   0.13  z    zb   VSS  VSS ; drives R, small against R
        R1    rppd  0.5   {r:5} z    vr            ; {r_why}
        C1    cap   {c:5} {c:5} vr   VSS           ; {c_why}
        MC    nmos  0.3   0.13  vr   CLR  VSS  VSS ; empties the cap when idle
""" + SCHMITT.format(a="vr", y="yb") + """
        MPO   pmos  0.3   0.13  Y    yb   VDD  VDD ; output inverter
        MNO   nmos  0.15  0.13  Y    yb   VSS  VSS ; output inverter
"""


def rc_delay(name, desc, r, r_why, c, c_why):
    return Cell(name, desc, ports="A:I CLR:I Y:O VDD:B VSS:B",
                devices=RC_DELAY.format(r=r, r_why=r_why, c=c, c_why=c_why))


WLF = ["WLF%d" % i for i in range(16)]

CELLS = [
    # ---- inverters
    Cell("inv", "minimum inverter", ports="A:I Y:O VDD:B VSS:B",
         devices="""
        MP  pmos  0.3   0.13  Y  A  VDD  VDD ; 2x n for even edges
        MN  nmos  0.15  0.13  Y  A  VSS  VSS ; min, leakage
        """),

    Cell("inv2l", "low-leakage driver, long pull-up", ports="A:I Y:O VDD:B VSS:B",
         devices="""
        MP  pmos  1.2  0.26  Y  A  VDD  VDD ; long L: 3x less leakage than 0.13 for the drive
        MN  nmos  0.4  0.13  Y  A  VSS  VSS ; output idles low, NMOS on
        """),

    Cell("inv4", "strong buffer inverter, long pull-up", ports="A:I Y:O VDD:B VSS:B",
         devices="""
        MP  pmos  3  0.26  Y  A  VDD  VDD  ng=2 ; long L: 100 fF in 0.2 ns, 1/3 the leakage of L 0.13
        MN  nmos  1  0.13  Y  A  VSS  VSS ; 100 fF in 0.1 ns
        """),

    Cell("invl", "low-leakage minimum inverter", ports="A:I Y:O VDD:B VSS:B",
         devices="""
        MP   pmos  0.45  0.26  Y   A  VDD  VDD ; long L: 1 nA off at ff 125 C
        MN1  nmos  0.15  0.13  Y   A  n1   VSS ; min stack: 1/3 the leakage
        MN2  nmos  0.15  0.13  n1  A  VSS  VSS ; min stack
        """),

    Cell("nand2l", "low-leakage two-input NAND", ports="A:I B:I Y:O VDD:B VSS:B",
         devices="""
        MPA  pmos  0.45  0.26  Y   A  VDD  VDD ; long L for leakage
        MPB  pmos  0.45  0.26  Y   B  VDD  VDD ; long L for leakage
        MNA  nmos  0.3   0.13  Y   A  n1   VSS ; 2x stack of inv
        MNB  nmos  0.3   0.13  n1  B  VSS  VSS ; 2x stack of inv
        """),

    Cell("nand3l", "low-leakage three-input NAND", ports="A:I B:I C:I Y:O VDD:B VSS:B",
         devices="""
        MPA  pmos  0.45  0.26  Y   A  VDD  VDD ; long L for leakage
        MPB  pmos  0.45  0.26  Y   B  VDD  VDD ; long L for leakage
        MPC  pmos  0.45  0.26  Y   C  VDD  VDD ; long L for leakage
        MNA  nmos  0.45  0.13  Y   A  n1   VSS ; 3x stack of inv
        MNB  nmos  0.45  0.13  n1  B  n2   VSS ; 3x stack of inv
        MNC  nmos  0.45  0.13  n2  C  VSS  VSS ; 3x stack of inv
        """),

    Cell("nor2l", "low-leakage two-input NOR", ports="A:I B:I Y:O VDD:B VSS:B",
         devices="""
        MPA  pmos  0.9   0.26  p1  A  VDD  VDD ; long L for leakage, 2x stack
        MPB  pmos  0.9   0.26  Y   B  p1   VDD ; long L for leakage, 2x stack
        MNA  nmos  0.15  0.13  Y   A  VSS  VSS ; min, leakage
        MNB  nmos  0.15  0.13  Y   B  VSS  VSS ; min, leakage
        """),

    # ---- gates
    Cell("nor2x", "two-input NOR, strong pull-down", ports="A:I B:I Y:O VDD:B VSS:B",
         devices="""
        MPA  pmos  0.6  0.26  p1  A  VDD  VDD ; slow side, long L
        MPB  pmos  0.6  0.26  Y   B  p1   VDD ; slow side, long L
        MNA  nmos  0.5  0.13  Y   A  VSS  VSS ; fast fall into a driver gate
        MNB  nmos  0.5  0.13  Y   B  VSS  VSS ; fast fall into a driver gate
        """),

    Cell("nor2p", "two-input NOR, strong pull-up, A idles high", ports="A:I B:I Y:O VDD:B VSS:B",
         devices="""
        MPA  pmos  3     0.26  p1  A  VDD  VDD  ng=2 ; fast rise; A idles high: long L for leakage
        MPB  pmos  2     0.13  Y   B  p1   VDD  ng=2 ; fast rise; B idles low, this one is on
        MNA  nmos  0.15  0.13  Y   A  VSS  VSS ; min
        MNB  nmos  0.15  0.13  Y   B  VSS  VSS ; min
        """),

    Cell("lg_aoi21", "and-or-invert, Y = not (A1 and A2 or B)", ports="A1:I A2:I B:I Y:O VDD:B VSS:B",
         devices="""
        MPA1  pmos  0.6  0.13  p1  A1  VDD  VDD ; on when idle
        MPA2  pmos  0.6  0.13  p1  A2  VDD  VDD ; on when idle
        MPB   pmos  1.2  0.13  Y   B   p1   VDD ; on when idle; ends BLCLR fast
        MNA1  nmos  0.8  0.13  Y   A1  n1   VSS ; fast fall into a driver gate, 2-stack
        MNA2  nmos  0.8  0.13  n1  A2  VSS  VSS ; 2-stack; A2 idles high
        MNB   nmos  0.3  0.13  Y   B   VSS  VSS ; holds Y low after the edge
        """),

    Cell("nor3", "three-input NOR", ports="A:I B:I C:I Y:O VDD:B VSS:B",
         devices="""
        MPA  pmos  0.9   0.13  p1  A  VDD  VDD ; 3x stack of inv
        MPB  pmos  0.9   0.13  p2  B  p1   VDD ; 3x stack of inv
        MPC  pmos  0.9   0.13  Y   C  p2   VDD ; 3x stack of inv
        MNA  nmos  0.15  0.13  Y   A  VSS  VSS ; min, leakage
        MNB  nmos  0.3   0.13  Y   B  VSS  VSS ; fast fall into the PRE_N buffer
        MNC  nmos  0.3   0.13  Y   C  VSS  VSS ; fast fall into the PRE_N buffer
        """),

    Cell("nand2", "two-input NAND", ports="A:I B:I Y:O VDD:B VSS:B",
         devices="""
        MPA  pmos  0.45  0.13  Y   A  VDD  VDD ; drives a buffer; idles on
        MPB  pmos  0.45  0.13  Y   B  VDD  VDD ; drives a buffer; idles on
        MNA  nmos  0.3   0.13  Y   A  n1   VSS ; 2x stack of inv
        MNB  nmos  0.3   0.13  n1  B  VSS  VSS ; 2x stack of inv
        """),

    Cell("nand3", "three-input NAND", ports="A:I B:I C:I Y:O VDD:B VSS:B",
         devices="""
        MPA  pmos  0.6   0.13  Y   A  VDD  VDD ; drives a buffer; idles on
        MPB  pmos  0.6   0.13  Y   B  VDD  VDD ; drives a buffer; idles on
        MPC  pmos  0.6   0.13  Y   C  VDD  VDD ; drives a buffer; idles on
        MNA  nmos  0.45  0.13  Y   A  n1   VSS ; 3x stack of inv
        MNB  nmos  0.45  0.13  n1  B  n2   VSS ; 3x stack of inv
        MNC  nmos  0.45  0.13  n2  C  VSS  VSS ; 3x stack of inv
        """),

    Cell("nor2", "two-input NOR", ports="A:I B:I Y:O VDD:B VSS:B",
         devices="""
        MPA  pmos  0.6   0.13  p1  A  VDD  VDD ; 2x stack of inv
        MPB  pmos  0.6   0.13  Y   B  p1   VDD ; 2x stack of inv
        MNA  nmos  0.15  0.13  Y   A  VSS  VSS ; min, leakage
        MNB  nmos  0.15  0.13  Y   B  VSS  VSS ; min, leakage
        """),

    # ---- storage
    Cell("dffr", "D flip-flop, rising edge, asynchronous clear", ports="D:I CLK:I CLR:I Q:O QN:O VDD:B VSS:B",
         devices="""
        MP0   pmos  0.45  0.26  ckb  CLK  VDD  VDD ; clock inverter, off the CLK-Q path: long L
        MN0   nmos  0.15  0.13  ckb  CLK  VSS  VSS ; clock inverter
        MP1   pmos  0.3   0.13  cki  ckb  VDD  VDD ; clock inverter
        MN1   nmos  0.15  0.13  cki  ckb  VSS  VSS ; clock inverter
        MT1N  nmos  0.15  0.13  D    ckb  m1   VSS ; master input gate, open at CLK low
        MT1P  pmos  0.3   0.26  D    cki  m1   VDD ; master input gate, long L for leakage
        MP2   pmos  0.45  0.26  m2   m1   VDD  VDD ; master forward inverter, long L
        MN2   nmos  0.15  0.13  m2   m1   VSS  VSS ; master forward inverter
        MP3A  pmos  0.45  0.26  p3   CLR  VDD  VDD ; master keeper NOR, CLR forces m1 low; long L
        MP3B  pmos  0.45  0.26  mf   m2   p3   VDD ; master keeper NOR, long L
        MN3A  nmos  0.15  0.13  mf   m2   VSS  VSS ; master keeper NOR
        MN3B  nmos  0.15  0.13  mf   CLR  VSS  VSS ; master keeper NOR
        MT2N  nmos  0.15  0.13  mf   cki  m1   VSS ; master keeper gate, closed at CLK low
        MT2P  pmos  0.3   0.26  mf   ckb  m1   VDD ; master keeper gate, long L
        MT3N  nmos  0.15  0.13  m2   cki  s1   VSS ; slave input gate, open at CLK high
        MT3P  pmos  0.15  0.13  m2   ckb  s1   VDD ; slave input gate
        MP4A  pmos  0.6   0.13  p4   CLR  VDD  VDD ; output NOR, CLR forces Q low
        MP4B  pmos  0.6   0.13  Q    s1   p4   VDD ; output NOR
        MN4A  nmos  0.3   0.13  Q    s1   VSS  VSS ; output NOR, drives a few gates
        MN4B  nmos  0.3   0.13  Q    CLR  VSS  VSS ; output NOR
        MP5   pmos  0.3   0.13  QN   Q    VDD  VDD ; slave keeper inverter, also QN
        MN5   nmos  0.15  0.13  QN   Q    VSS  VSS ; slave keeper inverter, also QN
        MT4N  nmos  0.15  0.13  QN   ckb  s1   VSS ; slave keeper gate, closed at CLK high
        MT4P  pmos  0.3   0.26  QN   cki  s1   VDD ; slave keeper gate, long L
        """),

    Cell("lg_latch", "D latch, transparent while G high", ports="D:I G:I Q:O QN:O VDD:B VSS:B",
         devices="""
        MP0   pmos  0.3   0.13  gb  G   VDD  VDD ; gate inverter
        MN0   nmos  0.15  0.13  gb  G   VSS  VSS ; gate inverter
        MT1N  nmos  0.15  0.13  D   G   m    VSS ; input gate
        MT1P  pmos  0.15  0.13  D   gb  m    VDD ; input gate
        MP1   pmos  0.3   0.13  QN  m   VDD  VDD ; forward inverter
        MN1   nmos  0.15  0.13  QN  m   VSS  VSS ; forward inverter
        MP2   pmos  0.3   0.13  Q   QN  VDD  VDD ; keeper inverter, also Q
        MN2   nmos  0.15  0.13  Q   QN  VSS  VSS ; keeper inverter, also Q
        MT2N  nmos  0.15  0.13  Q   gb  m    VSS ; keeper gate
        MT2P  pmos  0.15  0.13  Q   G   m    VDD ; keeper gate
        """),

    Cell("lg_latchl", "low-leakage D latch, transparent while G high", ports="D:I G:I Q:O QN:O VDD:B VSS:B",
         devices="""
        MP0   pmos  0.45  0.26  gb  G   VDD  VDD ; gate inverter, long L for leakage
        MN0   nmos  0.15  0.13  gb  G   VSS  VSS ; gate inverter
        MT1N  nmos  0.15  0.13  D   G   m    VSS ; input gate
        MT1P  pmos  0.3   0.26  D   gb  m    VDD ; input gate, long L for leakage
        MP1   pmos  0.45  0.26  QN  m   VDD  VDD ; forward inverter, long L
        MN1   nmos  0.15  0.13  QN  m   n1   VSS ; forward inverter, min stack
        MN1B  nmos  0.15  0.13  n1  m   VSS  VSS ; forward inverter, min stack
        MP2   pmos  0.45  0.26  Q   QN  VDD  VDD ; keeper inverter, also Q, long L
        MN2   nmos  0.15  0.13  Q   QN  n2   VSS ; keeper inverter, min stack
        MN2B  nmos  0.15  0.13  n2  QN  VSS  VSS ; keeper inverter, min stack
        MT2N  nmos  0.15  0.13  Q   gb  m    VSS ; keeper gate
        MT2P  pmos  0.3   0.26  Q   G   m    VDD ; keeper gate, long L for leakage
        """),

    # ---- timing
    Cell("lg_dly", "delay stage, Y = A and EN, slow rise, fast reset", ports="A:I EN:I Y:O VDD:B VSS:B",
         devices="""
        MPA  pmos  0.6   0.13  x   A    VDD  VDD ; strong: fast reset of x
        MPE  pmos  0.6   0.13  x   EN   VDD  VDD ; strong: fast reset when EN falls
        MNA  nmos  0.15  0.13  x   A    n1   VSS ; weak min stack: the delay
        MNE  nmos  0.15  0.13  n1  EN   VSS  VSS ; weak min stack: the delay
        C1   cap   3     3     x   VSS           ; 13.5 fF load, 0.3 ns a stage
        MPO  pmos  0.3   0.13  Y   x    VDD  VDD ; output inverter
        MNO  nmos  0.15  0.13  Y   x    VSS  VSS ; output inverter
        """),

    Cell("lg_dlyl", "low-leakage delay stage, Y = A and EN, slow rise", ports="A:I EN:I Y:O VDD:B VSS:B",
         devices="""
        MPA  pmos  0.6   0.26  x   A    VDD  VDD ; fast reset of x, long L for leakage
        MPE  pmos  0.6   0.26  x   EN   VDD  VDD ; fast reset when EN falls, long L
        MNA  nmos  0.15  0.13  x   A    n1   VSS ; weak min stack: the delay
        MNE  nmos  0.15  0.13  n1  EN   VSS  VSS ; weak min stack: the delay
        C1   cap   4     4     x   VSS           ; 24 fF load, 0.5 ns a stage
        MPO  pmos  0.45  0.26  Y   x    VDD  VDD ; output inverter, long L for leakage
        MNO  nmos  0.15  0.13  Y   x    VSS  VSS ; output inverter
        """),

    # ---- erase timer: vt charged from HO through R, reset by RST, idles at 0 V
    Cell("lg_tmr", "erase timer: rppd-cmim RC, reset, Schmitt",
         ports="HO:I RST:I CLR:I TO:O LO:O VDD:B VSS:B",
         devices="""
        MPB1  pmos  0.3   0.13  zb  HO   VDD  VDD ; buffer
        MNB1  nmos  0.15  0.13  zb  HO   VSS  VSS ; buffer
        MPB2  pmos  0.6   0.13  z   zb   VDD  VDD ; drives R: 1 kohm against 95 kohm
        MNB2  nmos  0.3   0.13  z   zb   VSS  VSS ; drives R
        R1    rppd  0.5   163   z   vt            ; 85 kohm, TC 170 ppm/K
        C1    cap   12.9  12.9  vt  VSS           ; 0.25 pF: RC 21 ns, T_E 1.3 RC
        MR    nmos  2     0.13  vt  RST  VSS  VSS ; reset: 0.25 pF in 0.2 ns; 0 V across when idle
        MC    nmos  0.3   0.13  vt  CLR  VSS  VSS ; empties the cap when idle
        """ + SCHMITT.format(a="vt", y="LO") + """
        MPO   pmos  0.3   0.13  TO  LO   VDD  VDD ; output inverter
        MNO   nmos  0.15  0.13  TO  LO   VSS  VSS ; output inverter
        """),

    rc_delay("lg_rcd1", "RC delay, about 1 ns both edges, idles at 0 V",
             "28", "15 kohm: 70 uA from vg", "4.1", "25 fF"),
    rc_delay("lg_rcd3", "RC delay, about 2.3 ns rising, CLR empties it at once",
             "70", "36 kohm", "4.1", "25 fF"),
    rc_delay("lg_rcd2", "RC delay, about 1 ns both edges, idles at 0 V",
             "30", "15 kohm: 70 uA from vg", "4.1", "25 fF"),
    rc_delay("lg_rcd8", "RC delay, about 8 ns both edges, idles at 0 V",
             "88", "45 kohm: 25 uA from vg", "8.2", "100 fF"),

    Cell("lg_hdr", "power switch for the erase sequencer", ports="ENN:I VG:B VDD:B VSS:B",
         devices="""
        MP1  pmos  4  0.26  VG  ENN  VDD  VDD  ng=2 ; long L: 11 nA off, wakes in 0.4 ns, 20 mV drop on
        MN1  nmos  1  0.13  VG  ENN  VSS  VSS ; empties VG when off: no floating rail
        """),

    # ---- interlock: wired NOR of the far-end wordlines and the sensed bitlines
    Cell("lg_ilk", "erase interlock: wired NOR of WLF and bitlines",
         ports=" ".join(["EN:I"] + [w + ":I" for w in WLF] + ["BLS:I", "BLBS:I", "OK:O", "VDD:B", "VSS:B"]),
         devices="""
        MPE   pmos  0.3   0.13  enn  EN   VDD  VDD ; enable inverter
        MNE   nmos  0.15  0.13  enn  EN   VSS  VSS ; enable inverter
        MPU1  pmos  0.6   0.13  pu   enn  VDD  VDD ; pull-up stack on in erase only, ~50 uA
        MPU2  pmos  0.6   0.13  x    enn  pu   VDD ; pull-up stack, off and stacked when idle
        MNX   nmos  0.15  0.13  x    enn  VSS  VSS ; holds x low when idle
        """ + "".join("""
        MW%-3d nmos  1     0.13  x    %-5s VSS  VSS ; beats pull-up above ~0.5 V""" % (i, w)
                      for i, w in enumerate(WLF)) + """
        MBS   nmos  2     0.13  x    BLS   VSS  VSS ; 2x: trips lower, ~0.45 V
        MBB   nmos  2     0.13  x    BLBS  VSS  VSS ; 2x: trips lower, ~0.45 V
        MPO1  pmos  0.3   0.13  xn   x     VDD  VDD ; output inverter
        MNO1  nmos  0.15  0.13  xn   x     VSS  VSS ; output inverter
        MPO2  pmos  0.3   0.13  OK   xn    VDD  VDD ; output inverter
        MNO2  nmos  0.15  0.13  OK   xn    VSS  VSS ; output inverter
        """),
]

if __name__ == "__main__":
    main(__file__, CELLS)
