* ============================================================
* kick.spice          erase rail kick: 4-bit MIM bank, holder, VK
* ============================================================
* RAIL = -VK*(Cb + code*Cu)/(Cb + 15*Cu + Cx + Crail), Cb = 7 Cu, Cu = 1.84 pF.
* Standby: selected plates at VK, the others at VSS. HOLDOFF: the holder lets
* go of RAIL. KICK: selected plates to VSS. KICK falls: the selected plates
* rise with the holder still off, and the holder ties RAIL about 5 ns later.
.subckt kick KICK HOLDOFF T0 T1 T2 T3 RAIL RDY VDD VSS
* plate level: the regulator senses VK where the bank takes it
xvref KICK VK VK VREF VDD VSS kick_vref
* RDY low from HOLDOFF or power-up until a replica plate is back at VK
xready KICK HOLDOFF VK VK RDY VDD VSS kick_ready
xbank KICK HOLDOFF T0 T1 T2 T3 RAIL VK VDD VSS kick_bank
.ends kick

* ---- bank, plate drivers and holder: the regulator's load -------------------
* depth = VK (0.246 + 0.0351 code), measured, with Cx = 10.4 pF and the array's 0.97 pF
* on RAIL, 52 pF in all. Each unit has its own driver, so the steps are MIM
* ratios.
.subckt kick_bank KICK HOLDOFF T0 T1 T2 T3 RAIL VK VDD VSS
xhold KICK HOLDOFF RAIL BOOST VDD VSS kick_holder

* base: 7 units, selected at every code
xub_0 KICK BOOST VDD RAIL VK VDD VSS kick_plate
xub_1 KICK BOOST VDD RAIL VK VDD VSS kick_plate
xub_2 KICK BOOST VDD RAIL VK VDD VSS kick_plate
xub_3 KICK BOOST VDD RAIL VK VDD VSS kick_plate
xub_4 KICK BOOST VDD RAIL VK VDD VSS kick_plate
xub_5 KICK BOOST VDD RAIL VK VDD VSS kick_plate
xub_6 KICK BOOST VDD RAIL VK VDD VSS kick_plate

* bit 0: 1 unit
xu0_0 KICK BOOST T0 RAIL VK VDD VSS kick_plate

* bit 1: 2 units
xu1_0 KICK BOOST T1 RAIL VK VDD VSS kick_plate
xu1_1 KICK BOOST T1 RAIL VK VDD VSS kick_plate

* bit 2: 4 units
xu2_0 KICK BOOST T2 RAIL VK VDD VSS kick_plate
xu2_1 KICK BOOST T2 RAIL VK VDD VSS kick_plate
xu2_2 KICK BOOST T2 RAIL VK VDD VSS kick_plate
xu2_3 KICK BOOST T2 RAIL VK VDD VSS kick_plate

* bit 3: 8 units
xu3_0 KICK BOOST T3 RAIL VK VDD VSS kick_plate
xu3_1 KICK BOOST T3 RAIL VK VDD VSS kick_plate
xu3_2 KICK BOOST T3 RAIL VK VDD VSS kick_plate
xu3_3 KICK BOOST T3 RAIL VK VDD VSS kick_plate
xu3_4 KICK BOOST T3 RAIL VK VDD VSS kick_plate
xu3_5 KICK BOOST T3 RAIL VK VDD VSS kick_plate
xu3_6 KICK BOOST T3 RAIL VK VDD VSS kick_plate
xu3_7 KICK BOOST T3 RAIL VK VDD VSS kick_plate
.ends kick_bank
