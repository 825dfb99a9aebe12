# Handoff: plate reference, regulator, ready detector and release (wip-kick)

Every figure below is from the schematic, on 2026-12-24. Block benches ran with
`make block B=NAME` and the corner's own include (benches/blocks/kit_PROCESS.inc);
the two new benches ran with `signoff sim signoff/gopzero.toml BENCH --corner CORNER`.

## 1. What was built

The blocks and files are listed in the table below.

| File | Content |
|---|---|
| xschem/kick_vref.sch | New reference and regulator. Core: PMOS pair 1:2 with a 24 Mohm rhigh (0.5/8000) and a stacked short NMOS mirror, so the current is set by Ut ln 2 over RREF. VREF: half the core current into two PMOS diodes 0.15/10 in their own wells. Start-up: Z is held up by CS and a zero-Vgs PMOS, pulls PG down through a weak stack until a copy of the core current empties Z; a zero-Vgs PMOS leaks into NB, so zero current is no operating point. Regulator: NMOS pair OTA with a tail of half the core current in standby and 1.5 uA when boosted, 1 um standby pass, 6 um boosted pass behind two 10/0.4 switches, a bleed of about three core currents, a 3 pF Miller cap and a zero-Vgs 2/0.13 sink for hot leakage. New pin VKS (OTA sense), outputs VREF, NB, Z. |
| xschem/kick_boost.sch | New leaf: the boost timer taken out of the old kick_vref (X, CST, inverters), so that a bench can hold the boost on with the bank connected. |
| xschem/kick_ready.sch | New leaf: the ready detector. A 5:4 NMOS pair compares VK with VREF (threshold VREF less Ut ln 1.25, about 8 mV), a second stage restores the level, and a NOR3 gives READY = VK high enough, core running (Z low) and no boost. |
| spice/kick.spice | Instantiates the three leaves; new pin READY: `kick KICK HOLDOFF T0 T1 T2 T3 RAIL READY VDD VSS`. Bank unchanged. |
| benches/vkloop.sp | Loop gain broken at VKS by a 1 GH choke and a 1 F injection, the 16-unit bank, holder and ready detector as load; standby and boosted (boost cell input high, plates connected). Prints phase_margin_deg (worse of the two), the margin and unity-gain frequency of each, and VK. |
| benches/vkstart.sp | VDD ramps from 0 V in 10 us through 1 ohm and holds 3 ms; prints vref_settled_v, vk_settled_v, time_us and started. |
| benches/blocks/kick_vk_*.sp, kick_vk_body.inc, kit_ss/ff/sf/fs.inc | VK and VREF over temperature (dc sweep from 125 C down) at 1.08, 1.2 and 1.32 V, one deck a process. |
| signoff/gopzero.toml | Two [[bench]] entries (vkloop, vkstart) and cells kick_boost, kick_ready added to [library] cells. |

## 2. Edits to shared files

Each edit outside the kick files is one line or two, listed in the table below.

| File | Edit |
|---|---|
| spice/tamper.spice | New pin VKRDY before VDD; `xo2 eranf VKRDY BUSY VDD VSS nand2l` replaces the inverter, so BUSY stays high while VK is not ready. |
| spice/gopzero.spice | Net VKRDY added to the xkick and xtamper instance lines. |
| benches/leak.sp | ready0 and ready1 added to the two kick instances. |
| benches/settle.py | `ready` added to the kick instance line of its deck. |
| benches/blocks/tamper.sp | vkrdy pin driven high through 200 ohm. |
| benches/blocks/erase_drv*.sp | READY net on the kick instance and includes of kick_boost and kick_ready. |

Commit 32910bd on main was made there by mistake from this branch's work: it carries only main's own
uncommitted one-line edit of benches/kickleak.sp (the colmux instance gains its precharge pin) under
the message "Plate reference on a PTAT core ...". It was left in place, since later commits on main
build on it; its message does not describe its content.

## 3. VK over temperature and process

The table below gives VK in V at 1.2 V from the kick_vk block benches (`make block B=kick_vk_PROCESS`)
with the final sizes. The 27 C column is interpolated between the 20 C and 35 C points of the sweep.

