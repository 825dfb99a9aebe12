#!/usr/bin/env python3
# ==============================================================================
# xschem/gen/kick.py    device tables of the kick and well cells
# ==============================================================================
"""Kick bank unit, rail holder, plate reference and well driver."""

from schgen import Cell, main

CELLS = [
    Cell("kick_plate", "one unit of the kick bank: cap and plate driver",
         ports="KICK:I HOLDOFF:I T:I RAIL:B VK:B VDD:B VSS:B",
         notes="""
        Standby: plate at VK. HOLDOFF: an unselected unit (T low) takes its plate to VSS
        while the holder still holds RAIL. KICK: every plate to VSS, so only the selected
        units move RAIL. KICK low: plate back to VK through MPU.
        """,
         devices="""
        MTP   pmos  0.15  0.13  TB    T        VDD  VDD ; TB = not T
        MTN   nmos  0.15  0.13  TB    T        VSS  VSS
        * GN = not (KICK or (HOLDOFF and TB))
        MNA1  nmos  0.15  0.13  GN    KICK     VSS  VSS ; AOI: plate low on KICK, or on HOLDOFF
        +                                                 when the unit is not selected
        MNA2  nmos  0.6   0.13  GN    HOLDOFF  NA   VSS
        MNA3  nmos  0.6   0.13  NA    TB       VSS  VSS
        MPA1  pmos  1.0   0.13  PA    KICK     VDD  VDD
        MPA2  pmos  1.0   0.13  GN    HOLDOFF  PA   VDD
        MPA3  pmos  1.0   0.13  GN    TB       PA   VDD
        MPI1  pmos  0.6   0.13  GP    GN       VDD  VDD ; G driver: 20 fF of gates in 0.2 ns; stacked, since
        +                                                 it is off in standby
        MPI2  pmos  0.6   0.13  G     GN       GP   VDD
        MNI   nmos  0.5   0.13  G     GN       VSS  VSS
        MN1   nmos  3.0   0.13  P     G        NS1  VSS ; plate pull-down, stack of three for
        +                                                 leakage: RAIL to 90% in under 1 ns
        MN2   nmos  3.0   0.13  NS1   G        NS2  VSS
        MN3   nmos  3.0   0.13  NS2   G        VSS  VSS
        MPU   pmos  0.15  0.2   P     G        VK   VDD ; weak plate pull-up from VK, about 45 kohm: the plate
        +                                                 rises over about 100 ns, so RAIL barely bumps
        CU    cap   20    20    RAIL  P                 ; one unit Cu = 0.6 pF; top plate on RAIL
        """),

    Cell("kick_holder", "rail holder with its gate switch, and the ballast",
         ports="HOLDOFF:I RAIL:B VDD:B VSS:B",
         devices="""
        MH     nmos  40    0.13  RAIL  GH       VSS   VSS  ng=20 ; about 18 ohm at VDD = 1.2 V, ties RAIL to VSS
        MGP1   pmos  4     0.13  GP    HD       VDD   VDD ; gate to VDD when HD low; stacked to halve the
        +                                                   1.9 V across it in a kick
        MGP2   pmos  4     0.13  GH    HD       GP    VDD
        MGN1   nmos  2     0.13  GH    HD       GN    VSS ; gate to RAIL when HD high: holder off
        +                                                   in 0.1 ns; stacked for leakage
        MGN2   nmos  2     0.13  GN    HD       RAIL  VSS
        * HD = HOLDOFF and (HOLDOFF delayed by about 2 ns): the holder lets go
        * after the unselected plates have fallen
        MD1P   pmos  0.5   0.13  DN    HOLDOFF  VDD   VDD
        MD1N   nmos  0.15  1     DN    HOLDOFF  VSS   VSS ; slow fall of DN: the delay
        CDLY   cap   6     6     DN    VSS                ; delay
        MD2P   pmos  0.3   0.13  HDL   DN       VDD   VDD
        MD2N   nmos  0.3   0.13  HDL   DN       VSS   VSS
        MNDP1  pmos  1     0.13  HDN   HOLDOFF  VDD   VDD ; NAND: HD falls at once when HOLDOFF falls
        MNDP2  pmos  1     0.13  HDN   HDL      VDD   VDD
        MNDN1  nmos  1     0.13  HDN   HOLDOFF  NDM   VSS
        MNDN2  nmos  1     0.13  NDM   HDL      VSS   VSS
        MHDP1  pmos  1     0.13  HDP   HDN      VDD   VDD ; drives the four gate switches (30 fF);
        +                                                   stacked, off in standby
        MHDP2  pmos  1     0.13  HD    HDN      HDP   VDD
        MHDN   nmos  1     0.13  HD    HDN      VSS   VSS
        * ballast
        CX1    cap   20    20    RAIL  VSS                ; one of 5 units: ballast Cx sets the depth per code
        CX2    cap   20    20    RAIL  VSS
        CX3    cap   20    20    RAIL  VSS
        CX4    cap   20    20    RAIL  VSS
        CX5    cap   20    20    RAIL  VSS
        """),

    Cell("kick_vref", "plate level VK: reference and boosted regulator", ports="KICK:I VK:B VDD:B VSS:B",
         notes="""
        VK follows VREF through the OTA: a fraction of a nA in standby, 7 uA and a 6 um pass
        from KICK rising until about 300 ns after KICK falls, while the plates recharge.
        VREF is not self-biased: the leaker current sets it, with no start-up state.
        """,
         cols=5,
         devices="""
        * reference: zero-Vgs leaker into three PMOS diodes
        MLK1  nmos  40    1.0   VDD     LM      LM    VSS   ng=8 ; zero-Vgs leaker: about 0.3 nA,
        +                                                          set by its size, not by VDD
        MLK2  nmos  40    1.0   LM      VREF    VREF  VSS   ng=8 ; cascode of the leaker, same size
        MD1   pmos  0.15  4.0   D1      D1      VREF  VREF ; diode stack sets VREF = 0.79 V at 27 C; own wells
        MD2   pmos  0.15  4.0   D2      D2      D1    D1
        MD3   pmos  0.15  4.0   VSS     VSS     D2    D2
        CREF  cap   26    26    VREF    VSS                ; 1 pF: the OTA moves VREF by under 2 mV when it switches on
        * regulator: always on at a fraction of a nA, boosted to 7 uA from KICK
        * until about 300 ns after it
        M1    nmos  2     2     N1      VK      TL    VSS  ; input pair: long for gain, small so
        +                                                    that it moves VREF little
        M2    nmos  2     2     Y       VREF    TL    VSS
        M3    pmos  2     2     N1      N1      VDD   VDD  ; mirror, weak inversion: N1 near the
        +                                                    pass gate level, small offset
        M4    pmos  2     2     Y       N1      VDD   VDD
        MT    nmos  0.3   4     TL      BOOST   VSS   VSS  ; tail: about 7 uA while boosted, off in standby
        MTS   nmos  1     0.13  TL      VSS     VSS   VSS  ; zero-Vgs standby tail: a fraction of a nA
        MPS   pmos  0.5   0.13  VK      Y       VDD   VDD  ; standby pass: supplies the plate-driver leakage
        MS1   pmos  6     0.13  PS1     BOOSTN  VDD   VDD  ; boosted pass enable, two in series with MP for leakage
        MS2   pmos  6     0.13  PS      BOOSTN  PS1   VDD
        MP    pmos  6     0.13  VK      Y       PS    VDD  ; pass: 0.3 mA of plate current at 1.08 V
        MBL   nmos  0.15  4     VK      BOOST   VSS   VSS  ; bleed of about 2 uA: the pass always has gm
        CC    cap   8     8     VK      Y                  ; Miller compensation
        CDEC  cap   18    18    VK      VSS                ; VK decoupling
        * BOOST = KICK stretched by about 300 ns
        MKN   nmos  0.5   0.13  X       KICK    VSS   VSS
        MKP   pmos  0.15  8     X       KICK    VDD   VDD  ; weak: X rises slowly after KICK falls
        CST   cap   16    16    X       VSS                ; stretch timing
        MXP   pmos  0.15  0.5   BN0     X       VDD   VDD  ; long: small crowbar on the slow X ramp
        MXN   nmos  0.15  0.5   BN0     X       VSS   VSS
        MBP   pmos  1     0.13  BOOSTN  BN0     VDD   VDD
        MBN   nmos  0.5   0.13  BOOSTN  BN0     VSS   VSS
        MCP   pmos  0.3   0.13  BOOST   BOOSTN  VDD   VDD  ; off in standby: small
        MCN   nmos  0.5   0.13  BOOST   BOOSTN  VSS   VSS
        """),

    Cell("welldrv", "erase well driver: tie, charge-set drop, clamp",
         ports="KICK:I ERASE:I NWE:B VDD:B VSS:B",
         notes="""
        KICK: SC (reset to VSS while ERASE was low) shares charge with NWE,
        VDD - NWE = VDD * Cs / (Cs + Cnwe).
        A second KICK without a re-tie finds SC at the shared level and adds no drop.
        """,
         devices="""
        MT   pmos  4    0.13  NWE  ERASE  VDD  VDD ; tie: NWE to VDD while ERASE is low
        MEP  pmos  0.5  0.13  EN   ERASE  VDD  VDD
        MEN  nmos  0.3  0.13  EN   ERASE  VSS  VSS
        MKP  pmos  1    0.13  KN   KICK   VDD  VDD
        MKN  nmos  0.5  0.13  KN   KICK   VSS  VSS
        MR   nmos  0.5  0.13  SC   EN     VSS  VSS ; share cap reset, only while the tie is on
        MS1  pmos  1    0.13  SM   KN     NWE  VDD ; share switch: PMOS, since an NMOS stalls near
        +                                            VDD - Vt(body) = 0.7 V; stacked for leakage,
        +                                            small for little charge injection
        MS2  pmos  1    0.13  SC   KN     SM   VDD
        CS   cap   6.4  6.4   SC   VSS             ; about 0.26 of the shared charge, VDD - NWE = 0.26 VDD
        MC   pmos  2    0.13  NWE  NWE    VDD  VDD ; diode clamp: backstop at about 0.4 V below VDD
        """),
]

if __name__ == "__main__":
    main(__file__, CELLS)
