# Handoff: kick bank with the recycling release

Branch wip2-bank. Every figure below is on the schematic and was run on
2026-12-24 with the first circuit's PMOS-diode reference in kick_vref (VK
about 0.79 V at 27 C and 0.67 V at -40 C), since the new reference was not
yet on this branch.

## 1. Design

### 1.1 Bank

The bank is 22 equal units of 35 x 35 um cap_cmim (Cu = 1.84 pF), each with
its own plate driver: seven base units selected at every code and 1, 2, 4 and
8 units on T0 to T3. The ballast in kick_holder is six 34 x 34 um units
(Cx = 10.4 pF). With the array's own rail capacitance this puts about 52 pF
on RAIL and gives

    depth = VK (Cb + code Cu) / (Cb + 15 Cu + Cx + Crail),  Cb = 7 Cu.

The array's rail capacitance was measured, not assumed: the 16 x 16 array
(spice/array.spice) with its 16 wordline drivers (WLS and the unselected
wordlines on RAIL), RAIL ramped from 0 to -0.5 V over 20 ns at tt, 27 C,
NWE at VDD - 0.37 V, gives 0.97 pF with every cell at 1 (QB follows RAIL)
and 0.47 pF for the first 0.1 V with every cell at 0 (two scratch
decks, not committed, a few seconds each). The margin bench's lumped 1.22 pF is within 0.3 pF of it.

Depth per code, kick and well drivers alone on the margin bench's lumped
array load (1.22 pF, 0.175 pF), tt, 27 C, 1.08 V, settled depth 14 ns after
KICK against VK just before it (scratch script on spicerun, 49 s of CPU for
16 runs), is given in the table below. The fit is
depth/VK = 0.2462 + 0.03514 code, 1% under the target a = 0.248,
b = 0.0355, because the measured rail load is 0.3 pF above the one the
ballast was sized for.

| code | depth (mV) | depth/VK |
|---|---|---|
| 0 | 193.0 | 0.2462 |
| 4 | 303.3 | 0.3871 |
| 8 | 413.4 | 0.5279 |
| 11 | 496.0 | 0.6333 |
| 12 | 523.5 | 0.6684 |
| 15 | 606.2 | 0.7733 |

With the new reference (0.700 V at 27 C, 0.750 V at -40 C) code 15 is
0.541 V at 27 C and 0.580 V at -40 C, 20 mV short of -0.6 V.

### 1.2 Plate drivers

Each unit's plate pull-down is a stack of three 10 um NMOS (1.84 pF to VSS
in about 1 ns), driven through a three-high PMOS pull-up (3 um each) from a
NOR of KICK and not-T. The erase time at tt is 4.81 ns (section 3), within
the 5 ns stretch.

### 1.3 Unselected units

Unselected units now rest at VSS (G = KICK or not T) and selected units at
VK, so no unit moves at HOLDOFF and an erase charges only the selected
plates. The holder therefore lets go of RAIL at once on HOLDOFF, and the
2.3 ns rising delay of the first holder is gone. KICK still follows HOLDOFF
by about 2.6 ns in spice/tamper.spice, which is unchanged.

### 1.4 Release (R2-1)

When KICK falls the selected plates rise while the holder is still off, so
RAIL returns to VSS with the bank's own charge. The holder ties RAIL when KD
falls, KD being KICK with its falling edge delayed by an RC (rhigh 54 kohm on
an 8 x 8 um MIM, about 5 ns at tt), before the sequencer's done at 8 ns.
The order is made inside kick_holder from KICK and HOLDOFF, and
spice/tamper.spice is not changed.

