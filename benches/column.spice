* ==============================================================================
* column.spice        critical column and row, the rest as loads
* ==============================================================================
.subckt column WLEN PRE_N SEL0 SEL1 WE DR7 SAE ERASE GCK EB Q7 WL15 RAIL NWE VDD VSS

* ---- row 15 driver: the decoder's enable buffer and a selected row driver
xbuf WLEN wle VDD VSS dec_buf
xdrv VDD VDD wle WL15 RAIL VDD VSS wldrv

* ---- the 15 other row drivers on the enable buffer, as gate loads
xlen VSS wle VSS VSS sg13_lv_nmos w=13.5u l=0.13u ng=15 m=1
xlep VDD wle VDD VDD sg13_lv_pmos w=13.5u l=0.13u ng=15 m=1

* ---- rows 0 to 14 held off by their drivers
xoff VDD WLOFF VDD VSS inv4

* ---- critical columns 14 and 15, every row
* Row 15 is read; the cells of rows 0 to 14 hold the opposite data (set by the bench).
xr0c14 BL14 BLB14 WLOFF NWE RAIL VDD VSS bitcell
xr1c14 BL14 BLB14 WLOFF NWE RAIL VDD VSS bitcell
xr2c14 BL14 BLB14 WLOFF NWE RAIL VDD VSS bitcell
xr3c14 BL14 BLB14 WLOFF NWE RAIL VDD VSS bitcell
xr4c14 BL14 BLB14 WLOFF NWE RAIL VDD VSS bitcell
xr5c14 BL14 BLB14 WLOFF NWE RAIL VDD VSS bitcell
xr6c14 BL14 BLB14 WLOFF NWE RAIL VDD VSS bitcell
xr7c14 BL14 BLB14 WLOFF NWE RAIL VDD VSS bitcell
xr8c14 BL14 BLB14 WLOFF NWE RAIL VDD VSS bitcell
xr9c14 BL14 BLB14 WLOFF NWE RAIL VDD VSS bitcell
xr10c14 BL14 BLB14 WLOFF NWE RAIL VDD VSS bitcell
xr11c14 BL14 BLB14 WLOFF NWE RAIL VDD VSS bitcell
xr12c14 BL14 BLB14 WLOFF NWE RAIL VDD VSS bitcell
xr13c14 BL14 BLB14 WLOFF NWE RAIL VDD VSS bitcell
xr14c14 BL14 BLB14 WLOFF NWE RAIL VDD VSS bitcell
xr15c14 BL14 BLB14 WL15 NWE RAIL VDD VSS bitcell
xr0c15 BL15 BLB15 WLOFF NWE RAIL VDD VSS bitcell
xr1c15 BL15 BLB15 WLOFF NWE RAIL VDD VSS bitcell
xr2c15 BL15 BLB15 WLOFF NWE RAIL VDD VSS bitcell
xr3c15 BL15 BLB15 WLOFF NWE RAIL VDD VSS bitcell
xr4c15 BL15 BLB15 WLOFF NWE RAIL VDD VSS bitcell
xr5c15 BL15 BLB15 WLOFF NWE RAIL VDD VSS bitcell
xr6c15 BL15 BLB15 WLOFF NWE RAIL VDD VSS bitcell
xr7c15 BL15 BLB15 WLOFF NWE RAIL VDD VSS bitcell
xr8c15 BL15 BLB15 WLOFF NWE RAIL VDD VSS bitcell
xr9c15 BL15 BLB15 WLOFF NWE RAIL VDD VSS bitcell
xr10c15 BL15 BLB15 WLOFF NWE RAIL VDD VSS bitcell
xr11c15 BL15 BLB15 WLOFF NWE RAIL VDD VSS bitcell
xr12c15 BL15 BLB15 WLOFF NWE RAIL VDD VSS bitcell
xr13c15 BL15 BLB15 WLOFF NWE RAIL VDD VSS bitcell
xr14c15 BL15 BLB15 WLOFF NWE RAIL VDD VSS bitcell
xr15c15 BL15 BLB15 WL15 NWE RAIL VDD VSS bitcell

* ---- the other cells of row 15 on their own bitlines
xr15c0 BL0 BLB0 WL15 NWE RAIL VDD VSS bitcell
xr15c1 BL1 BLB1 WL15 NWE RAIL VDD VSS bitcell
xr15c2 BL2 BLB2 WL15 NWE RAIL VDD VSS bitcell
xr15c3 BL3 BLB3 WL15 NWE RAIL VDD VSS bitcell
xr15c4 BL4 BLB4 WL15 NWE RAIL VDD VSS bitcell
xr15c5 BL5 BLB5 WL15 NWE RAIL VDD VSS bitcell
xr15c6 BL6 BLB6 WL15 NWE RAIL VDD VSS bitcell
xr15c7 BL7 BLB7 WL15 NWE RAIL VDD VSS bitcell
xr15c8 BL8 BLB8 WL15 NWE RAIL VDD VSS bitcell
xr15c9 BL9 BLB9 WL15 NWE RAIL VDD VSS bitcell
xr15c10 BL10 BLB10 WL15 NWE RAIL VDD VSS bitcell
xr15c11 BL11 BLB11 WL15 NWE RAIL VDD VSS bitcell
xr15c12 BL12 BLB12 WL15 NWE RAIL VDD VSS bitcell
xr15c13 BL13 BLB13 WL15 NWE RAIL VDD VSS bitcell

