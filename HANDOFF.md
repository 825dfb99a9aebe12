# Handoff: kick plate reference (branch wip2-ref)

## 1. Design

xschem/kick_vref.sch now derives the plate level from the p+/n-well junction of
sg13_lv_pmos, whose current carries no process corner in the kit's model. A
junction pair (JA four minimum devices, JB sixteen) sets Ut ln 4 across R1
(rhigh 0.5/26000, about 80 Mohm), held there by a small NMOS-input amplifier
(MIA, MIB) that drives the PMOS source gates PG. Three core sources feed R2
(rhigh 0.5/17811) and J3 (four minimum devices), so VREF = VEB(J3) + 3 I R2.
R1 and R2 are the same material, so the resistor corner moves VREF only
through ln I. An off PMOS (MLK, 4/0.13) adds its reverse junction leakage to
JA above about 60 C, which raises the core current where the junction voltage
falls fastest. The regulator (OTA, boost timer, 6 um pass) is kept, with the
changes listed in section 4. A current-limited sink on VK (section 4) pulls VK
down while it is above VREF, so VK no longer keeps the power-up overshoot of
the reference.

The files of this step are listed in the table below.

| File | Content |
|---|---|
| xschem/kick_vref.sch | reference, start-up and regulator, a reason beside every device |
| benches/blocks/kick_vref.sp, kick_vref_ss.sp, _ff.sp, _sf.sp, _fs.sp | VREF, VK and standby current at -40 to 125 C, 1.08 and 1.32 V, one process each |
| benches/vkloop.sp | phase margin of the regulator loop, standby and boosted, bank as load |
| benches/vkstart.sp | power-up of the kick block from VDD at 0 V |
| signoff/gopzero.toml | two [[bench]] entries, vkloop and vkstart (nothing else changed) |

The junction devices carry a note that the vertical PNP into the substrate
formed by each p+/n-well junction is not in the model, and MLK carries a note
that it rests on the model's junction leakage.

## 2. Measured figures

Every figure is schematic, from 2026-12-24.

### 2.1 Plate level over process, temperature and supply

