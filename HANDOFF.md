# Handoff: V_K ready detector (R2-3)

All figures below are schematic, 2026-12-24.

## 1. Design

kick_ready (xschem/kick_ready.sch, 57 devices and caps) sits in the `kick` subcircuit
and drives the new RDY output of `kick`, which enters tamper. BUSY is now
`NAND(not ERASE, RDY)`, so it stays high while ERASE is high or RDY is low.
The kick itself is unchanged: a tamper edge while RDY is low still runs the
whole erase and fires KICK.

The detector has four parts.

- A replica plate R, charged from VK through two PMOS (0.6/0.2 each) onto
  a 24x24 um MIM cap and emptied by two three-high NMOS stacks while KICK
  or HOLDOFF is high. Its RC is a little longer than a bank unit's, so R
  reaches VK after the real plates do.
- A comparator of R against VKS (tied to VK in `kick`): NMOS pair 5.4/5 and
  5/5, PMOS mirror 4/4 with its diode on the VKS side, a PMOS second stage
  2/2 against half the tail current, and two inverters that square the
  output up. It runs on about 2 uA while RDY is low and is cut off, header
  and tail, once RDY is high. The 1.08 width ratio of the pair places the
  trip 4 to 6 mV under VKS.
- A power-up timer: a zero-Vgs NMOS leaker (1/1) of the reference's own kind
  charges a 42x42 um MIM cap, and RDY is held low until it crosses an
  inverter's threshold. A PMOS from VDD, gated by the inverter's output,
  then snaps the node to VDD and holds it there.
- A reset-dominant NAND latch. HOLDOFF or the timer resets it, and the
  comparator sets it. The comparator and the end of the set pulse use RDY
  delayed by two inverters and a 5x5 um cap (RDY2), so the latch has flipped
  before its set input goes away.

The pins of kick_ready are listed in the table below.

| Pin | Direction | Function |
|---|---|---|
| KICK, HOLDOFF | in | empty the replica plate; HOLDOFF also resets RDY |
| VK | inout | the plate level, which charges the replica |
| VKS | in | comparator reference, VK in the macro |
| RDY | out | high once the replica plate is within the trip of VKS |
| VDD, VSS | supply | |

VKS is compared rather than VREF, against the brief's wording, because the
regulator's own offset is as large as the whole quarter-LSB window. The
operating point of the kick block with the kit's mismatch (tt, 1.2 V, 27 C,
seeds 1 to 9) gives VK - VREF of -6.7 to +2.8 mV in standby, and -7.0 mV
nominal at ff_hot. A trip at VREF - 8 mV or closer would leave such parts
busy for ever after their first erase. The consequence is that RDY does not
check VK against VREF at all; section 5 lists what follows from that.

## 2. Measured figures

### 2.1 Trip and standby current (block bench)

Command `make block B=kick_ready` (benches/blocks/kick_ready.sp: ff, 125 C,
1.32 V, VKS = 1.04 V, six seeds of mos_ff_mismatch through mc_source, VK in
1 mV steps of 300 ns, both nodes on about 10 pF). The same deck at tt
(mos_tt_mismatch, 27 C, 1.2 V, VKS = 0.79 V) was run from a copy in
build/, not committed. The results are given in the table below; the trip
resolution is the 1 mV step.

| Corner | Trip, VK - VKS (mV) | Mean / sigma (mV) | Standby from VDD (nA) | From VK (nA) |
|---|---|---|---|---|
| ff_hot | -5.0, -5.1, -8.0, -5.0, -5.0, -6.0 | -5.7 / 1.1 | 21.3 to 31.8 | 0.35 to 0.54 |
| tt | -3.0, -4.0, -7.0, -4.0, -3.0, -5.0 | -4.3 / 1.4 | 0.19 to 0.22 | 0.016 |

A DC sweep of the comparator alone (nominal devices, scratch deck, not
committed) puts the trip at -5.1 mV (tt), -6.3 mV (ff, 125 C, 1.32 V),
-4.3 mV (ss, -40 C, 1.08 V) and -4.8 mV (ff, -40 C, 1.32 V), with 1.5 to
3.5 uA of supply while enabled. In the settled state reached from .ic lines
(no trip before it) the detector draws 21.9 nA at ff_hot and 0.31 nA at tt
(scratch deck, 2 us transient). The tt figures of the table were taken
before the timer's feedback PMOS and larger cap were added; the ff_hot ones
after.

### 2.2 Recharge after an erase (kick block)

Scratch deck of the kick block at tt (1.2 V, 27 C, code 15, RAIL on 13 pF,
two HOLDOFF/KICK pulses 55 ns apart, not committed): RDY rises 340 ns after
the second KICK falls, when the plate of unit 3_0 is 0.03 mV from VK.

### 2.3 Power-up (kick block)

