periph_kickleak: column periphery current into RAIL during the kick at tt
* ============================================================
* periph_kickleak.sp   Periphery leak into a kicked RAIL
* ============================================================
* One column pair in the erase state (PRE_N high, BLCLR low after the clear, SEL0/SEL1,
* WE, D, SAE low, ERASE high). NWE drops by 0.35 V and RAIL kicks to -0.55 V at 5 ns;
* every cell ends at 1, so each BLB follows RAIL below VSS through its pass gates.
* Run 1: the low level of BLCLR, SEL, WE, D is VSS (as the blocks are now driven).
* Run 2: that low level follows RAIL. Run 3: cells alone, no periphery on the lines.
* Figures: RAIL current at 29 ns and RAIL charge from 5 to 30 ns, per column pair.
.include kit_tt.inc
.include ../../build/spice/precharge.spice
.include ../../build/spice/colmux.spice
.include ../../build/spice/wdrv.spice
.include ../../build/spice/sa.spice
.include ../../build/spice/bitcell.spice
.param kg=0 per=1
.option method=gear reltol=1e-4
VDD VDD 0 1.2
VSS VSS 0 0
* erase well and rail as the welldrv and kick blocks set them
VNWE NWE 0 PWL(0 1.2 5n 1.2 6n 0.85)
VRAIL RAILS 0 PWL(0 0 5n 0 6n -0.55)
VRM RAILS RAIL 0
* low level of the column controls: VSS (kg=0) or RAIL (kg=1)
VGL GLO 0 PWL(0 0 5n 0 6n {-0.55*kg})
VHI GHI 0 1.2
XC0_0 BL0 BLB0 GLW NWE RAIL VDD VSS bitcell
XC0_1 BL0 BLB0 GLW NWE RAIL VDD VSS bitcell
XC0_2 BL0 BLB0 GLW NWE RAIL VDD VSS bitcell
XC0_3 BL0 BLB0 GLW NWE RAIL VDD VSS bitcell
XC0_4 BL0 BLB0 GLW NWE RAIL VDD VSS bitcell
XC0_5 BL0 BLB0 GLW NWE RAIL VDD VSS bitcell
XC0_6 BL0 BLB0 GLW NWE RAIL VDD VSS bitcell
XC0_7 BL0 BLB0 GLW NWE RAIL VDD VSS bitcell
XC0_8 BL0 BLB0 GLW NWE RAIL VDD VSS bitcell
XC0_9 BL0 BLB0 GLW NWE RAIL VDD VSS bitcell
XC0_10 BL0 BLB0 GLW NWE RAIL VDD VSS bitcell
XC0_11 BL0 BLB0 GLW NWE RAIL VDD VSS bitcell
XC0_12 BL0 BLB0 GLW NWE RAIL VDD VSS bitcell
XC0_13 BL0 BLB0 GLW NWE RAIL VDD VSS bitcell
XC0_14 BL0 BLB0 GLW NWE RAIL VDD VSS bitcell
XC0_15 BL0 BLB0 GLW NWE RAIL VDD VSS bitcell
XC1_0 BL1 BLB1 GLW NWE RAIL VDD VSS bitcell
XC1_1 BL1 BLB1 GLW NWE RAIL VDD VSS bitcell
XC1_2 BL1 BLB1 GLW NWE RAIL VDD VSS bitcell
XC1_3 BL1 BLB1 GLW NWE RAIL VDD VSS bitcell
XC1_4 BL1 BLB1 GLW NWE RAIL VDD VSS bitcell
XC1_5 BL1 BLB1 GLW NWE RAIL VDD VSS bitcell
XC1_6 BL1 BLB1 GLW NWE RAIL VDD VSS bitcell
XC1_7 BL1 BLB1 GLW NWE RAIL VDD VSS bitcell
XC1_8 BL1 BLB1 GLW NWE RAIL VDD VSS bitcell
XC1_9 BL1 BLB1 GLW NWE RAIL VDD VSS bitcell
XC1_10 BL1 BLB1 GLW NWE RAIL VDD VSS bitcell
XC1_11 BL1 BLB1 GLW NWE RAIL VDD VSS bitcell
XC1_12 BL1 BLB1 GLW NWE RAIL VDD VSS bitcell
XC1_13 BL1 BLB1 GLW NWE RAIL VDD VSS bitcell
XC1_14 BL1 BLB1 GLW NWE RAIL VDD VSS bitcell
XC1_15 BL1 BLB1 GLW NWE RAIL VDD VSS bitcell
* wordlines held low by their drivers (0 V)
VWL GLW 0 0
CWBL0 BL0 0 3.2f
CWBLB0 BLB0 0 3.2f
CWBL1 BL1 0 3.2f
CWBLB1 BLB1 0 3.2f
* periphery in the erase state; per=0 cuts it off the lines through 1 Gohm
RP0 BL0 PBL0 {per ? 1m : 1g}
RP1 BLB0 PBLB0 {per ? 1m : 1g}
RP2 BL1 PBL1 {per ? 1m : 1g}
RP3 BLB1 PBLB1 {per ? 1m : 1g}
XPC0 PBL0 PBLB0 GHI GLO VDD VSS precharge
XPC1 PBL1 PBLB1 GHI GLO VDD VSS precharge
XMUX PBL0 PBLB0 PBL1 PBLB1 GLO GLO DL DLB VDD VSS colmux
XWD GLO GLO DL DLB VDD VSS wdrv
XSA DL DLB 0 GHI Q VDD VSS sa
* bitlines cleared to VSS before the kick
.ic v(bl0)=0 v(blb0)=0 v(bl1)=0 v(blb1)=0 v(pbl0)=0 v(pblb0)=0 v(pbl1)=0 v(pblb1)=0 v(dl)=0 v(dlb)=0
.save i(vrm) v(blb0) v(dlb)
.tran 20p 30n
.control
set num_threads=1
set tag = "gates_vss"
foreach k 0 1 2
  if $k = 1
    alterparam kg=1
    set tag = "gates_rail"
  end
  if $k = 2
    alterparam kg=0
    alterparam per=0
    set tag = "cells_only"
  end
  reset
  run
  meas tran irail find i(vrm) at=29n
  meas tran qrail integ i(vrm) from=5n to=30n
  meas tran vblb find v(blb0) at=29n
  echo "irail_$tag = $&irail"
  echo "qrail_$tag = $&qrail"
  echo "blb_$tag = $&vblb"
end
.endc
.end