| Process | -40 C | 27 C | 125 C | VK slope -40..27 C (mV/K) | VK slope 27..125 C (mV/K) |
|---|---|---|---|---|---|
| tt | 0.683 | 0.627 | 0.581 | -0.84 | -0.47, flat above 95 C |
| ss | 0.795 | 0.733 | 0.644 | -0.93 | -0.91 |
| ff | 0.546 | 0.497 | 0.445 | -0.73 | -0.53 |
| sf | 0.591 | 0.528 | 0.502 | -0.94 | -0.27, rising above 95 C |
| fs | 0.765 | 0.718 | 0.719 | -0.70 | -0.01, rising above 95 C |

Above about 95 C the regulator no longer holds VK on VREF: VK is 7 to 11 mV under VREF at tt, ss and
fs at 125 C, and VREF itself turns up at sf and fs as leakage adds to the diode current.
Supply moves VK by +7 mV at tt from 1.08 to 1.32 V (MP3's channel-length modulation). The
process spread is the PMOS diodes' threshold: ss/ff is 1.47 at 27 C.

## 4. Depth per code

erase_drv at tt, 1.2 V, 27 C (`make block B=erase_drv`) gives RAIL at code 0, 4, 8, 11 and 15 of
-35.9, -144.2, -253.3, -334.3 and -443.8 mV: D0 = 35.9 mV, LSB = 27.2 mV, kick 10-90% 0.41 ns,
well drop 312 mV, no release bump. The other cells of the table below are this ratio
(D0 = 0.0574 VK, LSB = 0.0435 VK, code 15 = 0.710 VK) applied to the VK table of section 3; they are
derived, not simulated, and the MIM corners were not run.

| Process | Temp | D0 (mV) | LSB (mV) | Code 15 (mV) |
|---|---|---|---|---|
| tt | -40 | 39.2 | 29.7 | 485 |
| tt | 27 | 35.9 | 27.2 | 444 (simulated) |
| tt | 125 | 30.9 | 23.4 | 382 |
| ss | -40 | 45.6 | 34.6 | 564 |
| ss | 27 | 42.0 | 31.8 | 519 |
| ss | 125 | 36.4 | 27.6 | 450 |
| ff | -40 | 31.4 | 23.8 | 388 |
| ff | 27 | 28.5 | 21.6 | 353 |
| ff | 125 | 25.3 | 19.2 | 313 |
| sf | -40 | 33.9 | 25.7 | 419 |
| sf | 27 | 30.3 | 23.0 | 375 |
| sf | 125 | 28.8 | 21.8 | 356 |
| fs | -40 | 43.8 | 33.2 | 542 |
| fs | 27 | 40.9 | 31.0 | 506 |
| fs | 125 | 37.0 | 28.0 | 457 |

Code 15 at ss, -40 C, 1.32 V (VK 0.798 V) is about -0.566 V, 24 mV inside -0.59 V. Code 11 at ss,
27 C, 1.08 V is about -0.390 V, below the ss flip kick of 0.433 V, so with this reference the ss part
trims past code 11 and the window fails at ss. The depth slope of code 15 is 0.52 to 0.67 mV/K
deeper when colder from -40 to 27 C at every process, 0.40 to 0.70 mV/K from 27 to 125 C at tt, ss,
ff and fs; at sf it reverses above 95 C (see section 7).

## 5. Loop and start-up

Loop figures from `signoff sim signoff/gopzero.toml vkloop --corner C` are in the table below.

| Corner | PM standby (deg) | UGF standby | PM boosted (deg) | UGF boosted | Row figure |
|---|---|---|---|---|---|
| tt | 59.7 | 373 Hz | 63.6 | 650 kHz | 59.7 |
| ss_cold | 72.4 | 197 Hz | none: loop gain 5.6e-7 | none | not measured |
| ff_hot | 81.9 | 2.18 kHz | 62.8 | 519 kHz | 62.8 |
| sf_cold | 63.3 | 213 Hz | 62.6 | 823 kHz | 62.6 |
| fs_cold | 51.8 | 359 Hz | 60.9 | 1.13 MHz | 51.8 |

vkstart (`signoff sim ... vkstart --corner C`): at tt VREF settles to 0.627 V but VK is still
falling at 3 ms (0.651 V), started = 0; at ff_hot VREF 0.596 V and VK 0.584 V settle by 494 us but
VK stays 11 mV under VREF, so READY is low and started = 0; at ss_cold the run stopped at 2.83 us
on a too small timestep (not rerun with trapezoidal integration).

CPU: vkloop 5.0 s user at tt, vkstart 16.9 s user at tt (both for one corner, from `time`).

## 6. Not done

The release order of R2-1 (plates rise with the holder off, then the holder ties RAIL) is not
built: tamper.spice still drops HOLDOFF before KICK. The holder is unchanged (40/0.13 in 20
fingers, about 18 ohm), the erase energy and the kick devices' largest |Vds| and |Vgs| are not
printed, and the recovery time of VK after an erase and the plates' source and sink currents were
not measured. The macro and erase benches were not rerun on the new kick block.

## 7. Design failures

**The first resistor core collapsed hot.** Shown by a temperature sweep of an NMOS-pair beta
multiplier at ff (scratch deck, 2026-12-24). Long lv NMOS leak tens of nA at ff, 125 C, so the pair
carried leakage and the current rose to 88 nA. Fix: PMOS pair, NMOS mirror of stacked 0.15/0.13
devices. The same sweep with a single short mirror stayed at a few pA (DIBL between the diode and
its copy); the stacked pair fixed it.

**VREF overshoots at power-up and VK cannot come down.** Shown by vkstart at tt (and a 400 us
waveform of the same deck). While Z is high the start-up pulls PG, MP3 fills CREF and VREF reaches
1.18 V at 10 us; VK follows to 1.0 V; the OTA's 1 nA tail slews the 3 pF Miller cap
at 0.3 mV/us and the 3 nA bleed empties 12 pF of bank at 0.25 mV/us, so VK takes milliseconds to
come back. CS was reduced to 3x3 um and the start-up stack weakened; VK still ends 24 mV high at 3
ms. Worse, READY rises at 56 us with VK at 0.97 V and VREF at 0.76 V, since the detector only
judges VK from below: an erase then would kick about 50% deep. Open: a clamp on VREF or a softer
start, a boost while Z is high, and a two-sided ready window.

**READY fed back into BOOST chattered.** Shown by kick_vk_tt, which stalled on tiny timesteps at
-40 C. READY low turned the boost on, the boosted offset moved VK over the threshold, and the loop
oscillated. Fix: the boost comes from the KICK timer alone and READY is held low while BOOST is high.

**The detector's first stage did not reach a logic low.** Shown by a dc sweep of kick_ready: OUT
stops at the tail node, about 0.55 V. Fix: a PMOS second stage and an inverter before the NOR.

**VK leaves VREF hot.** Shown by kick_vk_sf and kick_vk_ff. At sf, 125 C, PMOS junction and channel
leakage into VK exceeds the bleed and VK sits 54 mV above VREF; at ff, 125 C, 350 nA of plate-driver
leakage holds VK 16 mV under VREF and READY stays low. A wider standby pass, longer switches, a
zero-Vgs sink and a VK well for the plate pull-up (reverted) each moved one corner against the other.

**The boosted loop at ss_cold has no gain.** Shown by vkloop at ss_cold: the boosted operating point
gives a loop gain of 5.6e-7. Cause not found.

## 8. Pending lines

```
gopzero:spec:vk_loop_stability    boosted loop at ss_cold has no gain at its operating point (loop gain 5.6e-7, schematic); 51.8 deg worst elsewhere (fs_cold)
gopzero:spec:vk_startup           0 at tt (VK 0.651 V against VREF 0.627 V at 3 ms) and ff_hot (VK 11 mV under VREF), ss_cold stopped on a timestep (schematic)
gopzero:spec:rail_limit           not rerun on the new reference; derived code 15 at ss, -40 C, 1.32 V about -0.566 V (schematic, erase_drv ratio)
kick.release                      R2-1 release order not built: HOLDOFF still falls before KICK; energy and stress not printed
kick.ready                        ready detector judges VK from below only: READY high at 56 us after power-up with VK 0.97 V against VREF 0.76 V (tt, schematic)
```