Scratch deck of the kick block, VDD ramped from 0 V over 10 us, project
options (reltol 1e-3, rshunt 1e12, 0.1 us largest step), not committed. At
ff, 125 C, 1.32 V, VREF is within 2 mV of its final value at 29.0 us and
RDY rises at 50.6 us (1.75 times later), with VREF 0.01 mV from its final
value and VK 3.8 mV under VREF (its standby offset at this corner is
-3.3 mV). At tt, 27 C, 1.2 V, VREF settles (2 mV) at 1.43 ms and RDY rises at
12.3 ms (8.6 times later), with VK 0.8 mV under VREF; the standby regulator
rings about ±8 mV around VREF until about 7 ms, which the timer covers here.

### 2.4 Mode tests (whole macro)

Command `python3 -m pytest -q -n 2 -rA tests/test_modes.py -k "power_up or
back_to_back"` at tt, 1.2 V, 27 C, on the committed netlists (508 s wall,
two workers): both passed.

| Test | Result |
|---|---|
| test_power_up_then_early_tamper | VDD from 0 V over 20 ns, edge at 50 ns: one KICK, ERASE falls 39.0 ns after the edge, RDY at most 0.4 mV, BUSY at least 1.175 V to the end (130 ns) |
| test_back_to_back_tamper | all zeros, second edge 16.0 ns after the first ERASE fell: RAIL -0.494 V, then -0.130 V (the plates had not recharged), 256 cells at 1, RDY 437.0 ns and BUSY 437.1 ns after the second edge (406 ns after its KICK fell), BUSY at least 1.175 V until RDY; at RDY, VK 0.7361 V, VREF 0.7299 V, replica 0.7359 V |

The power-up run also shows the macro coming up with one ERASE pulse of its
own before the first edge. The cells do not flip at the early edge, since VK
is near 0 V, and the test does not claim it.

## 3. Design failures (for the design notes)

1. Comparing VK with VREF was dropped before simulation of the detector: the
   regulator's standby offset spans -6.7 to +2.8 mV over nine seeds at tt and
   sits at -7.0 mV nominal at ff_hot (kick block operating point), so a trip
   inside VREF - 8 mV leaves parts busy for ever. Fix: the plates (a replica)
   are compared with VK itself.
2. Boosting the regulator while RDY is low (KICK or not RDY into kick_vref)
   was dropped: with its boost on, kick_vref alone holds VK at 1.206 V against
   VREF at 1.041 V at ff, 125 C, 1.32 V (operating point, KICK high), and in a
   power-up run VK ran to 1.2 V. The boost stays on KICK alone.
3. A replica with a 10x10 um cap charged twice as fast as the plates: RDY rose
   106 ns after KICK fell with the plate 82 mV short (kick block, tt). Fixed
   with the larger cap and a stronger chain.
4. Switching the comparator off by pulling its output to VSS dragged the tail
   node down and kicked VK by -19 mV and R by -140 mV through the pair's
   gates (kick block, tt). Fixed: the output and tail float once off.
5. A single-stage output cannot reach a logic low when VKS is near VDD: at ff,
   125 C, 1.32 V it stays at the tail node, about 0.7 V, and RDY rose with R
   200 mV short (block bench). Fixed with the PMOS second stage.
6. With the mirror diode on the R side, the tail node collapsed while R was
   low and the slow mirror then tripped the comparator 17 to 20 mV early
   (block bench, tt and ff_hot). Fixed by putting the diode on the VKS side,
   which always conducts.
7. The set pulse ended as soon as RDY rose, and the latch was left at its
   midpoint at ff, 125 C, drawing 14 to 35 uA (block bench seeds 3 to 6).
   Fixed by ending the set and the comparator with RDY2, two inverters and a
   5x5 um cap later, and by squaring the comparator output with two
   inverters.
8. The settle operating point finds the ready latch at its metastable point
   (Q = QB = 0.567 V, gmin stepping failed) even with .nodeset, and the timer
   node at 0.684 V (rshunt 1e12 against a leaker of a few tens of pA). Fix:
   benches/settle.py writes the latch and timer nodes of the ready state into
   the .ic lines, and the other decks that hold the kick block set them with
   .ic during their operating point.
9. A standby current of 25 to 42 nA at ff_hot came from the long tail NMOS
   (1/2, off with 1 V across it) and the logic. Short switches in series with
   the long NMOS and 0.5 um PMOS in the logic brought it to 21 to 32 nA; it
   is still over budget (section 5).
10. The bare timer (leaker into a 30x30 um cap, then an inverter) stopped the
   power-up run at tt with a timestep too small as its node crossed the
   inverter at about 50 mV/ms (kick block, 8 ms). A feedback PMOS now snaps
   the node over; with it, the 30x30 um cap let RDY rise at ff, 125 C,
   1.32 V before VREF had settled (27.1 us against 29.0 us, 3 mV short), so
   the cap became 42x42 um.

## 4. Pending lines

```
gopzero:spec:vk_startup           not built for the macro's regulator; the ready detector's timer runs out 1.75 times after VREF settles at ff_hot (kick block, schematic), 8.6 times at tt, not checked at the cold corners
kick.ready          built (kick_ready, schematic): trip -5.7 mV mean, -8.0 to -5.0 mV over six seeds at ff_hot and -7.0 to -3.0 mV at tt; its standby current at ff_hot is 21.3 to 31.8 nA against 30 nA for reference, regulator and detector together; it compares the plates with VK, not VK with VREF
modes.corners       make modes runs the mode changes at every corner; only the power-up and back-to-back cases were run, at tt
```

