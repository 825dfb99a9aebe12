* ==============================================================================
* gopzero.spice        256-bit zeroizing SRAM macro, top level
* ==============================================================================
.subckt gopzero VDD VSS CLK CEN WEN A0 A1 A2 A3 A4
+ D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
+ TAMPER TRIM0 TRIM1 TRIM2 TRIM3 BUSY

* ---- control and tamper path --------------------------------------------------
xctrl CLK CEN WEN A0 ERASE RBL GCK EB SEL0 SEL1 PRE_N WLEN SAE WE VDD VSS ctrl
xregs A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 GCK EB
+ RA0 RA1 RA2 RA3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 VDD VSS regs

* sense timing from a replica column beside the array
xrep WLEN PRE_N RBL VDD VSS replica

* far ends of the wordlines and of column 15 feed the kick interlock
xtamper TAMPER TRIM0 TRIM1 TRIM2 TRIM3
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL15 BLB15 ERASE BUSY BLCLR KICK HOLDOFF T0 T1 T2 T3 RDY VDD VSS tamper

* ---- erase drivers -------------------------------------------------------------
xwell KICK ERASE NWE VDD VSS welldrv
xkick KICK HOLDOFF T0 T1 T2 T3 RAIL RDY VDD VSS kick

* ---- row decoder and array ----------------------------------------------------
xdec RA0 RA1 RA2 RA3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RAIL VDD VSS decoder

xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ NWE RAIL VDD VSS array

* ---- bitline precharge and erase clamp ------------------------------------------
xpre0 BL0 BLB0 PRE_N BLCLR VDD VSS precharge
xpre1 BL1 BLB1 PRE_N BLCLR VDD VSS precharge
xpre2 BL2 BLB2 PRE_N BLCLR VDD VSS precharge
xpre3 BL3 BLB3 PRE_N BLCLR VDD VSS precharge
xpre4 BL4 BLB4 PRE_N BLCLR VDD VSS precharge
xpre5 BL5 BLB5 PRE_N BLCLR VDD VSS precharge
xpre6 BL6 BLB6 PRE_N BLCLR VDD VSS precharge
xpre7 BL7 BLB7 PRE_N BLCLR VDD VSS precharge
xpre8 BL8 BLB8 PRE_N BLCLR VDD VSS precharge
xpre9 BL9 BLB9 PRE_N BLCLR VDD VSS precharge
xpre10 BL10 BLB10 PRE_N BLCLR VDD VSS precharge
xpre11 BL11 BLB11 PRE_N BLCLR VDD VSS precharge
xpre12 BL12 BLB12 PRE_N BLCLR VDD VSS precharge
xpre13 BL13 BLB13 PRE_N BLCLR VDD VSS precharge
xpre14 BL14 BLB14 PRE_N BLCLR VDD VSS precharge
xpre15 BL15 BLB15 PRE_N BLCLR VDD VSS precharge

* ---- data path, bit b on columns 2b and 2b+1 ------------------------------------
xmux0 BL0 BLB0 BL1 BLB1 SEL0 SEL1 DL0 DLB0 PRE_N VDD VSS colmux
xmux1 BL2 BLB2 BL3 BLB3 SEL0 SEL1 DL1 DLB1 PRE_N VDD VSS colmux
xmux2 BL4 BLB4 BL5 BLB5 SEL0 SEL1 DL2 DLB2 PRE_N VDD VSS colmux
xmux3 BL6 BLB6 BL7 BLB7 SEL0 SEL1 DL3 DLB3 PRE_N VDD VSS colmux
xmux4 BL8 BLB8 BL9 BLB9 SEL0 SEL1 DL4 DLB4 PRE_N VDD VSS colmux
xmux5 BL10 BLB10 BL11 BLB11 SEL0 SEL1 DL5 DLB5 PRE_N VDD VSS colmux
xmux6 BL12 BLB12 BL13 BLB13 SEL0 SEL1 DL6 DLB6 PRE_N VDD VSS colmux
xmux7 BL14 BLB14 BL15 BLB15 SEL0 SEL1 DL7 DLB7 PRE_N VDD VSS colmux

xwd0 DR0 WE DL0 DLB0 VDD VSS wdrv
xwd1 DR1 WE DL1 DLB1 VDD VSS wdrv
xwd2 DR2 WE DL2 DLB2 VDD VSS wdrv
xwd3 DR3 WE DL3 DLB3 VDD VSS wdrv
xwd4 DR4 WE DL4 DLB4 VDD VSS wdrv
xwd5 DR5 WE DL5 DLB5 VDD VSS wdrv
xwd6 DR6 WE DL6 DLB6 VDD VSS wdrv
xwd7 DR7 WE DL7 DLB7 VDD VSS wdrv

xsa0 DL0 DLB0 SAE ERASE Q0 VDD VSS sa
xsa1 DL1 DLB1 SAE ERASE Q1 VDD VSS sa
xsa2 DL2 DLB2 SAE ERASE Q2 VDD VSS sa
xsa3 DL3 DLB3 SAE ERASE Q3 VDD VSS sa
xsa4 DL4 DLB4 SAE ERASE Q4 VDD VSS sa
xsa5 DL5 DLB5 SAE ERASE Q5 VDD VSS sa
xsa6 DL6 DLB6 SAE ERASE Q6 VDD VSS sa
xsa7 DL7 DLB7 SAE ERASE Q7 VDD VSS sa

.ends gopzero