* ---- precharge of every column
xpre0 BL0 BLB0 PRE_N VSS VDD VSS precharge
xpre1 BL1 BLB1 PRE_N VSS VDD VSS precharge
xpre2 BL2 BLB2 PRE_N VSS VDD VSS precharge
xpre3 BL3 BLB3 PRE_N VSS VDD VSS precharge
xpre4 BL4 BLB4 PRE_N VSS VDD VSS precharge
xpre5 BL5 BLB5 PRE_N VSS VDD VSS precharge
xpre6 BL6 BLB6 PRE_N VSS VDD VSS precharge
xpre7 BL7 BLB7 PRE_N VSS VDD VSS precharge
xpre8 BL8 BLB8 PRE_N VSS VDD VSS precharge
xpre9 BL9 BLB9 PRE_N VSS VDD VSS precharge
xpre10 BL10 BLB10 PRE_N VSS VDD VSS precharge
xpre11 BL11 BLB11 PRE_N VSS VDD VSS precharge
xpre12 BL12 BLB12 PRE_N VSS VDD VSS precharge
xpre13 BL13 BLB13 PRE_N VSS VDD VSS precharge
xpre14 BL14 BLB14 PRE_N VSS VDD VSS precharge
xpre15 BL15 BLB15 PRE_N VSS VDD VSS precharge

* ---- bit 7: column mux, write driver and sense amplifier
xmux7 BL14 BLB14 BL15 BLB15 SEL0 SEL1 DL7 DLB7 PRE_N VDD VSS colmux
xwd7 DR7 WE DL7 DLB7 VDD VSS wdrv
xsa7 DL7 DLB7 SAE ERASE Q7 VDD VSS sa

* ---- bits 0 to 6 as gate loads of the control lines
* SAE: seven tails of 3 um, four 0.4 um precharge gates each
xlsn VSS SAE VSS VSS sg13_lv_nmos w=21u l=0.13u ng=7 m=1
xlsp VDD SAE VDD VDD sg13_lv_pmos w=11.2u l=0.13u ng=7 m=1
* SEL0, SEL1: two 0.8 um pass gates and a local inverter a mux
xls0n VSS SEL0 VSS VSS sg13_lv_nmos w=12.25u l=0.13u ng=7 m=1
xls0p VDD SEL0 VDD VDD sg13_lv_pmos w=2.1u l=0.13u ng=7 m=1
xls1n VSS SEL1 VSS VSS sg13_lv_nmos w=12.25u l=0.13u ng=7 m=1
xls1p VDD SEL1 VDD VDD sg13_lv_pmos w=2.1u l=0.13u ng=7 m=1
* PRE_N: the DL precharge of seven muxes
xlpp VDD PRE_N VDD VDD sg13_lv_pmos w=7.7u l=0.13u ng=7 m=1
* WE: two enables and an inverter a write driver
xlwn VSS WE VSS VSS sg13_lv_nmos w=6.3u l=0.13u ng=7 m=1
xlwp VDD WE VDD VDD sg13_lv_pmos w=4.2u l=0.13u ng=7 m=1

* ---- the twelve address and data flops of regs on GCK and EB
xlgp VDD GCK VDD VDD sg13_lv_pmos w=5.4u l=0.26u ng=12 m=1
xlgn VSS GCK VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=12 m=1
xlbp VDD EB VDD VDD sg13_lv_pmos w=5.4u l=0.26u ng=12 m=1
xlbp2 VDD EB VDD VDD sg13_lv_pmos w=7.2u l=0.13u ng=12 m=1
xlbn VSS EB VSS VSS sg13_lv_nmos w=5.4u l=0.13u ng=12 m=1

* ---- erase drivers at rest: the well driver and the rail holder
xwell VSS ERASE NWE VDD VSS welldrv
xhold VSS VSS RAIL BOOST VDD VSS kick_holder

* ---- estimated loads of the array
* Wire as in the array; columns 0 to 13 also carry the junctions of their
* 15 other cells and of their column mux (about 3 fF a bitline).
cwl15 WL15 VSS 5.60f
cwloff WLOFF VSS 84.00f
crail RAIL VSS 76.80f
cwell NWE VSS 128.00f
cbl14 BL14 VSS 3.20f
cblb14 BLB14 VSS 3.20f
cbl15 BL15 VSS 3.20f
cblb15 BLB15 VSS 3.20f
cbl0 BL0 VSS 6.20f
cblb0 BLB0 VSS 6.20f
cbl1 BL1 VSS 6.20f
cblb1 BLB1 VSS 6.20f
cbl2 BL2 VSS 6.20f
cblb2 BLB2 VSS 6.20f
cbl3 BL3 VSS 6.20f
cblb3 BLB3 VSS 6.20f
cbl4 BL4 VSS 6.20f
cblb4 BLB4 VSS 6.20f
cbl5 BL5 VSS 6.20f
cblb5 BLB5 VSS 6.20f
cbl6 BL6 VSS 6.20f
cblb6 BLB6 VSS 6.20f
cbl7 BL7 VSS 6.20f
cblb7 BLB7 VSS 6.20f
cbl8 BL8 VSS 6.20f
cblb8 BLB8 VSS 6.20f
cbl9 BL9 VSS 6.20f
cblb9 BLB9 VSS 6.20f
cbl10 BL10 VSS 6.20f
cblb10 BLB10 VSS 6.20f
cbl11 BL11 VSS 6.20f
cblb11 BLB11 VSS 6.20f
cbl12 BL12 VSS 6.20f
cblb12 BLB12 VSS 6.20f
cbl13 BL13 VSS 6.20f
cblb13 BLB13 VSS 6.20f
.ends column
