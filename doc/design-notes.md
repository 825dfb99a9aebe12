# gopzero design notes

Figures here come from the schematic unless a line says otherwise. Each names
the command that made it; all runs were made on 2026-12-24.

## 1. Cell window of the first circuit

The split-well cell was sized from a single-cell study over the five process
corners and three temperatures. The flip kick is the rail depth at which a
stored 0 flips while the erase well sits at VDD - 0.37 V (a DC sweep of RAIL
that follows the Q = 0 branch until it ends). Trip points are those of each
inverter alone at 1.08 V. Hold and read SNM are the smaller lobe of the
butterfly (read: wordline and both bitlines at 1.2 V), without mismatch.

Command: `python3 study/cell_window.py` (after `make netlist`), on
build/spice/bitcell.spice, sizes PGL = PGR 0.15/0.13, PL 0.15/0.13, NL
0.45/0.13, PR 0.15/4.0, NR 0.50/0.13 (um).

| corner | T (C) | flip kick 1.08 V (V) | flip kick 1.32 V (V) | left trip (V) | right trip (V) | hold SNM 1.08 V (mV) | read SNM 1.2 V (mV) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 0.429 | 0.443 | 0.516 | 0.438 | 402 | 203 |
| tt | 27 | 0.375 | 0.389 | 0.504 | 0.392 | 354 | 167 |
| tt | 125 | 0.285 | 0.301 | 0.485 | 0.318 | 275 | 94 |
| ss | -40 | 0.485 | 0.503 | 0.507 | 0.476 | 451 | 246 |
| ss | 27 | 0.433 | 0.451 | 0.500 | 0.435 | 406 | 217 |
| ss | 125 | 0.347 | 0.365 | 0.486 | 0.366 | 330 | 152 |
| ff | -40 | 0.373 | 0.385 | 0.524 | 0.400 | 352 | 158 |
| ff | 27 | 0.317 | 0.329 | 0.508 | 0.353 | 304 | 118 |
| ff | 125 | 0.227 | 0.241 | 0.486 | 0.275 | 223 | 39 |
| sf | -40 | 0.457 | 0.469 | 0.557 | 0.474 | 416 | 229 |
| sf | 27 | 0.403 | 0.417 | 0.545 | 0.429 | 372 | 197 |
| sf | 125 | 0.315 | 0.329 | 0.527 | 0.356 | 297 | 129 |
| fs | -40 | 0.401 | 0.417 | 0.477 | 0.406 | 383 | 179 |
| fs | 27 | 0.347 | 0.363 | 0.465 | 0.359 | 333 | 141 |
| fs | 125 | 0.259 | 0.275 | 0.444 | 0.284 | 252 | 64 |

Standby leakage of one cell at ff, 125 C, 1.32 V, from a transient with the
bitlines at VDD: 8.74 nA a cell holding 0 and 5.41 nA a cell
holding 1.

Reading of the table:

- The flip kick follows the right inverter's trip point within about 20 mV
  at every corner, so the erasable ratio and the held ratio are indeed one
  ratio. The left trip point (raised by the forward-biased well) barely
  moves the flip kick: widening PL from 0.15 to 0.45 um changed it by less
  than 10 mV.
- At 27 C the flip kick spans 0.317 V (ff) to 0.433 V (ss) at 1.08 V. The
  kick of code 11 is about 0.42-0.44 V with code 15 at 0.55-0.57 V, so the
  ss part sits at code 11 or 12 and its trimmed code (+4) reaches 15. The
  window is open at tt, ff, fs and sf and marginal at ss.
- From 27 C to -40 C the flip kick rises by 52-56 mV at every corner, and
  from 1.08 V to 1.32 V by 12-18 mV (not the 25-35 mV the second review
  estimated for a fixed kick). Both fit inside the four trim codes (about
  140 mV) with the mismatch run still to come.
- Hold SNM without mismatch is lowest at ff, 125 C (223 mV) and fs, 125 C
  (252 mV). With the 40-seed 3 sigma taken off (about 40 mV, from the snm
  bench at tt) ff, 125 C falls under 200 mV.