Commands: `make block B=kick_vref`, `make block B=kick_vref_ss`, `_ff`, `_sf`,
`_fs` (each process with its corner's res and cap library), rerun with the VK
sink. The table gives VK at 1.08 V / 1.32 V and the error against the target
(0.750, 0.700, 0.627 V).

| Process | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.756 / 0.757 (+0.8 / +1.0 %) | 0.708 / 0.709 (+1.2 / +1.4 %) | 0.602 / 0.614 (-4.0 / -2.0 %) |
| ss | 0.752 / 0.752 (+0.2 / +0.3 %) | 0.703 / 0.704 (+0.5 / +0.6 %) | 0.604 / 0.616 (-3.7 / -1.7 %) |
| ff | 0.763 / 0.764 (+1.7 / +1.9 %) | 0.715 / 0.717 (+2.2 / +2.5 %) | 0.604 / 0.616 (-3.6 / -1.8 %) |
| sf | 0.753 / 0.754 (+0.4 / +0.5 %) | 0.707 / 0.708 (+1.0 / +1.2 %) | 0.598 / 0.612 (-4.6 / -2.5 %) |
| fs | 0.761 / 0.762 (+1.5 / +1.6 %) | 0.712 / 0.713 (+1.7 / +1.9 %) | 0.605 / 0.615 (-3.6 / -1.9 %) |

The spread over process at one temperature and supply is 12 mV or less. The
target of +-1.5 % is met at -40 C on tt, ss and sf, at 27 C on tt, ss and sf
at 1.08 V, and nowhere at 125 C, where VK sits 11-29 mV low. The wrong states
of the previous revision (0.449 V at ff, 1.32 V, -40 C and 0.167 V at tt,
1.32 V, 0 C) are not found by this netlist's .op (0.764 V and 0.733 V), but
nothing in the circuit excludes them (section 3.9).

### 2.2 Operating point taken by the macro benches

Command: `python3 -c "from benches import spicerun, settle; spicerun.standalone('/tmp/x', corner_name=C); print(settle.kick_ic('xtop.xkick', 15, None, None))"`,
rerun with the VK sink. The .op lands on the regulated state at every locked
corner, with the sink gate SG at 48-66 mV (sink off). VK and VREF of that .op
are given below.

| Corner | VK (V) | VREF (V) | target (V) | error |
|---|---|---|---|---|
| tt | 0.7105 | 0.7104 | 0.700 | +1.5 % |
| ss_cold | 0.7547 | 0.7542 | 0.750 | +0.6 % |
| ff_hot | 0.6159 | 0.6267 | 0.627 | -1.8 % |
| sf_cold | 0.7555 | 0.7545 | 0.750 | +0.7 % |
| fs_cold | 0.7641 | 0.7641 | 0.750 | +1.9 % |

### 2.3 Standby current

Command: the block benches above; the figure is the supply current of
kick_vref less what VK delivers into the bank. It is 1.7-4.7 nA at -40 and
27 C on every process except ff (4.1-8.3 nA), 23.7 nA at tt, 125 C, 1.32 V and
47.3 nA at ff, 125 C, 1.32 V, over the 30 nA allowed (40.6 nA before the
sink). The added 6.7 nA is the detector (MDP into MDN, three quarters of the
OTA's sense side current) and the subthreshold current of MSK with SG at
65 mV; the split between the two was not measured. At the previous revision
the core and its copies drew about 18 nA at ff_hot, the leakage of the
boosted pass enables about 10 nA, the OTA's standby tail and bleed about 5 nA
and the boost timer about 3 nA.

### 2.4 Loop stability

Command: `signoff sim signoff/gopzero.toml vkloop --corner C --out build/signoff/vkloop_C`,
rerun with the VK sink. The phase margins (standby / boosted) are listed below.

| Corner | PM standby / boosted (deg) | crossover standby / boosted (Hz) | DC gain standby (dB) |
|---|---|---|---|
| tt | 55.1 / 64.8 | 4.1 k / 12 M | 63.2 |
| ss_cold | 75.5 / 48.1 | 620 / 68 M | 61.5 |
| ff_hot | 16.8 / 70.0 | 126 k / 7.2 M | 59.8 |
| sf_cold | 68.8 / 63.1 | 1.4 k / 13 M | 60.4 |
| fs_cold | 52.1 / 73.1 | 2.7 k / 24 M | 66.2 |

vk_loop_stability (worse of the two) is met at tt, ss_cold, sf_cold and
fs_cold and missed at ff_hot (16.8 deg, standby; 20.7 deg before the sink).
ss_cold boosted moved from 44.8 to 48.1 deg with this netlist; the cause
(the detector adds capacitance at N1) was not isolated. At
ff_hot the pass carries the bank's 47 nA of leakage, so its gm is about
1 uS and the crossover sits near 126 kHz, above both the VK pole and the
OTA's output pole (about 2 kHz at a 5 nA tail). A scratch run with CDEC at
40x40 um (about five times the area) gave 19.0 deg: VK is dominated by the
bank, so decoupling does not separate the poles. The margin needs the OTA's
output pole above the crossover at ff_hot only. A second scratch run with an
off PMOS (1/0.13, gate at VDD) from Y to N1, whose leakage sets the output
conductance hot only, gave 50.3 deg at ff_hot and 54.3 deg at tt, but its DC
current pulled VK at ff_hot down to 0.570 V (-9 %), so it was not kept. A tail
that follows the pass current (adaptive bias) was not tried.

### 2.5 Start-up

Command: `signoff sim signoff/gopzero.toml vkstart --corner C --out build/signoff/vkstart_C`
(VDD from 0 V from 1 us to 101 us through 10 ohm with 100 pF on the supply
node, 4 ms). The results are listed below.

| Corner | VREF settled (V) | VK settled (V) | start_us | started |
|---|---|---|---|---|
| tt | 0.709 | 0.709 | 1981 | 1 |
| ss_cold | 0.752 | 0.766 | 1694 | 1 |
| ff_hot | 0.629 | 0.618 | 2459 | 1 |
| sf_cold | 0.758 | 0.759 | 2667 | 1 |
| fs_cold | 0.764 | 0.764 | 1446 | 1 |

vk_startup is met at every corner. The reference still overshoots (VREF
near 1.08 V 200 us into the ramp at sf_cold); the sink keeps VK within about
one nUt above it on the way down. At ss_cold VK ends 14 mV (1.9 %) above
VREF, inside the 2 % rule but close to it: after the sink lets go, only the
standby bleed (MBS, a fraction of a nA cold) discharges the bank the rest of
the way, and 4 ms is not enough. sf_cold settles last (2667 us against the
3000 us limit).

### 2.6 CPU time

The CPU seconds of each run (user time of `signoff sim`, or of `make block`
for the block benches) are given below.

| Bench | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| vkloop | 6.2 | 7.9 | 8.4 | 7.9 | 12.1 |
| vkstart | 13.6 | 14.7 | 8.7 | 12.8 | 17.2 |

| Block bench | kick_vref | _ss | _ff | _sf | _fs |
|---|---|---|---|---|---|
| CPU (s) | 28.9 | 23.8 | 29.4 | 28.0 | 45.9 |

## 3. Design failures for doc/design-notes.md

1. **The junction voltage in the model is strongly concave.** VEB of one
   minimum sg13_lv_pmos at 2 nA falls 0.93 mV/K from -40 to 0 C and
   2.7 mV/K from 90 to 125 C, because the junction model mixes a sidewall
   component (phig 0.82 eV) with the bottom one (1.20 eV) and adds
   recombination hot. VEB + I R2 with a linear PTAT term therefore misses a
   linear target by 3.5-4.4 % at its best (scratch fit, tt, a = 1), and a
   fraction of VEB does not remove the curvature. Fix taken: MLK's reverse
   leakage raises the core current hot. More leakage turns VK up again above
   110 C, so MLK is sized for a monotonic VK and 125 C stays 2-4 % low.
2. **A subthreshold NMOS beta-multiplier was not flat over process hot.**
   Long lv NMOS have almost no threshold at ff, 125 C (0.15/0.5 at 5 nA:
   Vgs 13 mV), so the diode ran at Vds under 3 Ut and the core current of
   ff was 2.3 times that of ss (1.67 from the resistors). Fix: the junction
   pair with an amplifier, and every NMOS copy a stack of minimum-length
   devices.
3. **Copies on long NMOS carried tens of nA at ff, 125 C** (NBI at 6 mV). Fix
   as in 2.
4. **VK floated to 0.86-1.03 V at sf, 125 C.** The off boosted pass (MS1,
   MS2, MP) leaked more into VK than the bank sinks on slow NMOS. Fix: MPD
   holds PS at VSS in standby; MS1, MS2 at 12/0.3. Cost: about 10 nA at
   ff_hot.
5. **The start-up pull-down on PG shifted the core by 60 mV at ff, 125 C.**
   Its off leakage, read by the amplifier as offset, raised the core current
   with the process. Fix: start-up into EA (MSU) and into the NMOS bias (MSB)
   from long PMOS gated by Z.
6. **The standby loop had 17-19 deg with the Miller capacitor.** At nA the
   pass's gm puts the right-half-plane zero of CC below the crossover. Fix:
   CC switched onto Y only while boosted (MCCN, MCCP), standby tail one core
   branch, VK the dominant pole. ff_hot standby is still 20.7 deg
   (section 2.4).
7. **The core loop relaxed with a 1-2 ms period in the start-up bench.** R1
   puts about 0.6 pF at RB behind 80 Mohm (a pole near 3 kHz) against the
   amplifier's pole on PG. Fix: CPG 45x45 um (3 pF). Run: vkstart at tt
   before and after the change.
8. **VK was left high after power-up.** With CPG at 3 pF the
   amplifier slews PG at nA, so the core current overshoots (RB reaches
   1.05 V 200 us into the tt run), VREF rises to 1.19 V and the regulator
   charges VK to about 1.08 V, which only the bank's leakage can discharge.
   A try with 1 pF across R1 and CPG back at 5x5 um made VREF oscillate
   between 0.52 and 1.20 V (vkstart, tt) and was reverted. Fix: a sink on VK
   (MSK) gated by SG, which rises when a copy of the OTA's sense side current
   (MDP) passes a tail copy (MDN, MDN2, MDN3), and limited to eight NBI copies
   (MSL, MSL2). Run: vkstart at all five corners, started = 1. The core's
   own overshoot is still there.
9. **The block benches' .op lands on wrong states** at ff, 1.32 V, -40 C
   (VREF 0.449 V, 85 nA, Z at 0.81 V with MSU and MSB half on) and at tt,
   1.32 V, 0 C. A transient started from the ff state reaches VREF 0.778 V in
   2 ms, so it is not a resting state, but the .op finds it. Open.
10. **Standby current 47.3 nA at ff_hot** (section 2.3, 40.6 nA before the
    sink). Open.
11. **An unlimited sink latched against the pass at sf, -40 C.** With MSK
    alone (0.3/0.13 stacked, gate to VDD) VK settled 32 mV below VREF: the
    pass could not source what the sink drew, Y fell to TL, M2 dropped out of
    saturation, the whole tail flowed in M1 and SG stayed high. Fix: MSL,
    MSL2 limit the sink to eight NBI copies, far below what MPS sources with
    Y at TL. Run: vkstart, sf_cold.
12. **The detector's threshold sat at or below balance.** A 0.36 um wide
    MDN stack, sized as a fraction of MND, gave 0.18 of the tail at ss,
    -40 C instead of 0.3 (narrow-width threshold and the other Vds of the
    tail), so SG was high in regulation, the sink drew 2.6 nA against the
    pass and the standby margin at ss_cold fell to 8.7 deg. Three 1.2 um
    devices in series gave 0.51 of the tail at tt, which with MDP equal to
    M3 put the threshold at balance again (15.6 deg at tt, 2.2 nA in the
    sink). Fix: that stack with MDP at 3/4 of M3. Run: vkloop at tt,
    ss_cold and ff_hot, and the .op device currents of those runs.
13. **The start-up runs stopped on a too small timestep near 0.45 V of
    supply** at fs_cold, and after the sink also at tt and ss_cold, at
    37-52 us. No node moved fast there; the spot moved with any change of
    the deck (a 1 us delay before the ramp passed tt and fs_cold in one trial
    and failed both after a one-line change).
    The core and the OTA run on 1-5 nA, against an abstol of 1 pA. Fix:
    abstol 1e-13 and chgtol 1e-16 in vkstart (with reltol 1e-4), and 100 pF
    on the bench's supply node. Run: vkstart at all five corners.
14. **MSK at 0.15/1 um leaked more than at 0.3/0.13 at ff, 125 C** (58.6 nA
    standby, 12.9 deg), as for the long NMOS of failure 2. Reverted.

## 4. Changes to the regulator

The OTA tail in standby is a copy of the core current (MTS, MTS2) instead of
a zero-Vgs device. The boost tail MT and the boost bleed MBL each have a
short switch under them (MTB, MBLB), because the long devices alone leak
about 6 nA at ff_hot. The standby pass MPS is 0.5/0.5, a standby bleed
(MBS, MBS2) keeps it sourcing, and the boost timer's off devices are stacked
(MKN, MBN, MCP) for leakage.

The VK sink added in this step is listed below.

| Device | Size (um) | Role |
|---|---|---|
| MDP | 1.5/2 | copies 3/4 of I(M1) onto SG |
| MDN, MDN2, MDN3 | 1.2/0.13, in series | about half the standby tail, pulls SG down |
| MDB | 0.15/0.13 | holds SG low while boosted |
| MSK | 0.3/0.13 | sink switch on VK, gate SG |
| MSL, MSL2 | 4.8/0.13, in series | limit the sink to eight NBI copies |

SG rises when I(M1) exceeds about 2/3 of the tail, that is with VK roughly
one nUt (12-24 mV over temperature) above VREF. Mismatch of this threshold
has not been simulated.

## 5. Proposed signoff/pending lines

```
gopzero:spec:vk_loop_stability    16.8 deg at ff_hot standby (the pass carries 47 nA of bank leakage, crossover 126 kHz above the OTA's output pole); 48.1-75.5 deg elsewhere (schematic)
kick.reference      process-flat junction reference built: VK within +0.2 to +2.5 % at -40 and 27 C and 1.7 to 4.6 % low at 125 C (schematic); standby 47.3 nA at ff_hot; VK ends 1.9 % above VREF after power-up at ss_cold
```

The vk_startup line can be removed: started = 1 at every corner. The rows
rail_limit, erase_holds_one and the window (study/window.py) were not rerun
with this reference; the plate level at ff_hot is now 0.616 V instead of
about 1.03 V.

## 6. Not run

The erase, macro and margin benches, study/window.py with the new plate
level, the ready detector (kick.ready), mismatch of the core (JA, JB, MIA,
MIB and the source mirror set the PTAT term) and of the sink's threshold
(MDP against M3, MDN against MTS), and layout.