The plates cannot rise through VK alone. The present regulator sources about
0.35 mA, and the release needs VK Csel Crest / Ctot, about 9 pC at code 12:
in the first run the plates had risen 0.16 V after 16 ns and the holder tied
RAIL at -0.38 V, so most of the charge was still drawn again (section 4).
Each unit therefore has a boost from VDD (two 3 um NMOS in series, gates
BOOST and GN) which acts while a detector in kick_holder sees RAIL below
about -40 mV: MS (2/0.5) with its source on RAIL against a replica MR
(4/0.5) at the same current, biased only in the release window, so it draws
nothing in standby. Outside the window X is held at VSS, so that MS sees no
drain voltage. The NMOS follower cannot take a plate above VDD - Vt, and the
detector stops it near VSS (the largest overshoot seen is 39 mV, at ff_hot).
VK supplies the last part through MPU (2/0.13).

### 1.5 Holder

MH is unchanged (40/0.13 in 20 fingers, about 18 ohm).

## 2. Files

The files changed are listed in the table below.

| file | change |
|---|---|
| spice/kick.spice | kick_bank: 7 base units and 15 code units, BOOST from the holder to every unit; the comment lines at the top of the file describe the new bank (the `kick` subcircuit itself is unchanged) |
| xschem/kick_plate.sch | 35 x 35 um unit, NOR gate logic, stacks of 10 um, boost NMOS, port HOLDOFF removed, port BOOST added |
| xschem/kick_holder.sch | ports KICK and BOOST added, release delay KD, release detector and boost driver, six 34 x 34 um ballast units |
| benches/column.spice | one line: `xhold VSS VSS RAIL BOOST VDD VSS kick_holder` (the read bench's holder at rest, with the two new ports) |
| HANDOFF.md | this file |

## 3. Figures

Every figure is schematic, 2026-12-24. The erase bench was run as
benches/erase.py's own main under spicerun.standalone at the named corner
(a short wrapper script, not committed, that sets the SIGNOFF_* variables
as signoff does, with SIGNOFF_CORNER, calls erase.main() and prints the
children's CPU time), because `signoff sim signoff/gopzero.toml erase --corner tt` also
starts the 1.32 V, -40 C point of the same corner beside it, ten ngspice
processes at once (section 5). The erase bench's figures at tt and ss_cold
are given in the table below, with VK from the first reference (fs_cold
and ff_hot were run as well).

| figure | tt | ss_cold | fs_cold | ff_hot |
|---|---|---|---|---|
| trim_lowest_code / trim_code | 8 / 12 | 9 / 13 | 5 / 9 | 7 / 11 |
| time_ns (worst pattern) | 4.811 | no cell flips | all zeros not erased; checkerboard 6.355 | 3.444 |
| droop_checker_mv | 19.6 | not measurable | 33.7 | -10.4 (cells flip while RAIL still falls) |
| droop_zeros_mv | 43.3 | not measurable | not measurable | -7.7 |
| energy_pj (checkerboard, trimmed code, 420 ns) | 20.894 | not run (row at tt only) | not run | not run |
| rail_min_v (all ones, code 15) | -0.6109 | -0.3474 | -0.6040 | -0.6992 |
| rail_release_max_v | 0.0010 | 0.0060 | 0.0001 | 0.0389 |
| cells_one | 512 | -1 (no flips) | 256 | 512 |
| well_fbb_mv | 313.3 | 303.6 | 383.0 | 309.2 |
| stress_vds_v / stress_vgs_v | 1.811 / 1.811 | 1.427 / 1.427 | 1.924 / 1.924 | 2.005 / 2.020 |
| CPU time (s) / wall time (s) | 1490 / 677 | 1281 / 394 | 1189 / 306 | 1248 / 319 |

At fs_cold all zeros stay unerased at the trimmed code 9, as they did with
the first bank (256 cells, design notes section 4). The four codes above the
warm trim (about 110 mV at VK 0.79 V) do not cover the cold rise of the flip
kick, the first reference's lower VK when cold and the all-zero droop
together. This is the window of design notes section 6, and it waits for
the new reference.

Nothing flips at ss_cold because the first reference gives VK = 0.443 V at
ss, -40 C, 1.08 V (settled operating point of the kick block, the same with
the first bank: 0.453 V), so code 15 reaches only 0.347 V against a flip
kick of 0.485 V. The bank's own figures on the slow part were therefore
taken at the trim point, ss, 27 C, 1.08 V, code 13, one run each
(a short script, not committed, that calls benches.macro_pins.simulate with
erase.py's tamper waveform and judges the run with benches.erase.judge): the
checkerboard erased in 7.11 ns with 14.3 mV of droop and all zeros in
7.20 ns with 33.9 mV, RAIL's highest point after release 1.3 and 1.4 mV.

The energy of the tt run splits as follows (charge from VDD less the idle
current): 3.0 pC from the edge to 30 ns (flips, plate and well drivers,
sequencer), 0.5 pC over the rest of T_E, 9.6 pC in the 10 ns after HOLDOFF
falls (the release, of which the plates take about 9 pC), and 4.3 pC after
that (the regulator's boosted bias and the last of the plates' charge from
VK). The 15 pJ budget is not met; the row's 25 pJ is.

Other benches are listed in the table below.

| bench | command | corner | figure | CPU (s) |
|---|---|---|---|---|
| read | read.py's main through the same wrapper, header at ff, 1.32 V, -40 C | ff_hot at -40 C | rail_bounce_mv = 8.85 (14.5 with the first bank), access_ns = 0.1951 | 29 |
| kickleak | `signoff sim signoff/gopzero.toml kickleak --corner tt` (drives RAIL from a source, so the bank does not enter it) | tt | rail_leak_na = -0.75, cells_rail_na = 23.8 | 11 |
| depth per code | scratch script, kick and well drivers on the margin bench's lumped load | tt, 27 C, 1.08 V | section 1.1 | 49 |
| rail capacitance | two scratch decks, array and wordline drivers, RAIL ramped | tt, 27 C, 1.2 V | 0.97 pF (all ones), 0.47 pF (all zeros) | a few |

The first reference's 1.03 V at 125 C takes code 15 to -0.699 V at ff_hot
and the stress past 2.0 V, since the new ratio (0.773 at code 15) is deeper
than the first bank's for the same VK. With VK at 0.70 V code 15 is 0.541 V.

The release at the other corners, all ones at code 15, one run each
(the same short script), is given in the table
below. At ff_hot the rail's junctions lift RAIL from -0.67 to -0.54 V over
T_E, the detector stops the boost, and RAIL still passes VSS by 39 mV before
the holder ties it; the mode test's limit on that bump is 50 mV. The
-0.699 V and 2.005 V at ff_hot come from the first reference's 1.03 V at
125 C (rail_limit is already pending there).

| corner | rail_min_v | rail_release_max_v | stress_vds_v |
|---|---|---|---|
| ff_hot | -0.6992 | 0.0389 | 2.005 |
| fs_cold | -0.6040 | 0.0001 | 1.924 |

The mode tests of tests/test_modes.py all pass at tt on this branch (8 of 8,
`python3 -m pytest -n 3 tests/test_modes.py -k ...` in two groups, about
14 minutes of wall time), among them the release bump at code 15 and 1.32 V
(0.5 mV) and a second edge 1 and 3 ns after HOLDOFF fell. The unit tests of
tests/test_read.py, test_erase_figures.py, test_crossing.py, test_margin.py,
test_bench_figures.py and test_window.py pass (44).

The read bench was first started through `signoff sim ... read --corner
ff_hot`, which runs eight ngspice processes at once (seeded samples and both
temperatures), and was stopped for that reason.

The kick block's standby current at ff_hot (operating point of the kick
subcircuit alone, RAIL held at VSS) is given in the table below. It rises by
about 400 nA over the first bank, mostly from two sources: an unselected unit
now rests with its 30 um pull-down stack on, and the stack's gate current is
about 16 nA at ff_hot, and a selected unit's stack, three times wider than
before, leaks about 9.5 nA from VK. VK stays within 10 mV of VREF at code
15 (1.032 V against 1.041 V), so the standby pass still carries it.

| code | first bank (nA) | this bank (nA) |
|---|---|---|
| 0 | 365 | 779 |
| 12 | 334 | 739 |

## 4. Design failures (for doc/design-notes.md)

**Plates rising through VK alone.** With only MPU from VK to raise the
plates, the holder tied RAIL at -0.38 V, 16 ns after KICK fell, with the
plates at 0.16 V (tt, all zeros, code 12, 100 ns, scratch run on
benches.macro_pins.simulate). Cause: the present regulator sources about
0.35 mA and VK fell to 0.53 V, while the release needs about 9 pC. Fix: a
boost from VDD in every unit, stopped by the RAIL detector, and the holder
tied 5 ns after KICK falls. The same case then has RAIL at -0.085 V when the
holder ties, and the bench's energy is 20.9 pJ.

**The release detector drew 97 nA in standby.** MS (2/0.5) sat with Vgs = 0
between RAIL and X at VDD; long lv NMOS leak more (ff_hot, operating point of
the holder alone). Fix: X is held at VSS outside the release window (MXL),
75 nA for the whole holder afterwards.

**A release delay longer than the sequencer's done.** The first release delay
(weak PMOS on 150 fF) let KD fall 14-16 ns after KICK, after ERASE had fallen
8 ns after KICK (tt, scratch run). Fix: rhigh 54 kohm on an 8 x 8 um MIM, like
the sequencer's own RC delays. With 54 kohm KD falls 5.30 ns after KICK at tt
(ERASE 8.13 ns after KICK), 8.14 ns at ss, 27 C (ERASE at 11.77 ns) and
9.71 ns at ss_cold (ERASE at 12.29 ns), scratch runs as above.

**VK sags during T_E.** With every plate disconnected from VK during the kick,
VK falls from 0.79 to 0.63 V at tt and from 0.44 to 0.20 V at ss_cold before
the release (the first bank did the same, since its plates were
disconnected too). At ss_cold the boost then takes the plates to about
0.45 V, above VK, and they settle back through MPU. This belongs to the
regulator; the new one should hold VK over T_E.

## 5. Tool notes

- `signoff sim signoff/gopzero.toml erase --corner tt` runs the tt point and
  the 1.32 V, -40 C point of tt side by side, up to ten ngspice processes;
  `... read --corner ff_hot` runs eight. Run benches one point at a time
  through their main when the CPU share is small.

## 6. Lines for signoff/pending

    gopzero:spec:rail_limit           -0.611 V at code 15 at tt and -0.699 V at ff_hot with the first reference (VK 0.79 and 1.03 V; schematic): the bank is sized by ratio for the new reference, depth/VK = 0.773 at code 15, 0.541 V at VK 0.70 V and 0.580 V at 0.75 V
    gopzero:spec:standby_leakage      (replace the erase drivers' figure) the kick block alone draws 779 nA at code 0 and 739 nA at code 12 at ff_hot with the 52 pF bank, 365 and 334 nA with the first
    kick.vk_sag       VK falls by 0.16 V (tt) and 0.24 V (ss_cold) during T_E with the first regulator; the release needs it held

The lines kick.bank and kick.release can be removed: both are built and
measured above. The review table can name this file's section 3 for R2-1.

## 7. What is open

- The erase bench at sf_cold was not run with the new bank, nor the margin
  and macro benches, nor study/window.py with the measured a and b.
- rail_limit and the stress at ff_hot and tt, and the erase at ss_cold and
  fs_cold (all zeros), wait for the new reference; the bank is sized for it.
- The standby increase above. A weak keeper instead of the big stack for
  unselected units would save about 10 nA a unit at code 0 and cost about
  5 nA a selected unit: not worth it at the trimmed codes, not built.
- The 15 pJ energy budget: the release's 9 pC is VK Csel Crest / Ctot and
  only a smaller bank lowers it.
- The boost's NMOS follower tops out near VDD - Vt, so at ss, 1.08 V it
  stops on the release delay with RAIL at -0.21 V (27 C) and less charge is
  recycled there. At tt too the window, not the detector, ends the boost
  (RAIL at -0.085 V at the tie); the detector acts at ff_hot.