- Read SNM is low hot at ff (39 mV at 125 C) and fs (64 mV): the low right
  trip point leaves little room for the read bump on Q. NL at 3x the pass
  gate was the chosen compromise. Longer pass gates leak more (reverse
  short-channel effect of the lv NMOS) and were not taken.
- Leakage is far over budget. 256 cells at 8.7 nA are 2.2 uA against 600 nA
  for the whole macro. Minimum lv devices at ff, 125 C leak 2-3 nA each, so
  no sizing closes this. A circuit measure is needed (bitlines floating in
  standby, a raised RAIL in standby). It is open.

Sizes tried before the chosen ones (tt, 27 C, 1.08 V, flip kick / hold SNM
125 C / leakage at ff 125 C holding 0), from the same script with `--sizes`:

| PR | NR | NL | flip kick (V) | hold SNM tt 125 C (mV) | leakage (nA) |
|---|---|---|---|---|---|
| 0.15/2.0 | 1.0 | 0.30 | 0.367 | 263 | 12.4 |
| 0.15/4.0 | 0.5 | 0.30 | 0.373 | 270 | 8.7 |
| 0.15/4.0 | 0.3 | 0.45 | 0.397 | 297 | 7.5 |
| 0.15/4.0 | 0.5 | 0.45 | 0.375 | 275 | 8.7 |

NR at 0.3 um gave more hold SNM but put the ss flip kick at 0.459 V, beyond
code 11. NR at 0.5 um was kept.

## 2. Block figures of the first circuit at tt

Each block was first checked alone at tt with its next stage as load, by
`make block B=NAME` (benches/blocks/NAME.sp, schematic, 2026-12-24).

| Block bench | Figure | 1.2 V | 1.08 V |
|---|---|---|---|
| periph_rw | precharge, 0 V to VDD - 10 mV, BL / DL | 0.43 / 0.45 ns | 0.51 / 0.53 ns |
| periph_rw | write flip, WL 50% to Q = QB, write 0 / write 1 | 0.24 / 0.17 ns | 0.29 / 0.22 ns |
| periph_rw | read, WL 50% to Q 50% | 0.29-0.30 ns | 0.31-0.32 ns |
| periph_sa | 50 mV split resolved, SAE 50% to Q 50% | 0.215 ns | 0.281 ns |
| periph_sa | ERASE to Q 50% | 71 ps | 83 ps |
| decoder | WL 10-90% rise / fall, full array load | 70 / 60 ps | not run |
| ctrl | CLK to WLEN rise / fall, read | 1.24 / 3.12 ns | not run |
| ctrl | CLK to SAE, read | 2.31 ns | not run |
| ctrl | ERASE to WLEN fall, mid-read | 0.45 ns | not run |
| tamper | TAMPER to HOLDOFF / ERASE / BUSY / BLCLR | 0.38 / 0.47 / 0.48 / 0.49 ns | not run |
| tamper | TAMPER to KICK | 3.35 ns | not run |
| tamper | T_E, edge to HOLDOFF fall | 29.6 ns | not run |
| tamper | re-arm, edge after HOLDOFF fell | whole erase at 1.96 ns | not run |
| erase_drv | rail depth, code 0 / 15 | -48.6 / -558.8 mV | -53.0 / -555.5 mV |
| erase_drv | LSB | 34.0 mV | 33.5 mV |
| erase_drv | kick 10-90% | 0.45 ns | 0.56 ns |
| erase_drv | well drop (VDD - lowest NWE) | 312 mV | 282 mV |
| erase_drv | second KICK without a re-tie, well drop | 292 mV | 271 mV |
| erase_drv | release bump of RAIL | +1.2 mV | +1.5 mV |

The kick bank is 16 equal 0.6 pF cap_cmim units (base plus 1, 2, 4 and 8)
and a ballast of five more, 8,400 um2 and 12.7 pF on RAIL in all. The holder
is a 40/0.13 NMOS in 20 fingers, about 18 ohm.

## 3. Design failures of the first circuit

