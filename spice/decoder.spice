* ============================================================
* decoder.spice        4-to-16 row decoder with wordline drivers
* ============================================================
* WL_i = WLEN and (RA == i). Two 2-to-4 predecoders (RA1:RA0 -> PA, RA3:RA2 -> PB),
* then one wldrv (NAND3 + driver) a row. Leaves: dec_inv, dec_buf, dec_and2, wldrv.
* The drivers pull low to RAIL, so during a kick every unselected wordline follows
* the rail and the pass gates of cells at 1 stay off (RAIL is VSS outside an erase).
.subckt decoder RA0 RA1 RA2 RA3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RAIL VDD VSS
* address complements
XIN0 RA0 RAN0 VDD VSS dec_inv
XIN1 RA1 RAN1 VDD VSS dec_inv
XIN2 RA2 RAN2 VDD VSS dec_inv
XIN3 RA3 RAN3 VDD VSS dec_inv
* enable buffer: 16 NAND3 inputs
XBEN WLEN EN VDD VSS dec_buf
* predecoders
XPA0 RAN0 RAN1 PA0 VDD VSS dec_and2
XPA1 RA0 RAN1 PA1 VDD VSS dec_and2
XPA2 RAN0 RA1 PA2 VDD VSS dec_and2
XPA3 RA0 RA1 PA3 VDD VSS dec_and2
XPB0 RAN2 RAN3 PB0 VDD VSS dec_and2
XPB1 RA2 RAN3 PB1 VDD VSS dec_and2
XPB2 RAN2 RA3 PB2 VDD VSS dec_and2
XPB3 RA2 RA3 PB3 VDD VSS dec_and2
* wordline drivers
XWL0 PA0 PB0 EN WL0 RAIL VDD VSS wldrv
XWL1 PA1 PB0 EN WL1 RAIL VDD VSS wldrv
XWL2 PA2 PB0 EN WL2 RAIL VDD VSS wldrv
XWL3 PA3 PB0 EN WL3 RAIL VDD VSS wldrv
XWL4 PA0 PB1 EN WL4 RAIL VDD VSS wldrv
XWL5 PA1 PB1 EN WL5 RAIL VDD VSS wldrv
XWL6 PA2 PB1 EN WL6 RAIL VDD VSS wldrv
XWL7 PA3 PB1 EN WL7 RAIL VDD VSS wldrv
XWL8 PA0 PB2 EN WL8 RAIL VDD VSS wldrv
XWL9 PA1 PB2 EN WL9 RAIL VDD VSS wldrv
XWL10 PA2 PB2 EN WL10 RAIL VDD VSS wldrv
XWL11 PA3 PB2 EN WL11 RAIL VDD VSS wldrv
XWL12 PA0 PB3 EN WL12 RAIL VDD VSS wldrv
XWL13 PA1 PB3 EN WL13 RAIL VDD VSS wldrv
XWL14 PA2 PB3 EN WL14 RAIL VDD VSS wldrv
XWL15 PA3 PB3 EN WL15 RAIL VDD VSS wldrv
.ends decoder
