#!/usr/bin/env python3
# ==============================================================================
# xschem/gen/periph.py  device tables of the bitline and decoder cells
# ==============================================================================
"""Bitline and decoder cells: precharge, colmux, wdrv, sa, dec_inv, dec_buf, dec_and2, wldrv."""

from schgen import Cell, main

CELLS = [
    Cell("precharge", "Bitline precharge, equaliser and erase clamp",
         ports="BL:B BLB:B PRE_N:I BLCLR:I VDD:B VSS:B",
         notes="""
        PRE_N low: precharge and equalise to VDD. BLCLR high: BL, BLB to VSS.
        During the kick a floating BLB follows RAIL below VSS and MNR1/MNR2
        (gate at VSS) conduct; a BLCLR low level at RAIL stops it.
        """,
         devices="""
        MPL   pmos  0.6  0.13  BL   PRE_N  VDD  VDD ; BL 0 V to VDD-10 mV in < 1 ns (about 20 fF with DL)
        MPR   pmos  0.6  0.13  BLB  PRE_N  VDD  VDD ; as MPL
        MPE   pmos  0.3  0.13  BL   PRE_N  BLB  VDD ; equaliser, shares the written side's charge
        MNL1  nmos  0.3  0.13  BL   BLCLR  XL   VSS ; BL below 0.1 V in about 0.5 ns of the 2 ns clear
        MNL2  nmos  0.3  0.13  XL   BLCLR  VSS  VSS ; stack of two: less leak once BL follows RAIL below VSS
        MNR1  nmos  0.3  0.13  BLB  BLCLR  XR   VSS ; as MNL1
        MNR2  nmos  0.3  0.13  XR   BLCLR  VSS  VSS ; as MNL2
        """),

    Cell("colmux", "2:1 column mux, CMOS transmission gates",
         ports="BL0:B BLB0:B BL1:B BLB1:B SEL0:I SEL1:I DL:B DLB:B VDD:B VSS:B",
         notes="""
        Transmission gates: the NMOS half carries the write's 0 to the cell;
        the PMOS half passes the read signal near VDD and lets the bitline
        precharge take DL/DLB to the full rail (an NMOS alone stops at VDD - Vtn).
        DL/DLB are precharged only through the selected column: SEL stays on in precharge.
        """,
         devices="""
        MPI0    pmos  0.3   0.13  SEL0N  SEL0   VDD   VDD ; local SEL0 inverter, drives two 0.8u gates
        MNI0    nmos  0.15  0.13  SEL0N  SEL0   VSS   VSS ; local SEL0 inverter
        MPI1    pmos  0.3   0.13  SEL1N  SEL1   VDD   VDD ; local SEL1 inverter
        MNI1    nmos  0.15  0.13  SEL1N  SEL1   VSS   VSS ; local SEL1 inverter
        * transmission gates
        MNBL0   nmos  0.8   0.13  BL0    SEL0   DL    VSS ; write path, 5x the cell pass gate
        MPBL0   pmos  0.8   0.13  DL     SEL0N  BL0   VDD ; read path near VDD, full-rail precharge of DL
        MNBLB0  nmos  0.8   0.13  BLB0   SEL0   DLB   VSS ; write path, 5x the cell pass gate
        MPBLB0  pmos  0.8   0.13  DLB    SEL0N  BLB0  VDD ; read path near VDD, full-rail precharge of DLB
        MNBL1   nmos  0.8   0.13  BL1    SEL1   DL    VSS ; write path, 5x the cell pass gate
        MPBL1   pmos  0.8   0.13  DL     SEL1N  BL1   VDD ; read path near VDD, full-rail precharge of DL
        MNBLB1  nmos  0.8   0.13  BLB1   SEL1   DLB   VSS ; write path, 5x the cell pass gate
        MPBLB1  pmos  0.8   0.13  DLB    SEL1N  BLB1  VDD ; read path near VDD, full-rail precharge of DLB
        """),

    Cell("wdrv", "Write driver, tri-state on WE", ports="D:I WE:I DL:B DLB:B VDD:B VSS:B",
         notes="""
        WE high: DL = D, DLB = not D (tri-state inverters). WE low: both off.
        In erase keep D low: the DLB pull-down is then a stack of two off devices.
        """,
         devices="""
        MPD   pmos  0.6  0.13  DN   D    VDD  VDD ; D inverter, drives 1.6u of gate
        MND   nmos  0.3  0.13  DN   D    VSS  VSS ; D inverter
        MPW   pmos  0.6  0.13  WEN  WE   VDD  VDD ; WE inverter
        MNW   nmos  0.3  0.13  WEN  WE   VSS  VSS ; WE inverter
        * DL = D: tri-state inverter on DN
        MPA   pmos  1.0  0.13  XPA  DN   VDD  VDD ; restores the high line to VDD
        MPAE  pmos  1.0  0.13  DL   WEN  XPA  VDD ; enable, next to the output
        MNAE  nmos  0.6  0.13  DL   WE   XNA  VSS ; enable; flips the cell in 0.2 ns, no wider: a gate at VSS
        +                                           leaks once DLB follows RAIL below VSS
        MNA   nmos  0.6  0.13  XNA  DN   VSS  VSS ; pulls DL low for D = 0
        * DLB = not D: tri-state inverter on D
        MPB   pmos  1.0  0.13  XPB  D    VDD  VDD ; as MPA
        MPBE  pmos  1.0  0.13  DLB  WEN  XPB  VDD ; as MPAE
        MNBE  nmos  0.6  0.13  DLB  WE   XNB  VSS ; as MNAE
        MNB   nmos  0.6  0.13  XNB  D    VSS  VSS ; pulls DLB low for D = 1
        """),

    Cell("sa", "StrongARM sense amplifier with output latch",
         ports="DL:I DLB:I SAE:I ERASE:I Q:O VDD:B VSS:B",
         notes="""
        SAE low: O1, O2, P1, P2 precharged. SAE high: DL above DLB pulls O1 low, Q = 1;
        DLB above DL pulls O2 low, Q = 0. O1/O2 see equal loads. The latch holds Q
        between reads. ERASE: tail switch off (no resolution), Q pulled low, set path off.
        """,
         cols=5,
         devices="""
        MPER  pmos  0.6   0.13  ERN  ERASE  VDD  VDD ; ERASE inverter, drives the tail switch
        MNER  nmos  0.3   0.13  ERN  ERASE  VSS  VSS ; ERASE inverter
        * StrongARM core
        MT    nmos  3.0   0.13  X    SAE    XT   VSS ; tail on SAE; wide, it sits in a stack of two
        MTE   nmos  3.0   0.13  XT   ERN    VSS  VSS ; tail switch: ERASE blocks any resolution
        M1    nmos  2.0   0.13  P1   DL     X    VSS ; input pair; 2u for offset (about 7 mV
        +                                              sigma) against an 80 mV split
        M2    nmos  2.0   0.13  P2   DLB    X    VSS ; input pair
        M3    nmos  1.5   0.13  O1   O2     P1   VSS ; cross-coupled NMOS
        M4    nmos  1.5   0.13  O2   O1     P2   VSS ; cross-coupled NMOS
        M5    pmos  0.6   0.13  O1   O2     VDD  VDD ; cross-coupled PMOS, small: less load on O1
        M6    pmos  0.6   0.13  O2   O1     VDD  VDD ; cross-coupled PMOS
        MPO1  pmos  0.4   0.13  O1   SAE    VDD  VDD ; output precharge
        MPO2  pmos  0.4   0.13  O2   SAE    VDD  VDD ; output precharge
        MPP1  pmos  0.4   0.13  P1   SAE    VDD  VDD ; inner node precharge, no memory between reads
        MPP2  pmos  0.4   0.13  P2   SAE    VDD  VDD ; inner node precharge
        * output latch, symmetric on O1/O2 (equal loads, no offset): O1 low pulls
        * Q up directly; O2 low pulls Q down through R; a weak keeper holds Q
        MPS   pmos  0.4   0.13  S    O1     VDD  VDD ; O1 inverter, same as the O2 one
        MNS   nmos  0.3   0.13  S    O1     VSS  VSS ; O1 inverter
        MPR   pmos  0.4   0.13  R    O2     VDD  VDD ; O2 inverter
        MNR   nmos  0.3   0.13  R    O2     VSS  VSS ; O2 inverter
        MPQE  pmos  1.6   0.13  XQ   ERASE  VDD  VDD ; no set of Q while ERASE is high
        MPQ   pmos  1.6   0.13  Q    O1     XQ   VDD ; sets Q: one stage from O1, 10 fF pin in about 50 ps
        MNQ   nmos  0.8   0.13  Q    R      VSS  VSS ; resets Q
        MNQE  nmos  0.8   0.13  Q    ERASE  VSS  VSS ; ERASE clears Q
        MPB   pmos  1.6   0.13  QB   O2     VDD  VDD ; sets QB; gate load on O2 equal to MPQ's on O1
        MNB   nmos  0.8   0.13  QB   S      VSS  VSS ; resets QB
        MPK1  pmos  0.15  0.13  QB   Q      VDD  VDD ; keeper, minimum: overridden by the drivers
        MNK1  nmos  0.15  0.13  QB   Q      VSS  VSS ; keeper
        MPK2  pmos  0.3   0.13  Q    QB     VDD  VDD ; keeper on the pin, holds Q between reads
        MNK2  nmos  0.15  0.13  Q    QB     VSS  VSS ; keeper
        """),

    # ---- decoder leaves
    Cell("dec_inv", "Decoder address inverter", ports="A:I Y:O VDD:B VSS:B",
         devices="""
        MP  pmos  0.6  0.13  Y  A  VDD  VDD ; drives two predecoder inputs
        MN  nmos  0.3  0.13  Y  A  VSS  VSS ; as MP
        """),

    Cell("dec_buf", "Decoder enable buffer", ports="A:I Y:O VDD:B VSS:B",
         devices="""
        MP1  pmos  0.8  0.13  AN  A   VDD  VDD ; about 2 fF of load for ctrl
        MN1  nmos  0.4  0.13  AN  A   VSS  VSS ; as MP1
        MP2  pmos  3.2  0.13  Y   AN  VDD  VDD ; drives 16 NAND3 inputs, about 45 fF
        MN2  nmos  1.6  0.13  Y   AN  VSS  VSS ; as MP2; sets the WL fall on WLEN low
        """),

    Cell("dec_and2", "Decoder 2-input AND predecoder gate", ports="A:I B:I Y:O VDD:B VSS:B",
         devices="""
        MPA  pmos  0.3   0.13  YN  A   VDD  VDD ; NAND2
        MPB  pmos  0.3   0.13  YN  B   VDD  VDD ; NAND2
        MNA  nmos  0.45  0.13  YN  A   XN   VSS ; NAND2, stack of two
        MNB  nmos  0.45  0.13  XN  B   VSS  VSS ; NAND2
        MPO  pmos  1.0   0.13  Y   YN  VDD  VDD ; drives 4 NAND3 inputs and wire
        MNO  nmos  0.5   0.13  Y   YN  VSS  VSS ; as MPO
        """),

    Cell("wldrv", "Wordline driver: NAND3 and inverter", ports="PA:I PB:I EN:I WL:O VDD:B VSS:B",
         devices="""
        MPA  pmos  0.45  0.13  WLN  PA   VDD  VDD ; NAND3
        MPB  pmos  0.45  0.13  WLN  PB   VDD  VDD ; NAND3
        MPE  pmos  0.9   0.13  WLN  EN   VDD  VDD ; NAND3, wider: WLEN low turns WL off fast
        MNE  nmos  0.9   0.13  WLN  EN   X1   VSS ; NAND3, EN next to the output for the fast fall
        MNA  nmos  0.9   0.13  X1   PA   X2   VSS ; NAND3, stack of three
        MNB  nmos  0.9   0.13  X2   PB   VSS  VSS ; NAND3
        MPO  pmos  2.0   0.13  WL   WLN  VDD  VDD ; WL 10-90% < 0.3 ns into about 20 fF
        MNO  nmos  1.0   0.13  WL   WLN  VSS  VSS ; as MPO, WL low fast on WLEN fall
        """),
]

if __name__ == "__main__":
    main(__file__, CELLS)