**Column periphery leaks into the kicked rail.** Shown by
`make block B=periph_kickleak` at tt. After BLCLR ends, every BLB follows
RAIL below VSS through the pass gates of the cells at 1, and each NMOS on
BLB or DLB whose gate is at VSS (write driver pull-down, BLCLR clamp, colmux
NMOS) then conducts from VSS with Vgs of about 0.5 V. The cause is the plan's
assumption that floating bitlines cost the rail no charge. Measured: 11.8 uA
a column pair with those gates at VSS, 12.6 nA with them at RAIL, so about
95 uA and 2.3 pC over 25 ns for the macro, about 0.15 V of droop late in the
kick on 12.7 pF. The write driver's NMOS was narrowed from 1.5 to 0.6 um and
the clamp stacked, which halved it. The fix is not made: the low level of
BLCLR, SEL, WE and D must follow RAIL during the kick, or the bitlines must
stay clamped with the wordlines taken to RAIL. It is listed in
signoff/pending.

**The whole macro's operating point does not converge.** Shown by the first
run of the macro at tt (ngspice stayed in dynamic gmin stepping for over ten
minutes). The plate reference runs on nanoamperes and most nodes have several
solutions. Fix: every macro run starts with uic from stored cell data
(benches/ic/) and the kick block's own settled operating point
(benches/settle.py), which models a part that has been powered long enough
for V_K to settle. Without that state the first erase did not kick at all
(RAIL stayed at -10 mV with V_K at 0 V).

**Timestep too small in the tamper sequencer.** Shown by the macro run at tt
with reltol 1e-3 and a 0.5 ns step limit, which stopped at 91.6 ns as the
Schmitt trigger of the 8 ns release delay (lg_rcd8) switched. rshunt of
1 Tohm alone, trap integration, itl4 = 100 and gmin = 1e-10 each still
stopped there. A 0.1 ns step limit passed, and every macro run uses it.
rshunt stays, which adds about 1 pA a node to the leakage figures. The erase
bench at fs_cold still stopped the same way at 26.3 ns, during the kick, in
the first whole run of signoff; the same deck ran through with trapezoidal
integration (188 s) and with a 0.05 ns step limit (299 s). A command bench's
run that stops on a too small timestep is now run once more with
trapezoidal integration (benches/spicerun.py), and both logs are kept.

**V_K moves with temperature.** Shown by the reference's own sweep in the
erase_drv work: V_K is 0.67 V at -40 C, 0.79 V at 27 C and 1.03 V at 125 C.
Scaled, code 15 reaches about 0.47 V cold, below the ss flip kick at -40 C
(0.485 V), and about 0.73 V hot, past the -0.6 V bound. Not fixed in this
step: the reference needs a low temperature coefficient.

**Standby leakage is far over the limit.** Shown by the leak bench at ff_hot
(`signoff sim signoff/gopzero.toml leak --corner ff_hot`): 2,614 nA for the
array and the erase drivers holding 0, 1,762 nA holding 1; the array alone
holding 0 gave 2,237 nA. The tamper block adds 131 nA at ff, 125 C, 1.32 V by
its own bench. Not fixed in this step.

**The trim lands at code 11 at tt.** Shown by the erase bench at tt
(benches/erase.py run outside signoff with the tt header, 1.2 V, 27 C): the
lowest code that erases the checkerboard at 27 C and 1.08 V is 11, so the
trimmed code is already 15. The DC flip kick at tt is 0.375 V (code 10), but
in the array the rail droops from -0.381 V to -0.302 V over the kick at code
10, and the cells near the threshold do not finish. This was first put down
to the bitline leak above; section 9 shows that the flip charge, not the
leak, sets it.

**A tamper edge right after power-up gave 424 mV of well bias.** Shown by the
first erase bench runs at tt, whose tamper edge came 0.5 ns after the
power-up BUSY pulse of the run ended: the share capacitor of the well driver
had not been emptied, so NWE fell to 0.656 V with VDD at 1.08 V. The erase
bench now places the edge 20 ns into the run, and the same trim runs give
288 mV (signoff run of 2026-12-24, erase bench, tt). A part that is tampered
within a few nanoseconds of power-up is not covered yet.