The existing line `kick.ready  the ready detector ... is not in the macro`
should be replaced by the one above, and the end of `modes.corners` ("the
power-up and back-to-back cases wait for the ready detector") dropped.

## 5. Open

- Standby current: 21.3 to 31.8 nA for the detector alone at ff_hot (21.9 nA
  in the settled state), against 30 nA for reference, regulator and detector.
  The kick block as a whole draws 340.4 nA at ff_hot, 13.7 nA more than
  without the detector (scratch runs, mostly the bank's plate drivers). The
  logic gates leak most; stacking every NMOS that is off in standby is the
  next step.
- RDY checks the plates against VK, not VK against VREF. If the regulator
  left VK off VREF after an erase, RDY would not see it. In the back-to-back
  run VK sat 6.2 mV above VREF at RDY (the regulator still boosted).
- VREF starts each whole-macro run about 58 to 74 mV under its settled level:
  the .ic lines give 0.790 V, the first time point shows 0.716 to 0.735 V at
  tt. This happens with the committed macro before this change too (a 20 ns
  run of commit dcff83c gave 0.7317 V at 0 ns, while KICK, ERASE and the boost
  start part-way up from the uic state). Every macro figure that depends on
  the kick depth is affected.
- The power-up timer's margin over VREF is 1.75 times at ff_hot and was not
  measured at ss_cold, sf_cold or fs_cold. The leaker (1/1) carries about
  1/60 of the reference leaker's current at tt, 1/57 at ff, 125 C and 1/90
  at ss, -40 C (operating point at 0.45 V), so the margin moves by about
  1.6 times over the corners. With rshunt 1e12 the timer node
  cannot reach its threshold at ss_cold (leaker about 0.06 pA against 0.45 pA
  of rshunt), so a power-up bench there would show RDY stuck low.
- The comparator needs headroom: with VKS at 1.03 V and VDD at 1.08 V
  (125 C, low supply) it does not trip at all (DC sweep, tt), nor does the
  regulator's own OTA of the same topology work there.
- Accesses are blocked by ERASE, not by BUSY (ctrl takes ERASE). After
  power-up or after an erase a key can still be written while BUSY is high.
- The existing mode tests test_tamper_mid_read and
  test_second_edge_after_release_keeps_well_bias now take the end of the
  erase from ERASE, since BUSY falls only when V_K is ready. They were not
  run.
- The trip was measured at ff_hot and tt only, with six seeds each.

## 6. Shared files changed

- spice/tamper.spice: port RDY added after T3; `xo2 eranf BUSY VDD VSS inv2l`
  became `xo2 eranf RDY BUSY VDD VSS nand2l`.
- spice/gopzero.spice: RDY added to the xtamper and xkick lines.
- spice/kick.spice, `kick` only: port RDY after RAIL, instance xready.
- signoff/gopzero.toml: kick_ready in the cells list.
- benches/macro_pins.py: `simulate(..., ramp=None)` and `macro(..., ramp=None)`;
  with ramp, VDD is a PWL from 0 V and neither the settled kick state nor a
  cell pattern is included.
- benches/settle.py: RDY node on the instance; the ready latch and timer nodes
  are written as ready in the .ic lines.
- benches/margin.py, benches/leak.sp, benches/blocks/erase_drv.sp,
  benches/blocks/erase_drv_108.sp: RDY node on the kick instance and .ic
  lines for the ready latch and timer. benches/blocks/erase_drv_leak_ff.sp
  also became a 200 ns transient (the .ic lines do not act on an operating
  point), and reads VREF as xk.vref, the net it has been on since kick_vref
  gained its VREF pin. `make block B=erase_drv_leak_ff` now prints
  359.0 nA for kick and welldrv at ff, 125 C, 1.32 V, with VK 1.0382 V and
  VREF 1.0415 V. `make block B=tamper` (tt, with RDY tied high) still runs:
  T_E 29.6 to 29.8 ns, idle current 1.13 nA. benches/blocks/tamper.sp: RDY pin tied high through 200 ohm.
- tests/test_modes.py: two new tests, BUSY vectors extended, erase_end and
  pulses helpers, and the two assertions named in section 5.

## 7. CPU time

| Bench | CPU |
|---|---|
| `make block B=kick_ready` (ff_hot, six seeds) | 35.7 s |
| `make block B=erase_drv_leak_ff` | 10.7 s |
| `make block B=tamper` | 122 s |
| the same deck at tt (copy, not committed) | 27.9 s |
| test_power_up_then_early_tamper, tt | about 133 s wall (130 ns) |
| test_back_to_back_tamper, tt | about 499 s wall (670 ns, with its settle run) |
| kick block power-up, ff_hot, 3 ms (scratch) | 107 s |
| kick block power-up, tt, 16 ms (scratch) | 592 s |
