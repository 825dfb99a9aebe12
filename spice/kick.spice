* ============================================================
* kick.spice          erase rail kick: 4-bit MIM bank, holder, VK
* ============================================================
* RAIL = -VK*(Cb + code*Cu)/(Cb + 15*Cu + Cx + Crail), Cb = Cu = 0.6 pF.
* Standby: every plate at VK. HOLDOFF: unselected plates to VSS while
* the holder still holds RAIL (it lets go about 2.3 ns later, so KICK
* must follow HOLDOFF by 2.5 ns or more). KICK: selected plates to VSS.
* KICK falls: all plates back to VK over about 100 ns.
* Each unit has its own driver, so the code steps are MIM ratios.
.subckt kick KICK HOLDOFF T0 T1 T2 T3 RAIL RDY VDD VSS
* plate level: the regulator senses VK where the bank takes it
xvref KICK VK VK VREF VDD VSS kick_vref
* RDY low from HOLDOFF or power-up until a replica plate is back at VK
xready KICK HOLDOFF VK VK RDY VDD VSS kick_ready
xbank KICK HOLDOFF T0 T1 T2 T3 RAIL VK VDD VSS kick_bank
.ends kick

* ---- bank, plate drivers and holder: the regulator's load -------------------
.subckt kick_bank KICK HOLDOFF T0 T1 T2 T3 RAIL VK VDD VSS
xhold HOLDOFF RAIL VDD VSS kick_holder
* base unit: kicked at every code
xub KICK HOLDOFF VDD RAIL VK VDD VSS kick_plate
* bit 0: 1 unit
xu0_0 KICK HOLDOFF T0 RAIL VK VDD VSS kick_plate
* bit 1: 2 units
xu1_0 KICK HOLDOFF T1 RAIL VK VDD VSS kick_plate
xu1_1 KICK HOLDOFF T1 RAIL VK VDD VSS kick_plate
* bit 2: 4 units
xu2_0 KICK HOLDOFF T2 RAIL VK VDD VSS kick_plate
xu2_1 KICK HOLDOFF T2 RAIL VK VDD VSS kick_plate
xu2_2 KICK HOLDOFF T2 RAIL VK VDD VSS kick_plate
xu2_3 KICK HOLDOFF T2 RAIL VK VDD VSS kick_plate
* bit 3: 8 units
xu3_0 KICK HOLDOFF T3 RAIL VK VDD VSS kick_plate
xu3_1 KICK HOLDOFF T3 RAIL VK VDD VSS kick_plate
xu3_2 KICK HOLDOFF T3 RAIL VK VDD VSS kick_plate
xu3_3 KICK HOLDOFF T3 RAIL VK VDD VSS kick_plate
xu3_4 KICK HOLDOFF T3 RAIL VK VDD VSS kick_plate
xu3_5 KICK HOLDOFF T3 RAIL VK VDD VSS kick_plate
xu3_6 KICK HOLDOFF T3 RAIL VK VDD VSS kick_plate
xu3_7 KICK HOLDOFF T3 RAIL VK VDD VSS kick_plate
.ends kick_bank