## 4. Whole-macro results of the first circuit

The benches below ran the whole macro (every block on transistors) at tt,
27 C, schematic, on 2026-12-24. The macro figures come from benches/macro.py
run outside signoff with the tt header of benches/spicerun.py; the others
from the first whole `signoff run signoff/gopzero.toml` of the project.

| Bench | Figure | Value |
|---|---|---|
| macro (1.2 V) | bits correct of 1024 | 1024 (512 a pattern) |
| erase (1.2 V) | erase time, worst of four patterns | 4.97 ns |
| erase (1.2 V) | cells holding 1, four patterns | 512 (none failing) |
| erase (1.2 V) | well bias, worst pattern | 313 mV |
| erase (1.2 V) | energy, checkerboard at the trimmed code, 400 ns run | 17.2 pJ |
| erase (1.2 V) | RAIL at code 15, all ones | -0.549 V |
| erase (1.2 V) | release bump of RAIL at code 15 | +1.1 mV |
| erase (1.2 V) | largest cell |Vds| / |Vgs| | 1.75 / 1.78 V |
| erase (27 C, 1.08 V) | lowest code that erases the checkerboard | 11 |
| read (1.08 V) | WL 50% to Q 50%, -40 C / 125 C | 2.12 / 1.70 ns |
| margin (1.08 V, -40 C) | trimmed kick minus flip kick, worst of 40 seeds | 82.1 mV |

At the other corners the same run gave, for the erase bench: ff_hot 3.51 ns,
512 cells, RAIL -0.638 V at code 15 and a device stress of 1.95 V (Vds) and
1.99 V (Vgs); sf_cold and ss_cold no erase (0 and -1 cells, RAIL only
-0.49 V and -0.325 V at code 15), with the ss part rejected by the trim
search (lowest code 12). The margin bench's worst seeds were 80.0 mV (ff_hot),
85.4 mV (fs_cold), 53.9 mV (sf_cold) and 25.8 mV (ss_cold). The macro bench
read back 1024 bits at tt, ff_hot and fs_cold, 761 at sf_cold (cells not
erased) and 256 at ss_cold, where every read returns 0. The read bench gave
1.24-2.41 ns at every corner but ss_cold, where Q does not follow a stored 0
at either temperature; the sense timing at ss is the first thing to look at.
The erase bench at fs_cold stopped on a too small timestep in that run; run
again with the trapezoidal retry (`signoff sim signoff/gopzero.toml erase
--corner fs_cold`) it gave 512 - 256 = 256 cells (all zeros fail to flip),
383.9 mV of well bias and -0.543 V at code 15.

The mode-change tests (tests/test_modes.py: tamper mid-read and mid-write, a
1 ns glitch, a second edge during an erase and 1 ns and 3 ns after release,
read-tamper-release-read with no key on Q, the release bump at code 15 and
1.32 V) all passed at tt in `python3 -m pytest -q -n auto` on 2026-12-24.

## 5. Run times of the first circuit (DR-9)

Measured on this 8-core machine on 2026-12-24, schematic, tt:

| Run | Wall time | CPU time |
|---|---|---|
| macro bench, two patterns side by side (0.6 us each) | 26 min | 52 min |
| one 85 ns array erase run of the whole macro | about 2.5 min | 2.5 min |
| erase bench (trim in two rounds of four, five runs at the corner) | 5 min | 20 min |
| mode-change tests, eight whole-macro runs on eight workers | 4.7 min | about 35 min |
| margin bench, one seed (eleven single-cell runs) | 5 s | 5 s |

The whole macro simulates at about 2 to 2.5 s of CPU a nanosecond of circuit
time with reltol 1e-3 and a 0.1 ns step limit. PSP103 evaluation is 5 to 8 us
a device and iteration, and the macro has about 3,300 transistors. At five
corners the macro bench alone takes about 260 CPU-minutes, over the plan's
120 for the whole of CI. The target of DR-9 is not met; on this 8-core
machine CI fits within its time because the corners, patterns and erase runs
go side by side.
