# gopzero design notes

Figures here come from the schematic unless a line says otherwise. Each names
the command that made it and its date.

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

## 6. The erase window, computed

The window is computed by study/window.py from measured terms, for each
process at its binding points (-40 C at 1.08 V and at 1.32 V). The trimmed
code is the lowest code whose depth at 27 C and 1.08 V reaches the nominal
flip kick plus the checkerboard's droop, plus four. At each cold point its
depth must cover the flip kick, the worst of 40 seeds, the all-zero droop
beyond the checkerboard's, one LSB and the specification's 30 mV. Code 15
must stay 10 mV short of -0.6 V. The terms files in study/window/ name their
sources: the plate level VK of the PMOS-diode reference (section 8, its block
benches, schematic), the flip kicks of this step's cell (section 7), and the
droop of the four-times bank (section 9). The bank's ratio is searched on a
grid for the largest worst slack.

Command: `python3 study/window.py study/window/vref_pmos_diodes.toml`
(2026-12-24). With the plate level of the PMOS-diode reference no bank ratio
opens the window: the best, depth = VK (0.745 + 0.005 code), leaves a worst
slack of -61.9 mV. The reference tracks the PMOS threshold (ss 1.47 times ff
at 27 C) far more than the flip kick does (1.32), so a ratio deep enough for
ff and sf is too deep for ss and fs.

| process | point | trimmed code | depth (mV) | needs (mV) | slack (mV) | code 15 to -0.6 V (mV) |
|---|---|---|---|---|---|---|
| ss | -40 C, 1.32 V | 4 | 608.2 | 563.0 | 45.2 | -51.9 |
| sf | -40 C, 1.32 V | 15 | 484.6 | 538.0 | -53.3 | 115.4 |
| fs | -40 C, 1.32 V | 4 | 585.2 | 486.8 | 98.4 | -27.3 |
| ff | -40 C, 1.32 V | 4 | 417.7 | 459.7 | -42.0 | 152.3 |

Command: `python3 study/window.py study/window/vref_process_flat.toml`. A
plate level with the same temperature slope (0.627 V at 27 C, 0.683 V at
-40 C) and no process spread opens a window of 4.5 mV, with depth =
VK (0.335 + 0.035 code), that is about 210 mV plus 22 mV a code at 27 C. This
is the target for the next reference and bank; neither is built.

| process | point | lowest code | trimmed code | depth (mV) | needs (mV) | slack (mV) | code 15 to -0.6 V (mV) |
|---|---|---|---|---|---|---|---|
| ss | -40 C, 1.08 V | 11 | 15 | 587.4 | 566.9 | 20.5 | 12.6 |
| ss | -40 C, 1.32 V | 11 | 15 | 587.4 | 582.9 | 4.5 | 12.6 |
| sf | -40 C, 1.32 V | 10 | 14 | 563.5 | 558.9 | 4.6 | 12.6 |
| fs | -40 C, 1.32 V | 8 | 12 | 515.7 | 506.9 | 8.8 | 12.6 |
| ff | -40 C, 1.32 V | 7 | 11 | 491.8 | 480.9 | 10.9 | 12.6 |

The levers and their costs, as measured in this step:

| Lever | Gain in the window | Cost |
|---|---|---|
| NR as a stack of two 1.0/0.13 (section 7) | worst seed 16 mV above nominal, not 38 mV | twice the droop a flip and a 10 ns erase in the array at tt (section 7): not taken |
| PR at 0.15/8.0 (section 7) | flip kick 26 mV lower at every corner | hold SNM, spent from the stack's gain |
| Bank four times larger (section 9) | all-zero droop beyond the checkerboard's 24 mV, not 88 mV | four times the plates' charge: needs the recycling release (R2-1) to keep erase_energy |
| Reference shape (section 8) | the cold points gain 7-9% of depth | process tracking must stay below the cell's |

The flip kicks of these tables are those of the stacked cell of section 7,
which the array could not use; with the first cell the worst seed sits
38 mV above nominal, not 16 mV, and the window is narrower still. The macro
keeps the first circuit's cell, reference and bank, so the ss and sf parts are
not erased cold (signoff/pending).

## 7. The cell with mismatch in the loop

study/cell_mismatch.py runs one cell per process and seed (the kit's
mos_PROCESS_mismatch section with a fixed seed, 1 to N) with ideal RAIL and
NWE sources inside the study only. For each seed it gives the flip kick at
-40 C at 1.08 and 1.32 V and at 27 C, 1.08 V (RAIL swept on the Q = 0 branch,
NWE at VDD - 0.37 V), the hold butterfly at -40 and 125 C, and the leakage of
one cell at ff, 125 C, 1.32 V. One candidate at 40 seeds over the four skewed
processes takes about 110 s of CPU.

The candidates, each from the first circuit's netlist with the options shown
(`python3 study/cell_mismatch.py --cell study/candidates/bitcell_first.spice
OPTIONS`, 2026-12-24), are listed in the table below. The flip kick is nominal
/ worst seed, hold is the lowest mean - 3 sigma over every corner and both
temperatures (always ff, 125 C), read SNM is nominal at ff, 125 C, 1.2 V, and
the leakage is one cell at ff, 125 C, 1.32 V with the bitlines at VDD.

| Options | Seeds | Flip ss -40 C 1.32 V (mV) | Flip ss 27 C (mV) | Flip sigma (mV) | Hold (mV) | Read (mV) | Leak at 0 / 1 (nA) |
|---|---|---|---|---|---|---|---|
| none (first circuit) | 20 | 503 / 541 | 433 / 471 | 15.3 | 183 | 39 | 8.74 / 5.41 |
| `--sizes pll=0.5` | 40 | 503 / 541 | 433 / 471 | 14.6 | 202 | 40 | 6.34 / 5.43 |
| `--sizes pll=0.5,nrw=1.0 --stack nr=2` | 20 | 515 / 527 | 447 / 459 | 4.9 | 250 | 64 | 4.60 / 6.01 |
| `--sizes pll=0.5,nrw=1.0,nlw=0.9 --stack nr=2,nl=2` | 20 | 515 / 527 | 447 / 461 | 8.5 | 241 | 75 | 5.11 / 4.44 |
| the same with `prl=6.0` | 20 | 499 / 513 | 433 / 445 | 8.6 | 224 | 60 | 5.18 / 4.43 |
| the same with `prl=8.0` | 20 | 489 / 503 | 423 / 435 | 8.7 | 212 | 50 | 5.15 / 4.42 |
| `--sizes pll=0.5,nrw=1.5,nlw=0.9 --stack nr=2,nl=2` | 20 | 493 / 505 | 427 / 437 | 7.4 | 225 | 58 | 6.01 / 4.88 |
| `--sizes pll=1.0,nrw=1.0,nlw=0.9,prl=8.0 --stack nr=2,nl=2` (chosen) | 40 | 489 / 505 | 423 / 439 | 7.2 | 222 | 50 | 4.90 / 4.44 |

The chosen cell is PGL = PGR 0.15/0.13, PL 0.15/1.0, NL two 0.9/0.13 in
series, PR 0.15/8.0 and NR two 1.0/0.13 in series (um). PL at 0.15/0.5 alone
gives the expected 20 mV of hold SNM but moves neither the ss flip kick nor
its spread, which is NR's threshold mismatch (15 mV sigma on 0.065 um2). The
stack of NR halves the sigma, which returns 30-50 mV of hold SNM at mean -
3 sigma, and that SNM is spent on the weaker PR. The flip kick of the chosen
cell (nominal / worst of 40 seeds / sigma, mV) is given below.

| Process | -40 C, 1.08 V | -40 C, 1.32 V | 27 C, 1.08 V |
|---|---|---|---|
| ss | 473 / 489 / 7.4 | 489 / 505 / 7.2 | 423 / 439 / 7.5 |
| sf | 451 / 467 / 7.4 | 465 / 481 / 7.2 | 401 / 417 / 7.3 |
| fs | 395 / 411 / 7.4 | 413 / 429 / 7.4 | 343 / 359 / 7.3 |
| ff | 373 / 389 / 7.5 | 387 / 403 / 7.1 | 321 / 337 / 7.1 |

hold_snm with the chosen cell (`signoff sim -j 2 signoff/gopzero.toml snm
--corner C`, 40 seeds, mean - 3 sigma, binding at 125 C everywhere) was met at
every corner: tt 265.6 mV, ss_cold 314.5, ff_hot 221.6, sf_cold 295.9 and
fs_cold 237.4 mV.

**The chosen cell erased too slowly in the array, and the macro keeps the
first cell.** The erase bench with the chosen cell (`signoff sim
signoff/gopzero.toml erase --corner tt`, schematic, 2026-12-24) found the
lowest erasing code at 27 C and 1.08 V at 13 (a rejected part), a droop of
145.7 mV for the checkerboard and 307.1 mV for all zeros (74.4 and 162.3 mV
with the first cell), an erase time of 10.25 ns (4.97 ns) and 419.7 mV of
well bias, past the specification's 400 mV. At fs_cold, with the well
driver's share capacitor cut to 0.18 of the charge, the checkerboard and all
zeros were not erased at the trimmed code 14 (the first cell erased the
checkerboard there), with 299.6 mV of well bias. The causes are in the
dynamics the single-cell study does not see: Q carries PR's 1.2 um2 gate and
the NR stack's gates and is pulled up only through the long PL (0.15/1.0), so
it rises slowly; NR's four times larger gate and its three junctions on RAIL
draw more charge from the rail at each flip; and PL's longer gate couples the
falling QB of every flipping cell into NWE. The macro therefore keeps the
first cell and the first well driver, and hold_snm stays pending at 184 mV.
The next candidate must be judged by the array's erase (droop a flip, erase
time, well coupling) as well as by the terms above; the flip charge a cell is
a window term in its own right.

## 8. The plate reference: second attempt, not taken

The first reference (a zero-Vgs leaker into three PMOS diodes) rises by about
2 mV/K. The second, kept in the project's history at commit 11b0ccb and not
in the macro, feeds two long PMOS diodes (0.15/10) with half the current of a
self-biased PTAT core (a 1:2 PMOS pair over a 24 Mohm rhigh resistor), with an
OTA regulator boosted during the kick, a boost timer cell and a ready
detector into BUSY. Its block benches (benches/blocks/kick_vk_PROCESS.sp at
that commit, schematic, 2026-12-24) give VK at 1.2 V in the table below.

| Process | -40 C (V) | 27 C (V) | 125 C (V) |
|---|---|---|---|
| tt | 0.683 | 0.627 | 0.581 |
| ss | 0.795 | 0.733 | 0.644 |
| ff | 0.546 | 0.497 | 0.445 |
| sf | 0.591 | 0.528 | 0.502 |
| fs | 0.765 | 0.718 | 0.719 |

Its temperature slope is right (0.7-0.94 mV/K deeper when colder up to 27 C),
but above 95 C it turns up at sf and fs, and the process spread of the PMOS
threshold empties the window (section 6). At tt its code 15 is 444 mV at
1.2 V against 555 mV for the first reference, so the all-zero erase at tt,
which the first reference meets, would fail with the present bank. Its loop
(vkloop at that commit) had 51.8-81.9 degrees of phase margin at four corners
and no loop gain in the boosted state at ss_cold; its start-up bench gave
started = 0 at tt (VK still 24 mV above VREF at 3 ms after a power-up
overshoot of VREF to 1.18 V) and at ff_hot (VK 11 mV under VREF). It was
therefore not put into the macro, and vk_loop_stability and vk_startup stay
pending for the macro's regulator. Faults found on the way: a first NMOS-pair
core that carried leakage hot at ff (fixed with a PMOS pair and a stacked
NMOS mirror), a ready signal fed back into the boost that chattered (the boost
now comes from the kick timer alone), and a detector whose first stage could
not reach a logic low (a second stage was added).

## 9. The rail during the kick
**Wordlines held at VSS let the kicked rail empty the bitlines.** The first
circuit's leak (11.8 uA a column pair at tt) came from pass gates of cells at 1
whose gate sat at VSS while their QB sat on RAIL. Fix: the wordline driver's
pull-down source is a pin (WLS) tied to RAIL, so unselected wordlines follow
the kick and the pass gates keep Vgs = 0. Shown by the kickleak bench
(`signoff sim signoff/gopzero.toml kickleak --corner C`, schematic,
2026-12-24): the periphery's part of the rail current is -0.8 to +5 nA a
column pair at all five corners against 400 nA (row kick_rail_leak). The
planted fault wordline_low_on_vss puts the source back on VSS and gives
16.8 uA at tt and 36.2 uA at ff_hot.

**The rail's own junctions conduct at 125 C.** The same bench shows that a
column pair's 32 cells draw 32.5 uA from a rail at -0.58 V at ff_hot (22.8 nA
at tt, 1.5 nA at ss_cold, and 32.4 uA at ss, 125 C in the crossings run), so
the array draws about 260 uA at 125 C. The source and drain junctions of NR on
RAIL are forward-biased by the kick depth, and the diode current depends on
temperature far more than on process. At about 13 pF this droops the rail by
20 mV a nanosecond. Cells flip within a few nanoseconds at 125 C, so the erase
is not lost, but the rail rises during the rest of T_E, and a release that
lifts the plates before the holder ties RAIL starts from that drooped level.
Not mended in this step: the kick depth at 125 C sets it.

**The pin drivers' gate node stalled the integrator.** An erase run of the
whole macro with a 1 ns step limit stopped on 'timestep too small' at
48.35 ns (gear, trouble with node xdclk.g) and again at 48.69 ns with
trapezoidal integration (node d0). Each bench pin driver fed its first
inverter's gate through 100 ohm with nothing but the gate's own capacitance,
a 0.3 ps pole. Fix: 20 fF on that node (benches/pindrv.inc). The same run
then finished with the 1 ns limit in 116.7 s wall against 131.5 s with the
0.1 ns limit and no capacitor (tt, checkerboard, code 15, 85 ns, one ngspice run
on 2026-12-24 on a loaded machine).

**The trim lands at code 11 at tt because of the flip charge, not the bitline
leak.** With the wordlines on RAIL and no periphery leak left, the erase bench
at tt (`signoff sim signoff/gopzero.toml erase --corner tt`, schematic,
2026-12-24) still finds code 11 as the lowest that erases the checkerboard at
27 C and 1.08 V. The rail droop that the last flipping cell sees is 74 mV for
the checkerboard and 162 mV for all zeros at code 15: 128 and 256 cells at
7-9 fC each on about 13 pF. The droop, not the DC flip kick (0.375 V, about
code 10), sets the trim, and the 88 mV between all zeros and the checkerboard
is the largest term of the window. The fix is a larger bank with a recycling
release (R2-1).

**A bank four times larger.** One erase run at tt, 27 C, 1.08 V with every
bank unit and ballast capacitor at 40 x 40 um in place of 20 x 20 um and the
plate pull-down stacks at 12 um (a scratch copy, `python3` on
benches/erase.simulate, schematic, 2026-12-24) erased the checkerboard at code
10 in 7.7 ns with 20.9 mV of droop, and all zeros in 7.7 ns with 44.6 mV, where
the first bank gave 74 and 162 mV at code 15. The erase slows by about 3 ns
because the plate drivers see four times the load.

## 10. Read path

The whole-macro read bench of the first circuit read nothing at ss_cold. Its
waveforms (extra probes on SAE, PRE_N, SEL and the bit and data lines) showed
that the bitline split was never the problem. Each fixed delay stage took
about 0.73 ns, so a read cycle lasted 4.6 ns and ran past the next clock
edge; PRE_N then stayed high to the end of the run, and DL/DLB, which had no
precharge of their own, kept the last read's split and shared it into the
next column with the wrong sign.

SAE now fires from a replica bitline: four replica cells (xschem/rcell.sch)
on a replica wordline driven like a row, twelve dummy cells with their pass
gates off and a row's pass-gate load, and three gates from the replica
bitline to SAE (xschem/sae_drv.sch). A read ends four gates after SAE, the
wordline enable falls at the end of the access, the column mux precharges and
equalises DL/DLB, and the precharge is on only in a one-stage window at the
start of each access, so the bitlines float between accesses. The write pulse
is two delay stages, since four ran past the next edge at ss_cold. ERASE still
holds SAE low and clears Q.

The read bench (benches/read.py on benches/column.spice) simulates the
control, the replica and the critical column: row 15 complete, columns 14
and 15 complete with the other rows holding the opposite data, the column
mux, write driver and sense amplifier of bit 7, the rail holder and the well
driver, and gate loads for the rest. Its figures at 1.08 V
(`signoff sim signoff/gopzero.toml read --corner C`, schematic, 2026-12-24)
are given below.

| Corner | WL to Q, -40 / 125 C (ns) | Split at SAE (mV) | CLK to Q (ns) | RAIL bounce, 1.32 V, -40 C (mV) |
|---|---|---|---|---|
| tt | 0.399 / 0.382 | 310 / 291 | 2.21 / 2.23 | 12.5 |
| ss_cold | 0.528 / 0.490 | 310 / 286 | 2.93 / 2.90 | 10.8 |
| sf_cold | 0.416 / 0.390 | 312 / 275 | 2.26 / 2.25 | 12.0 |
| fs_cold | 0.394 / 0.380 | 318 / 303 | 2.19 / 2.25 | 12.8 |
| ff_hot | 0.311 / 0.297 | 320 / 295 | 1.70 / 1.77 | 14.5 |

With 20 seeds at ss_cold the worst access was 0.563 ns and the smallest split
at SAE 244 mV, against 50 mV plus a 3-sigma offset; that run was made before
the precharge window, which does not touch the wordline-to-Q path. The sense
amplifier's offset is not measured on its own (signoff/pending). The
precharge window costs 0.77 ns of CLK to Q at ss_cold. The project rows
read_access_mismatch (20 seeds, ss_cold and sf_cold) and read_rail_bounce
(ff, -40 C, 1.32 V) hold these figures; the bounce is pessimistic, since the
bench has no plate capacitance on RAIL.

## 11. Standby leakage: three attempts

Each attempt was measured by the leak bench at ff_hot (`signoff sim
signoff/gopzero.toml leak --corner ff_hot`, ff, 125 C, 1.32 V, worse of all-0
and all-1 data, schematic, 2026-12-24); attempt 3 by study/leak_bias.py on the
same deck. The results are in the table below.

| Run | Cell | Bitlines | All 0 (nA) | All 1 (nA) |
|---|---|---|---|---|
| first circuit | first | held at VDD by sources | 2,613.7 | 1,761.8 |
| attempt 1: longer PL and the stacks | chosen | held at VDD by sources | 1,631.4 | 1,513.6 |
| attempt 2: bitlines floating in standby | chosen | floating from VDD | 1,423.3 | 1,284.5 |
| attempt 3: standby source bias 0.25 V | chosen, NL source on its own port | floating from VDD | 807.2 | 708.7 |
| attempt 3: standby source bias 0.30 V | the same | the same | 763.2 | 672.8 |

The erase drivers (kick and well drivers with the reference) take about
378 nA of every figure against a budget of 100 nA, so the row cannot be met by
the array alone. Attempt 2 saves 208 nA, not the pass gates' 567 nA, because
the off precharge PMOS and the write drivers then feed the cells through the
floating bitline, which settles at 0.06 V. Attempt 3 raises NL's source and
RAIL by a bench source in standby: a cell then leaks 1.08 nA at 0 and 0.79 nA
at 1, and hold SNM in the biased state is 211 mV at 0.25 V and 205 mV at
0.30 V (mean - 3 sigma, 40 seeds, ff, 125 C). Its costs are a port change of
the cell and the array, a bias reference (a diode clamp would over-bias the
slow cold part), about 3 pC to return the bank's rail to VSS before each kick,
and a switch on NL's source that carries a row's read current. It is not
built. Attempts 1 to 3 were measured with the stacked cell of section 7,
which the macro does not use. The macro keeps the first cell with the
floating bitlines of attempt 2 and the control of section 10; its figure is
the leak bench's in the whole run of section 15. The row stays pending.

## 12. The margin bench

The first margin bench trimmed each seed to itself (a seed's own offset was
trimmed out before its margin was taken) and resolved the flip kick to 14 mV.
The bench now runs the kick block and the well driver on the array's RAIL and
NWE load (1.22 pF and 0.175 pF, from a 0.5 V ramp of the array with every cell
at 1, tt) at codes 0 and 15, at the trim point (27 C, 1.08 V) and at the
row's temperature and supply, and takes the depth as linear in the code. The
trimmed code comes from the cell with its mismatch switched off (mm_ok=0 on
every device), as the production trim finds it: the shallowest flipping kick
at the trim point, the first code at least that deep, plus four, or a
rejected part past code 11. It is the same in every seed of a corner but for
the kick devices' own mismatch. The seeded cell is then driven by the row
point's code-15 waveforms scaled to each depth, bisected to 2 mV. A run costs
two driver runs (about 7 s each, most of it the reference's operating point)
and about 19 single-cell runs of 0.45 s. The all-zero array's droop is not in
the waveforms yet (signoff/pending, margin.waveforms).

## 13. Crossings

`make crossings` (study/crossings.py) runs each block's shortest bench once
at the crossings of the ranges that the locked corners leave out: slow and
cold at 1.32 V, fast and hot at 1.08 V, slow and hot, fast and cold, and the
passives against the transistors (cap and res wcs with ff, bcs with ss). It
ran on 2026-12-24 on the schematic of the macro as committed for snm,
kickleak and read; leak was not
run at the crossings (about 8 CPU-minutes a run). The results are in the table
below (snm is the nominal butterfly, no seeds; kickleak per column pair at a
-0.58 V rail; read at the crossing's supply and temperature).

| Crossing | snm hold (mV) | kickleak periphery / cells (nA) | read WL to Q (ns) | read CLK to Q (ns) | RAIL bounce (mV) |
|---|---|---|---|---|---|
| ss, 1.32 V, -40 C | 484.2 | -0.8 / 2.9 | 0.287 | 1.68 | 10.8 |
| ff, 1.08 V, 125 C | 222.9 | 4.6 / 32,471 | 0.303 | 1.77 | 12.3 |
| ss, 1.08 V, 125 C | 330.5 | -0.5 / 32,424 | 0.486 | 2.89 | 9.5 |
| ff, 1.32 V, -40 C | 373.4 | -0.7 / 22.8 | 0.196 | 1.14 | 14.4 |
| ff, 1.32 V, 125 C, passives wcs | 241.7 | 5.1 / 32,539 | 0.209 | 1.33 | 14.6 |
| ss, 1.08 V, -40 C, passives bcs | 451.5 | -0.7 / 1.5 | 0.508 | 2.80 | 8.5 |

No block stopped working at a crossing. The nominal hold SNM at ff, 1.08 V,
125 C (222.9 mV) is the same case as the hold_snm row at ff_hot, which is
pending (mean - 3 sigma 184 mV). The cells' own junction current into the
kicked rail at 125 C (about 32.5 uA a column pair) is the largest figure, and
it depends on temperature, not process (section 9). The stacked cell of
section 7 drew about 80 uA there.

## 14. Mode changes

tests/test_modes.py runs the whole macro through tamper mid-read and
mid-write, a 1 ns glitch, a second edge during an erase, a second edge 1 and
3 ns after HOLDOFF falls (with the well bias printed), read-tamper-release-read
with no key on Q, and the release bump at code 15. CI runs them at tt;
`make modes` runs them at every corner through GOPZERO_CORNER, where the
second-edge cases first find T_E with one erase. The glitch and key cases
passed at tt with the wordlines on RAIL (`python3 -m pytest -q -n 2
tests/test_modes.py -k "glitch or key_not"`, 224 s). The corner sweep was not
run in this step, and the power-up and back-to-back cases of R2-3 wait for a
ready detector in the macro (signoff/pending).

The corner sweep was then run on the macro of commit dcff83c, before the
larger bank, the ready detector and the new reference came in
(`GOPZERO_CORNER=C python3 -m pytest -q -n 2 -rA tests/test_modes.py` on a
clean clone, schematic, 2026-12-24, 10-12 minutes of wall time a corner).
The results are given in the table below. At ss_cold and sf_cold every case
that erases fails, because the first reference's plate level leaves those
parts unerased cold (sections 6 and 8); the release bump passes there
(0.1 and 0.3 mV). At ff_hot the two second-edge-after-release cases failed;
the assertion that failed was cut from the run's log, and these cases were
not run again at ff_hot on the present macro.

| Corner | Passed | Failed |
|---|---|---|
| ss_cold | 1 of 8 | every case that erases |
| sf_cold | 1 of 8 | every case that erases |
| fs_cold | 8 of 8 | |
| ff_hot | 6 of 8 | second edge 1 and 3 ns after HOLDOFF falls |

The sweep was not repeated on that macro: its CPU (about 45 minutes of two
cores) did not fit beside the whole CI of that step. Section 23 gives it on
the macro with the junction reference, the bank and the ready detector.

## 15. Run times and CI

The whole CI of this step (`HOME=$(mktemp -d) CI=true bash .ci/run` on a
clean clone beside the shared folder, 2026-12-24, 8 cores) took 72.8 minutes
of wall time and 508 CPU-minutes (504 user, 4 system): pytest about 5 minutes,
the spec check 4,065 s, the planted fault 28 s. That is more than twice the
240 CPU-minutes aimed at and close to the 75-minute ceiling; a 2-core machine
would not finish it within CI's 120 minutes. The macro bench (two patterns
of about 0.6 us at five corners) is the largest part, then the margin bench
(280 seeded runs of about 20 s, most of it the drivers' operating point) and
the read bench (about 27 CPU-minutes over its corners and seeds). The bench
CPU times measured while working are: kickleak 7 s a corner, snm 62 s a
corner, leak 459 s at ff_hot, read 21-30 s a run, margin about 20 s a run,
one 85 ns whole-macro erase run 117-132 s.

signoff does not report CPU time per bench, so the split of that run is
taken from its run folders' file times (first file written to last, summed
over each bench's folders). While the run was on, every core was busy with
several folders at once, so these wall times stand for each bench's share of
the machine rather than its CPU seconds. The table below gives them.

| Bench | Run folders | Wall time summed (min) | Longest folder (min) |
|---|---|---|---|
| macro | 5 | 252.2 | 67.7 (fs_cold) |
| margin | 280 | 92.0 | 0.6 |
| erase | 7 | 84.2 | 22.0 (tt) |
| read | 91 | 51.8 | 3.0 |
| leak | 1 | 4.2 | 4.2 |
| snm | 400 | 4.0 | 0.0 |
| kickleak | 5 | 1.6 | 0.4 |

The macro bench is half of the run. Each corner runs two patterns of about
0.58 us side by side, and the ten processes of its five corners alone
outnumber the eight cores.

## 16. The larger bank and the recycling release

The bank is 22 equal units of 35 x 35 um cap_cmim (Cu = 1.84 pF), each with
its own plate driver: seven base units kicked at every code and 1, 2, 4 and
8 units on T0 to T3. Six 34 x 34 um ballast units in kick_holder give
Cx = 10.4 pF, so RAIL carries about 52 pF in all, four times the first
bank. The array's own rail capacitance was measured with the 16 wordline
drivers (RAIL ramped from 0 to -0.5 V over 20 ns, tt, two scratch decks):
0.97 pF with every cell at 1 and 0.47 pF for the first 0.1 V with every cell
at 0. The depth per code, measured with the kick and well drivers on the
margin bench's lumped load (tt, 27 C, 1.08 V, schematic, 2026-12-24), is
given in the table below. The fit is depth/VK = 0.2462 + 0.03514 code,
1 % under the window's ratio (0.248 + 0.0355 code).

| Code | Depth at VK 0.79 V (mV) | Depth/VK |
|---|---|---|
| 0 | 193.0 | 0.2462 |
| 4 | 303.3 | 0.3871 |
| 8 | 413.4 | 0.5279 |
| 12 | 523.5 | 0.6684 |
| 15 | 606.2 | 0.7733 |

Unselected units rest at VSS and selected units at VK, so no plate moves at
HOLDOFF and an erase spends only the selected plates' charge. The holder lets
go of RAIL at once on HOLDOFF. At the end of T_E the selected plates rise with
the holder still off, so RAIL returns to VSS with the bank's own charge, and
the holder ties RAIL when KD falls (KICK with its falling edge delayed by
rhigh 54 kohm on an 8 x 8 um MIM, 5.3 ns at tt, 9.7 ns at ss_cold, each
before the sequencer's done). Each plate has a boost from VDD (two 3 um NMOS
in series) that acts only while a detector in kick_holder sees RAIL more
than about 40 mV below VSS, and only in the release window.

The erase bench with this bank and the first reference (benches/erase.py's
main at each corner under spicerun.standalone, schematic, 2026-12-24) gave
the figures in the table below. ss_cold and the fs_cold all-zero case fail on
the first reference's plate level (0.443 V at ss, -40 C), not on the bank.

| Figure | tt | ss_cold | fs_cold | ff_hot |
|---|---|---|---|---|
| Lowest / trimmed code | 8 / 12 | 9 / 13 | 5 / 9 | 7 / 11 |
| Erase time (ns) | 4.81 | no flip | zeros not erased | 3.44 |
| Droop, checkerboard / zeros (mV) | 19.6 / 43.3 | | 33.7 / | |
| Energy (pJ) | 20.9 | | | |
| RAIL at code 15 (V) | -0.611 | -0.347 | -0.604 | -0.699 |
| RAIL after release (mV) | 1.0 | 6.0 | 0.1 | 38.9 |
| Well bias (mV) | 313 | 304 | 383 | 309 |
| CPU (s) | 1490 | 1281 | 1189 | 1248 |

On the slow part at its trim point (ss, 27 C, 1.08 V, code 13, one run each)
the checkerboard erased in 7.11 ns with 14.3 mV of droop and all zeros in
7.20 ns with 33.9 mV. The read bounce on RAIL at ff, -40 C, 1.32 V fell to
8.85 mV (14.5 mV with the first bank). All eight mode tests passed at tt.

The energy is 20.9 pJ against the row's 25 pJ and the 15 pJ budget. The
release takes about 9 pC, which is VK Csel Crest / Ctot and falls only with
a smaller bank. The kick block's standby current at ff_hot rose from 365 to
779 nA at code 0 (739 nA at code 12): the gate current of an unselected
unit's 30 um stack, which now rests on, is about 16 nA, and a selected
unit's wider stack leaks about 9.5 nA from VK.

Design failures found on the way:

- Plates rising through VK alone. The holder tied RAIL at -0.38 V, 16 ns
  after KICK fell, with the plates at 0.16 V (tt, all zeros, code 12). The
  regulator sources about 0.35 mA while the release needs about 9 pC. Fix:
  the boost from VDD in every unit and the holder tied 5 ns after KICK
  falls; RAIL is then at -0.085 V when the holder ties it.
- The release detector drew 97 nA in standby at ff_hot (its 2/0.5 NMOS with
  Vgs = 0 between RAIL and a node at VDD). Fix: that node is held at VSS
  outside the release window.
- A release delay longer than the sequencer's done. A weak PMOS on 150 fF let
  KD fall 14-16 ns after KICK, after ERASE had fallen at 8 ns. Fix: the rhigh
  RC delay above.
- VK sags during T_E (0.79 to 0.63 V at tt, 0.44 to 0.20 V at ss_cold with
  the first regulator), since every plate leaves VK during the kick. At
  ss_cold the boost then lifts the plates above VK and they settle back
  through MPU.

## 17. Ready detector

kick_ready sits in the kick block and drives RDY into tamper, where BUSY is
now high while ERASE is high or RDY is low. A tamper edge while RDY is low
still runs the whole erase. The detector has four parts: a replica plate (a
24 x 24 um MIM charged from VK a little more slowly than the bank's plates,
emptied while KICK or HOLDOFF is high), a two-stage comparator of the replica
against VK with a built-in offset of about 5 mV, which runs on about 2 uA only
while RDY is low, a power-up timer (a zero-Vgs leaker of the reference's kind
into a 42 x 42 um MIM with a feedback PMOS), and a latch that HOLDOFF or the
timer resets and the comparator sets.

The detector compares the plates with VK, not VK with VREF. The regulator's
own standby offset (VK - VREF of -6.7 to +2.8 mV over nine seeds at tt,
-7.0 mV nominal at ff_hot, kick block operating point) is as large as the
quarter-LSB window, so a trip at VREF - 8 mV would leave some parts busy for
ever. RDY therefore cannot see a regulator that leaves VK off VREF.

The figures are given in the table below (schematic, 2026-12-24).

| Figure | Command, corner | Result |
|---|---|---|
| Trip, replica - VK, six seeds | `make block B=kick_ready`, ff_hot | -8.0 to -5.0 mV (mean -5.7, sigma 1.1) |
| Trip, six seeds | copy of the same deck at tt | -7.0 to -3.0 mV (mean -4.3, sigma 1.4) |
| Standby current of the detector | same runs | 21.3 to 31.8 nA at ff_hot, 0.2 nA at tt |
| RDY after an erase | kick block, tt, code 15 | 340 ns after KICK falls, plate 0.03 mV from VK |
| RDY after power-up | kick block, VDD ramp over 10 us | 1.75 times the settling time of VREF at ff_hot, 8.6 times at tt (12.3 ms) |
| Power-up, then a tamper edge at 50 ns | `pytest tests/test_modes.py -k power_up`, tt | one KICK, ERASE 39 ns, BUSY high to the end |
| Second edge 16 ns after the first erase | `pytest tests/test_modes.py -k back_to_back`, tt | erases again (RAIL -0.130 V, plates not recharged), 256 cells at 1, BUSY falls 437 ns after the second edge |

Design failures found on the way:

- Boosting the regulator while RDY is low held VK at 1.206 V against VREF at
  1.041 V at ff, 125 C, 1.32 V. The boost stays on KICK alone.
- A 10 x 10 um replica charged twice as fast as the plates: RDY rose with the
  plates 82 mV short (kick block, tt). Fix: the larger replica.
- Turning the comparator off by pulling its output low kicked VK by -19 mV
  through the pair's gates. Fix: the output and tail float once off.
- A single-stage comparator could not reach a logic low with VK near VDD at
  ff, 125 C, 1.32 V. Fix: a PMOS second stage.
- The latch was left at its midpoint at ff, 125 C, drawing 14 to 35 uA, when
  the set pulse ended as RDY rose. Fix: the set and the comparator end on RDY
  delayed by two inverters and a 5 x 5 um MIM.
- The operating point of settle.py found the latch at its metastable point
  and the timer node at 0.684 V. Fix: settle.py writes the ready state of the
  latch and timer into the .ic lines.
- A bare timer node stopped a power-up run on 'timestep too small' as it
  crossed the inverter at 50 mV/ms. Fix: the feedback PMOS.

Still open: the detector alone draws up to 31.8 nA at ff_hot against 30 nA
for reference, regulator and detector together, and the comparator does not
trip with VK at 1.03 V and VDD at 1.08 V. The power-up timer does not run
out at -40 C. Its node is charged only by the off current of a zero-Vgs
NMOS, which at -40 C on slow NMOS is no larger than the node's own leakage.
With the benches' options (rshunt = 1e12) the timer does not run out within
1 s of power-up at ss, sf and fs at -40 C and both supplies, nor at tt and
ff at -40 C, 1.32 V, and with rshunt = 1e18 it does not at ss, -40 C either.
At 27 and 125 C it runs out 6 to 12 ms after the ramp (schematic runs of 2026-12-26 made outside the project; their decks and commands are not kept in it). The ready latch is
held reset until the timer runs out, so at -40 C BUSY stays high after
power-up and after every erase. Accesses are blocked by ERASE, not by BUSY,
so the memory can be read and written while BUSY is high, but a host that
waits for BUSY at -40 C waits indefinitely.

Each whole-macro run starts with VREF 58 to 74 mV below the level of its .ic
lines at tt (0.716 to 0.735 V at the first time point against 0.790 V), on
the macro before these changes as well (a 20 ns run of commit dcff83c): KICK,
ERASE and the boost start part-way up from the uic state. Every macro figure
that depends on the kick depth carries this.

## 18. The junction plate reference

The plate level now comes from the p+/n-well junction of sg13_lv_pmos, whose
current carries no process corner in the kit's model (only its capacitances
do). A junction pair (four and sixteen minimum devices) sets Ut ln 4 across
R1 (rhigh 0.5/26000, about 80 Mohm), held there by a small NMOS-input
amplifier. Three copies of that current feed R2 (rhigh 0.5/17811) and a
third junction, so VREF = VEB + 3 I R2. R1 and R2 are the same material, so
the resistor corner moves VREF only through ln I. An off PMOS adds its reverse
junction leakage to the core above about 60 C, where the junction voltage
falls fastest. The vertical PNP that each forward-biased junction forms with
the substrate is not in the model; the schematic says so beside the devices.
The regulator keeps its OTA and boosted pass, with a standby tail copied from
the core, the Miller capacitor switched in only while boosted, and a sink on
VK that acts while VK is above VREF.

The plate level at the macro's settled state (settle.py at each corner,
schematic, 2026-12-24) is given in the table below, against the target of
0.750 V at -40 C, 0.700 V at 27 C and 0.627 V at 125 C. Over process the
block benches (`make block B=kick_vref`, `_ss`, `_ff`, `_sf`, `_fs`) put VK
within +0.2 to +2.5 % of the target at -40 and 27 C and 1.7 to 4.6 % under
it at 125 C, with a spread of 11 mV or less at one temperature and supply.

| Corner | VK (V) | VREF (V) | Error of VK |
|---|---|---|---|
| tt | 0.7105 | 0.7104 | +1.5 % |
| ss_cold | 0.7547 | 0.7542 | +0.6 % |
| ff_hot | 0.6159 | 0.6267 | -1.8 % |
| sf_cold | 0.7555 | 0.7545 | +0.7 % |
| fs_cold | 0.7641 | 0.7641 | +1.9 % |

The loop and start-up benches (`signoff sim signoff/gopzero.toml vkloop
--corner C`, the same for vkstart, schematic, 2026-12-24) gave the figures in
the table below. The loop is broken at the OTA's sense input VKS with the bank
(kick_bank) as load. The start-up ramps VDD from 0 V over 100 us through
10 ohm and runs 4 ms.

| Corner | Phase margin, standby / boosted (deg) | start_us | started | CPU, vkloop / vkstart (s) |
|---|---|---|---|---|
| tt | 55.1 / 64.8 | 1981 | 1 | 6.2 / 13.6 |
| ss_cold | 75.5 / 48.1 | 1694 | 1 | 7.9 / 14.7 |
| ff_hot | 16.8 / 70.0 | 2459 | 1 | 8.4 / 8.7 |
| sf_cold | 68.8 / 63.1 | 2667 | 1 | 7.9 / 12.8 |
| fs_cold | 52.1 / 73.1 | 1446 | 1 | 12.1 / 17.2 |

At ff_hot the pass carries 47 nA of the bank's leakage in standby, so its
crossover (126 kHz) sits above the OTA's output pole, and the margin is
16.8 deg. A five times larger decoupling capacitor gave 19.0 deg, and an off
PMOS from the OTA's output to its mirror gave 50.3 deg but pulled VK 9 % low;
neither was kept. The standby current of reference and regulator is 47.3 nA at
ff_hot against the 30 nA budget.

With this reference and the 52 pF bank, the erase bench at ss_cold
(benches/erase.py's main under spicerun.standalone, schematic, 2026-12-24,
1436 s of CPU) found the lowest erasing code at 11 (trimmed code 15), erased
every pattern in 7.16 to 7.34 ns with a droop of 8.7 mV for the checkerboard
and 42.7 mV for all zeros, 512 cells at 1, RAIL at -0.589 V at code 15 and a
well bias of 300 mV. The margin bench at ss_cold without mismatch (`signoff
sim signoff/gopzero.toml margin --corner ss_cold --samples 0`) gave a
trimmed depth of 591.9 mV against a flip kick of 491.8 mV, 100.1 mV of
margin. The window script with this reference's levels and the first cell
(`python3 study/window.py study/window/vref_junction.toml`) still leaves the
slow part at code 12 at the trim point and -25 mV at fs, 1.32 V, -40 C; the
benches, not the script, judge the rows.

Design failures found on the way:

- The junction voltage in the model is concave: VEB of one minimum device at
  2 nA falls 0.93 mV/K from -40 to 0 C and 2.7 mV/K from 90 to 125 C. A linear
  PTAT term misses a linear target by 3.5-4.4 %. Fix: the hot leakage term,
  sized so that VK never rises when hotter; 125 C stays 2-4 % low.
- A subthreshold NMOS beta-multiplier core was not flat over process hot
  (long lv NMOS have almost no threshold at ff, 125 C; the core current of ff
  was 2.3 times that of ss). Fix: the junction pair with an amplifier, and
  every NMOS copy a stack of minimum-length devices.
- VK floated to 0.86-1.03 V at sf, 125 C, fed by the leakage of the off
  boosted pass. Fix: the pass's source held at VSS in standby (about 10 nA at
  ff_hot).
- A start-up pull-down on the core's gate line shifted the core by 60 mV at
  ff, 125 C. Fix: start-up current injected from long PMOS gated by the core.
- The standby loop had 17-19 deg with the Miller capacitor (its right
  half-plane zero below the crossover at nA). Fix: the Miller capacitor only
  while boosted.
- The core relaxed with a 1-2 ms period in the start-up bench (80 Mohm and
  0.6 pF at the top of R1). Fix: 3 pF on the amplifier's output. That
  capacitor slews at nA, so VREF overshoots to 1.19 V at power-up and the
  regulator left VK near 1.08 V, which only the bank's leakage could lower.
  Fix: the VK sink, limited to eight core copies so that it cannot latch
  against the pass (an unlimited sink held VK 32 mV low at sf, -40 C).
- The start-up runs stopped on 'timestep too small' near 0.45 V of supply
  (abstol of 1 pA against branch currents of 1-5 nA). Fix: abstol 1e-13,
  chgtol 1e-16 and reltol 1e-4 in vkstart.sp and settle.py's power-up.
- The .op finds a second operating point with VREF near 0.37 V: at ff, 27 C,
  1.08 V it landed there at codes 3, 7 and 11 before the sink went in (the
  trim search of the erase bench at ff_hot then found no code below 15), and
  the block benches find 0.449 V at ff, 1.32 V, -40 C. A transient leaves
  that state. Fix: benches/settle.py takes a state only with VREF above
  0.5 V and VK within 2 % of it, and otherwise powers the kick block up from
  0 V over 3 ms and takes the .op again from that end state (44 s of CPU,
  ff, 27 C, 1.08 V, code 7); the margin bench's drivers take their .op with
  nodesets from that state and check VK at the start of each run.

## 19. The whole run of this step

The whole CI on a clean clone of commit 3e429dc (`HOME=$(mktemp -d) CI=true
bash .ci/run`, 2026-12-24, 8 cores) was ended early after 66 minutes,
because it would not have finished within CI's 120 minutes. pytest passed
(72 passed and the back-to-back case as its listed miss, 11.7 minutes, up
from about 5 with the two new whole-macro cases). By then the erase bench had
finished ss_cold and sf_cold, the margin bench 75 of its 280 runs and no
macro corner.

The cause was benches/settle.py. At the trim point (27 C, 1.08 V) the .op
landed on the reference's second state at some codes (tt, codes 11 and 15),
the power-up fallback then ran, and the .op led by nodesets from the
power-up's end state found the second state again at code 15, so the erase
bench at tt stopped with 'the kick block did not settle: VREF 0.3825 V'.
About one margin run in eight stopped the same way or on a power-up that
ended on 'timestep too small' under gear and trapezoidal integration (a
seeded draw), and the power-ups made every run slower. Fix: the power-up's
end state is now taken as it is; the margin bench's drivers still take an
.op led by nodesets and stop when VK does not start settled.

The figures the stopped run did produce are given in the table below
(schematic).

| Bench, corner | Figure |
|---|---|
| erase, ss_cold | trim code 15 (lowest 11), 512 cells at 1, 7.264 ns, RAIL -0.5889 V at code 15, well bias 300.3 mV |
| erase, sf_cold | trim code 15, 512 cells at 1, 5.799 ns, RAIL -0.5865 V at code 15, well bias 266.9 mV |
| margin, ss_cold, -40 C, 1.08 V | lowest of 35 seeds 62.9 mV, every one holding 1 |
| margin, tt, -40 C, 1.08 V | lowest of 31 seeds 65.7 mV |
| margin, ff_hot, -40 C, 1.08 V | lowest of 9 seeds 42.5 mV |

After that fix the erase bench at tt (benches/erase.py's main under
spicerun.standalone, schematic, 2026-12-24, 1832 s of CPU, two power-ups at
the trim point) found the lowest erasing code at 9 (trimmed code 13), erased
every pattern in 4.89 to 4.98 ns with 22.9 mV of droop for the checkerboard
and 48.6 mV for all zeros, 512 cells at 1, RAIL at -0.550 V at code 15 and
a well bias of 313.1 mV. The energy is printed only inside a sign-off run at
tt and was not taken in this run. The whole CI was not run again on the
final commit: the erase bench at ff_hot and fs_cold, the macro bench at every
corner and the margin bench with the present benches/settle.py were not run.

The erase bench at ff_hot then stopped on the power-up itself: at ff, 27 C,
1.08 V the 100 us ramp ended on 'timestep too small' near its end (about
0.1 ms, trouble with node vdd) under gear and trapezoidal integration, for
codes 11 and 15. Fix: a stopped ramp is run again at 30 us and then 300 us;
at code 11 the 300 us ramp ran and gave VREF 0.7235 V, VK 0.7212 V (83 s of
CPU for the three tries).

At ff, 27 C, 1.08 V and code 15 every ramp (100, 30 and 300 us) then stopped
on 'timestep too small' as well (`python3` on benches/erase.py's main at
ff_hot, 2026-12-24), so the erase bench at ff_hot does not finish with the
present benches/settle.py, and the rows it judges at every corner stand in
signoff/pending. The settled state of a nA reference needs another method
than a full power-up or an unguided .op; a core whose second state is not
an equilibrium at all is the fix at the cause.

## 20. The settled state of the kick block, mended

**What failed.** The erase bench at ff_hot did not finish (section 19): at
the trim point the kick block's .op stopped on a point with VREF near
0.37 V, and every power-up ramp of benches/settle.py stopped on a too small
timestep. Shown by `python3` on benches/erase.py's main at ff_hot and by
the .op study below (schematic, 2026-12-24).

**What the .op finds.** The kick block's .op alone (settle.py's deck, 60
points: five processes, -40, 27 and 125 C, 1.08 and 1.32 V, codes 0 and
15; 13 CPU-minutes) stopped on a false point at 9 of them (tt, ff and fs at
27 C, ff at 125 C, 1.32 V) and gave no answer at one. At every false point
the start-up node Z sits half way (0.53 to 0.91 V), set only by the
leakage of MSN against MSP. At ff, 27 C, 1.08 V, code 15 the point has
VREF 0.383 V, the core branches at 41 pA, MSU and MSB at 7.2 nA each, EA
at 0.664 V against RB at 0.365 V; the channel currents printed for MIB
(8.6 nA) and MLB (44 pA) do not balance at PG, so the point may be a false
convergence rather than an equilibrium. A transient leaves it: the block
run 8 ms on from a power-up rings with about 1.5 ms period and is within
0.1 mV of its final VREF (0.7171 V) from 5 ms on; at 3 ms it is 6 mV off.
Tighter tolerances (reltol 1e-4, abstol 1e-15) gave 18 false points of
60, and rshunt 1e15 gave 28 (the leakage that sets Z is then smaller still).

**Start-up sizes tried (not taken).** MSU and MSB at 0.15/10 gave 5 false
points of 60; MSN unstacked at 0.3/0.13 gave 5; both together gave none at
27 C but held the start-up on hot, VREF +80 mV at ff, 125 C and 1.137 V at
ff, 27 C, 1.32 V. A start-up whose sense node is defined in DC needs a
current that exists when the core is off; at nA the kit offers only
leakage or Gohm resistors, and none was found inside the 30 nA budget.
In silicon the start-up acts through CS at power-up (vk_startup met at
every corner); after a supply dip that leaves Z high while the core has
stopped, the restart rests on MSN's leakage, which was not simulated. Both
stay on the pending list (settle.second_state).

**Fix in the benches.** An .op led by nodesets from a settled state of the
same code converges directly; from another code's state it does not (the
bank's plates differ). benches/settle.py therefore: (1) takes the .op when
VREF is above 0.5 V and VK within 4 % of it (the regulator leaves VK 2.1 %
under VREF at ff, 125 C, code 11, so the earlier 2 % rejected a settled
state); (2) otherwise runs the block 3 ms on from that point at its supply
and takes an .op led by the end state; (3) where that .op falls back
again, runs 6 ms, and where it does so once more takes the run's end as it
is; (4) where the first .op stops on a too small timestep, takes it again
with reltol 1e-4, abstol 1e-13, and benches/spicerun.py no longer runs an
.op again with trapezoidal integration (that seed's .op spent 7 minutes
with gear and 6 with trapezoidal integration before it stopped, so the run
passed the bench's 20 minutes). Each state is worked out once a process
for its code, temperature and supply, so the four patterns of an erase
run share one. A run-on costs 19 to 60 s of CPU.

The cases tried are given in the table below (schematic, 2026-12-24).

| Case | Run-on | Outcome |
|---|---|---|
| ff, 27 C, 1.08 V, code 15 | 3 ms, 35 s | led .op 0.71712 V, direct |
| tt, 27 C, 1.08 V, code 15 | 3 ms, 46 s | 0.70970 V, direct |
| fs, 27 C, 1.32 V, code 15 | 3 ms, 35 s | 0.71536 V, direct |
| ff, 125 C, 1.32 V, code 15 | 3 ms, 19 s | 0.62671 V, direct |
| ss, -40 C, 1.32 V, code 15 | 3 ms, 19 s | 0.75589 V, after gmin stepping |
| margin, ff_hot, -40 C, 1.08 V, seed 2 | 3 and 6 ms | led .op fell back twice; end of the 6 ms run taken (VK started settled in the drivers' run) |
| margin, ff_hot, -40 C, 1.32 V, seed 6 | 3 ms | first .op stopped on a too small timestep (13 minutes with the retry); the tight .op gave a false point, the run-on followed; the bench passed its 20 minutes, so the retry was dropped |

**Erase bench at the two corners that had not run** (benches/erase.py's
main under spicerun.standalone, schematic, 2026-12-24) gave the figures in
the table below.

| Figure | ff_hot | fs_cold |
|---|---|---|
| lowest erasing code / trimmed code | 7 / 11 | 8 / 12 |
| cells holding 1 (two patterns) | 512 | 512 |
| erase time, worst pattern (ns) | 3.984 (all zeros) | 4.315 (all zeros) |
| droop, checkerboard / all zeros (mV) | 28.5 / 59.1 | 20.0 / 50.2 |
| well bias (mV) | 322.9 | 367.5 |
| RAIL at code 15 (V) | -0.4443 | -0.5997 |
| RAIL's highest point after release (V) | +0.0757 | -0.0001 |
| run-ons of the settled state | 3 (codes 4, 11, 15) | 4 (codes 3, 7, 10, 15) |
| CPU (s) | 2025 | 2153 |

rail_limit is met at fs_cold by 0.3 mV only; the plan's budget (code 15 at
least 10 mV short of -0.6 V) is missed there. At ff_hot RAIL rises to
+76 mV after release, as the plates rise before the holder ties it.

The margin bench at ff_hot, -40 C (`signoff sim -j 2 signoff/gopzero.toml
margin --corner ff_hot --samples 6`, schematic, 2026-12-24) gave 98.1,
67.5, 84.2, 49.7, 94.3 and 106.4 mV at 1.08 V and 89.4, 57.0, 75.1 and
42.1 mV at 1.32 V for seeds 1 to 4; seeds 2 (1.08 V), 5 and 6 (1.32 V)
first stopped on the settled state. Run again after the fixes above, seed
2 gave 67.5 mV and seed 5 84.1 mV; seed 6 ran out of the bench's time
before the retry was dropped. With the margin drivers of section 21 (their
own .op first) the six seeds at 1.32 V (`signoff sim -j 3
signoff/gopzero.toml margin --corner ff_hot --samples 6 --at temp=-40 --at
vdd=1.32`, 2026-12-25) gave 89.4, 57.0, 75.1, 42.1, 84.1 and 97.4 mV with
no settle run.

## 21. The whole run of this step, and its time

The whole CI on a clean clone of commit f71c199 (`HOME=$(mktemp -d) CI=true
bash .ci/run`, 2026-12-25, 8 cores) took 158.4 minutes of wall time and
1,135 CPU-minutes (1,128.5 user, 6.5 system), past CI's 120 minutes, and
ended SIGNOFF FAIL: function_corners (sf_cold) and vk_startup (fs_cold)
gave no value and were not on the pending list. pytest passed (73 and the
back-to-back case as its listed miss, 11.0 minutes). The figures it gave are
in the table below (schematic).

| Bench, corner | Figure |
|---|---|
| macro, tt / ss_cold / ff_hot / fs_cold | 1024 bits each: function_typical met, and function_corners at four corners |
| macro, sf_cold | the inverse read 512 of 512; the checkerboard run stopped on a too small timestep at 350.6 ns (node clk, gear integration) as the tamper edge came, and its run again with trapezoidal integration was stopped by the bench's 90 minutes; that deck run alone with trapezoidal integration (`ngspice -b` on it, 2026-12-25) read 512 of 512 in 1,516 s of CPU |
| erase, every corner | 512 cells at 1; 3.98 to 7.26 ns; RAIL at code 15 -0.444 (ff_hot) to -0.5997 V (fs_cold) |
| margin, 280 seeded runs | lowest 42.5 mV (ff_hot, 37 seeds), 42.8 (fs_cold, 40), 59.4 (sf_cold, 39), 62.9 (ss_cold, 37), 65.7 (tt, 39); at 1.32 V 45.9 (ss_cold, 37) and 49.0 (sf_cold, 39) |
| erase at 1.32 V, -40 C | ss_cold 512 cells, 5.21 ns; sf_cold 512 cells, 4.21 ns: erase_holds_one_high_supply met |
| erase_energy, tt | 19.16 pJ |
| vkloop | 15.3 deg at ff_hot standby; boosted 33.5 deg at tt and 34.8 deg at sf_cold (64.8 and 63.1 in section 18's runs; the cause of the change was not traced); 46.0 to 77.0 elsewhere |
| vkstart, fs_cold | stopped on a too small timestep at 39 us (node vdd); started at the other four corners |
| leak, ff_hot | did not end within the bench's 30 minutes |
| read | read_access 0.513 ns at ss_cold; read_access_mismatch: sf_cold, -40 C, seed 20 stopped in ngspice |
| margin, runs without a value | ss_cold seed 16: rejected by the trim (its seeded drivers need a code past 11), holds 0; ff_hot seed 40: no settled state (the kick block's .op gives VREF 0.996 V, and 6 ms on VREF is 0.594 V, VK 0.790 V); six more stopped on the settled state |

The six margin runs that stopped on the settled state were run again with
the benches of the final commit (benches/margin.py in each run's folder with
its own header and netlist, 2026-12-25): 85.3 to 102.3 mV, 39 to 53 s of CPU
each; sf_cold seed 23 at 1.32 V gave 88.0 mV. ff_hot seed 40 still stops.
An .op led from the run-on that itself stops in ngspice (sf_cold seed 23 in
the whole run) now counts as falling back, and the longer run-on follows;
a drivers' .op that stops in ngspice is followed by the led run.

**What the run cost.** The per-bench shares are taken from the run folders'
file times as in section 15 (wall time summed over each bench's folders
while every core was busy, so shares of the machine rather than CPU
seconds): macro 374.8 minutes (five folders, longest 81.1), margin 496.2
(280 folders, longest 9.4), erase 130.9 (seven folders, longest 42.2),
leak 18.8, read, snm, vkloop and vkstart under 4 each. Three causes:

- The margin bench ran the kick block's .op twice and the drivers twice a
  seed (about 100 s of its 150 s). Fix: the drivers take their own .op and
  are led by the settled kick block only where a code starts off its plate
  level (benches/margin.py). Seed 1 and 2 at tt gave the same margins as
  before (122.9 and 91.0 mV) with no settle run, in 73 and 86 s of wall time
  on a quieter machine; ss_cold seed 32 took 39 s of CPU.
- The erase bench's trim search ran seven whole-macro runs in two rounds.
  Fix: bisection, four runs in a row (five where only code 15 erases);
  at ff_hot it found code 7 again in 488 s of CPU (`python3` on
  erase.trim_search under spicerun.standalone, 2026-12-25); pytest checks
  the search against known thresholds.
- A whole-macro run takes about 25 CPU-minutes alone (1,506 s at tt,
  below), ten in a whole run, and one that stops on a too small timestep
  starts again from 0 ns with trapezoidal integration. Not mended: the macro bench stays the largest part of CI.

KLU as ngspice's solver was tried on one 85 ns erase run (tt, code 13):
128.6 s of CPU against 157.8 s, with one cell's flip moved in time; the
kit's own .spiceinit warns that KLU does not yet work for every simulation,
so it was not taken.

One whole-macro run alone on a quiet machine (the checkerboard deck of the
whole run at tt, `ngspice -b` on it, 2026-12-25) took 1,506 s of CPU with
gear integration and 1,227 s with trapezoidal integration, both reading
512 of 512 bits; the sf_cold deck, which stops under gear, ran through with
trapezoidal integration in 1,516 s. Trapezoidal integration for every macro
run would save about a fifth of the macro bench and its restarts, but it
was not run at the other corners, so the benches keep gear with the
trapezoidal retry.

Failures of this run not mended, with what is known of each:

- **vk_startup at fs_cold.** The 4 ms start-up run of benches/vkstart.sp
  stops on a too small timestep at 39 us (node vdd, supply near 0.45 V),
  shown by the whole run and again by `signoff sim signoff/gopzero.toml
  vkstart --corner fs_cold` (2026-12-25); with trapezoidal integration it
  stops at 23 us. Section 18's run of the same corner started at 1446 us;
  what changed since was not traced. Cause not found; pending.
- **The macro at sf_cold.** The checkerboard run stops under gear at
  350.6 ns (node clk) as the tamper edge arrives; the retry from 0 ns with
  trapezoidal integration does not fit the bench's 90 minutes in a busy
  whole run. Cause of the stop not found; pending with the 1024 bits the
  deck reads when run alone.
- **Two margin seeds.** ss_cold seed 16: its seeded kick drivers need a
  code past 11 at the trim point, so the part is rejected and the cell is
  not erased at the trimmed code; ff_hot seed 40: the kick block's .op lands
  at VREF 0.996 V and 6 ms on is still moving. Neither is mended; pending.

## 22. CI cost cut, and the stiff events found

The whole CI of the last step (commit b71d44c) passed in 6,544 s, 109
minutes, against the 75 minutes the limits allow on 8 cores. The changes
below were each measured on one run before and after (schematic, this
machine, 2026-12-25, other runs on the machine at the same time unless said).

**Margin bench: the row's drivers at the trimmed code alone.** A seed ran the
kick and well drivers at codes 0 and 15 twice, at the trim point and at the
row's point, and the .op of each run spent about 3 of its 4 s in gmin
stepping that fails before source stepping finds the point. Now the trim
point runs codes 0 and 15 (the depth line that picks the code), and the row
runs only the trimmed code itself, so the cell is driven by that code's own
waveforms and its depth is measured, not taken from the line. The first try
of each drivers' deck goes straight to source stepping (`.option
gminsteps=0`); where its point is not settled, the led run follows as before.

| Seed (ci4 run folders, present benches) | margin before / after (mV) | CPU before / after (s) |
|---|---|---|
| tt, -40 C, seed 1 | 122.9 / 122.8 | 42.8 / 23.1 |
| ff_hot, -40 C, seed 3 | 84.2 / 84.8 | - / 29.0 |
| fs_cold, -40 C, seed 5 | 94.2 / 94.4 | - / 25.2 |
| ff_hot, -40 C, seed 6 | 106.4 / 106.0 | - / 29.0 |
| fs_cold, -40 C, seed 40 | 100.8 / 101.1 | - / 57.7 (row led) |

Fourteen more seeds over the seven points (two each) gave the same margins
to 0.1 mV with and without source stepping first: 26.0 s of CPU a seed with
it (one seed, sf_cold seed 20 at 1.32 V, fell to the led run) and 29.3 s
without. The kick block's .op over the 60-point grid of section 20 with
source stepping alone lands on the false point at 19 points against 8 with
gmin stepping, in 264 s against 670 s of wall time; settle.py keeps gmin
stepping, since a false point costs it a 3 ms run-on. ss_cold seed 16 is
still rejected by the trim and ff_hot seed 40 still has no settled state.

**The 1.32 V rows run inside the 1.08 V runs.** erase_margin_high_supply and
erase_holds_one_high_supply held the code trimmed at 27 C and 1.08 V at
1.32 V and -40 C on ss and sf parts, each a point of its own, so the trim
search (four or five whole-macro runs) and the trim point's drivers ran
twice. The erase bench at ss_cold and sf_cold now erases the four patterns
at 1.32 V as well with the code it trimmed (cells_one_high_supply), and the
margin bench on ss and sf parts at -40 C runs the row once more at 1.32 V
with the same seed, trim and code (margin_high_supply_mv). The two project
rows read those figures; their limits, samples and corners are unchanged.
ss_cold seed 3 gave 92.4 mV at 1.32 V as before and sf_cold seed 6 85.1 mV
against 85.7 mV (the depth measured at the code rather than from the line),
in 36 s of CPU a seed for both supplies against about 52 s apart.

**Leak bench.** The .op of the two array copies did not end within the
bench's 30 minutes at ff_hot (gmin stepping). With source stepping alone
(`.option gminsteps=0` in benches/leak.sp) it ends in about 5 minutes:
standby 2,792.5 nA (all zeros; all ones 1,957.6 nA) with the plate
reference settled in both copies (VREF 0.627 V, VK 0.615 V, the levels of
the reference's own .op at ff, 125 C, 1.32 V), `signoff sim
signoff/gopzero.toml leak --corner ff_hot`. The row stays missed (600 nA);
the figure is now measured.

**Start-up: the fast events inside the ramp.** `save all` runs of the
start-up deck found two events that switch within nanoseconds while the
integrator takes 0.5 to 2 us steps: at fs_cold the reference's boost chain
(X, BN0, BOOSTN, BOOST) as VDD passes about 0.5 V, BOOST slewing 30 mV/ns
at 40.65 us; at sf_cold the ready detector's timer node Z crossing its
inverter (XMI1, XMI2) at full supply, at 152.9 us. Taken from the last step
before either, Newton converged at no smaller step. The table gives each
setting tried on the signoff deck of each corner (`ngspice -b` on it).

| Setting | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| gear, 2 us (the last step's bench) | started | started | started | started | stops 39.0 us |
| gear, 1 us | - | - | - | - | stops 39.7 us |
| gear, 0.5 us | started 1988.6 us | started 1728.7 | started 2456.2 | stops 152.9 us | started 2012.7 |
| trap, 2 us | stops 37.6 us | started | started | stops 152.9 us | stops 23.3 us |
| trap, 0.5 us | started 1988.1 us | started 1728.4 | started 2455.9 | started 2701.1 | started 2012.6 |

At sf_cold with gear and 0.5 us, an rshunt of 1e15 in place of 1e12 also
ran through (started 2815.5 us); dropping chgtol=1e-16 or a gmin of 1e-15
did not, nor did gmin 1e-15 or itl4 = 50 at fs_cold with 2 us.
vkstart.sp now runs trapezoidal integration with a 0.5 us limit, 53.6 to
61.7 s of CPU a corner. Why Newton fails at every step from those points
was not found.

**Macro bench under trapezoidal integration.** benches/macro.py runs its two
patterns under trapezoidal integration; a run that stops on a too small
timestep is run again under gear (spicerun.run now swaps whichever method
is in force). Each corner's bench alone (`python3` on benches/macro.py's
main under spicerun.standalone, four corners side by side on 8 cores):

| Corner | bits_correct | CPU, two patterns (s) |
|---|---|---|
| ss_cold | 1024 | 2,659 |
| ff_hot | 1024 | 2,986 (its settle ran on 3 ms) |
| sf_cold | 1024 | 2,701 |
| fs_cold | 1024 | 3,082 |

With tt (1,227 s for the checkerboard alone, section 21) every corner reads
1024, and the sf_cold checkerboard that stopped under gear runs through. The
erase bench keeps gear: one run of each pattern at tt moved by up to 0.09 ns
(erase time), 2.6 mV (rail at code 13) and 1.4 mV (rail at code 15, -0.5497
V under gear, -0.5483 V under trap), and rail_limit held at fs_cold by
0.3 mV in the last whole run, for 5 to 10 % less CPU.

| tt, one run | erase time (ns) | RAIL lowest (V) | well bias (mV) | CPU (s) |
|---|---|---|---|---|
| checkerboard, code 13, gear / trap | 4.889 / 4.976 | -0.4902 / -0.4879 | 289.3 / 293.5 | 104 / 98 |
| all zeros, code 13, gear / trap | 4.979 / 4.987 | -0.4844 / -0.4818 | 303.3 / 301.1 | 110 / 99 |
| all ones, code 15, gear / trap | - | -0.5497 / -0.5483 | 313.6 / 313.6 | 96 / 91 |

**The stop at sf_cold under gear, seen.** The checkerboard deck of the last
whole run with every node saved from 348 ns (`ngspice -b`, 1,093 s of CPU)
stopped at 350.647 ns as before. Its last steps sit at the 0.1 ns limit
while the plates fall at 1.8 V/ns, the holder's KD rises at 2.9 V/ns, RAIL
reaches -0.577 V and the first row's cells flip; ngspice names clk, which
sits at 18 nV with the clock stopped. The data lines DL/DLB and a few
stack nodes of the control's flops float 0.2 V above VDD at that time.
Which device stops Newton was not found; under trapezoidal integration the
same run goes through.

**Loop margin in boost: traced.** The boosted phase margin at tt was 64.8
deg in section 18's runs and 33.5 deg in the whole run of commit f71c199.
vkloop at tt on commit a81fc72 gives 67.2 deg and on f088f6a 64.8 deg; the
present regulator with the earlier bank (kick_bank, kick_plate and
kick_holder of f088f6a) gives 64.8 deg again (`signoff sim
signoff/gopzero.toml vkloop --corner tt` on each, 2026-12-25). The fall
comes with the 52 pF bank, whose plates load VK in boost: the boosted
crossover moves from 12.2 to 7.6 MHz and the margin to 33.5 deg.

The boosted loop's Miller capacitor CC (8x8 um, switched onto Y in boost)
was resized in a copy of the schematic and vkloop run at every corner
(`signoff sim signoff/gopzero.toml vkloop`, 2026-12-25). Boosted margin in
degrees (standby unchanged):

| CC | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| 16x16 um | 32.6 | 90.5 | 36.7 | 40.6 | 45.7 |
| 12x12 um | 31.5 | 90.3 | 39.3 | 36.5 | 44.0 |
| 8x8 um (as built) | 33.5 | 89.8 | 46.4 | 34.8 | 46.0 |
| 5x5 um | 39.5 | 88.2 | 57.4 | 37.5 | 51.7 |
| 4x4 um | 43.0 | 86.7 | 62.3 | 39.9 | 54.3 |
| 2x2 um | 52.2 | 78.0 | 72.4 | 47.3 | 58.4 |
| 1x1 um | 56.6 | 72.3 | 75.9 | 51.3 | 59.2 |

With the 52 pF bank the boosted loop is set by the load: a larger CC lowers
the crossover into the bank's own phase dip, and almost none (2x2 um)
brings every corner past 45 deg. Not taken in this step: the change moves
the plates' recharge after each kick, which the erase, macro and mode runs
would have to show again, and the row stays missed in standby at ff_hot
either way. There the loop has 57.7 dB at DC, its first pole near 400 Hz
and its second near 50 kHz, and crosses over at 122 kHz with 15.3 deg.
The row stays pending.

**read_access_mismatch, sf_cold -40 C seed 20.** Every node of the .op is
NaN from the first iteration, before any stepping, and the run stops after
gmin and source stepping (3.3 CPU-minutes). With the mismatch switched off
(mm_ok=0) on every device the .op converges; with it left on only on the
column's devices, or only on the bench's pin drivers, it converges; with it
left on only on the devices of the ctrl and dffr subcircuits, or only on
those of inv, nand2, nand3 and inv2l, every node is NaN again (source
stepping alone in these runs). No single device was found. Pending.

**make test.** pytest (its back-to-back case alone runs about 0.7 us of the
whole macro) held a few cores for several minutes while the others stood
idle before signoff began; the Makefile now runs pytest and signoff side by
side (`make -j2 --output-sync=target`), each one's output printed whole.

**Whole CI of commit db29054** (clean clone, `HOME=$(mktemp -d) CI=true bash
.ci/run`, 2026-12-25, 8 cores, nothing else running): 3,658 s (61.0 minutes)
of wall time and 476.6 CPU-minutes (472.8 user, 3.8 system); pytest 23.7
minutes beside signoff, the spec check 3,640 s. SIGNOFF OPEN: every failing
row stands in signoff/pending. function_corners read 1024 bits at all five
corners (no run fell back to gear) and vk_startup started at all five, so
both rows came off the pending list. The run folders' wall times, summed
over each bench's folders (signoff reports no CPU per bench; macro folders
run two ngspice processes at once and erase folders up to nine):

| Bench | Run folders | Wall time summed (min) | Longest folder (min) |
|---|---|---|---|
| macro | 5 | 228.8 | 47.9 |
| erase | 5 | 112.4 | 30.3 |
| margin | 200 | 101.3 | 1.7 |
| read | 91 | 26.9 | 1.2 |
| vkstart | 5 | 4.4 | 0.9 |
| leak | 1 | 3.9 | 3.9 |
| snm | 400 | 3.0 | 0.0 |
| kickleak | 5 | 0.9 | 0.2 |
| vkloop | 5 | 0.7 | 0.2 |

**What that run showed wrong in the margin bench.** ss_cold seed 40 gave
5.9 mV and sf_cold seed 40 35.4 mV (24.3 mV at 1.32 V), against 120.7 and
116.9 mV in the run of commit f71c199, and ff_hot seed 20 150.6 mV. Their
drivers' first .op (source stepping) had landed on false points that the
test of section 20 let through, since it asked only for VREF above 0.5 V and
VK within 4 % of it: VREF 0.626 V at -40 C (ss_cold seed 40's row, a
shallow kick), 0.843 V at 27 C (sf_cold seed 40's trim point, a deep depth
line that chose code 11) and 0.92 V at -40 C (ff_hot seed 20's row, a deep
kick and an optimistic margin). Over the 686 drivers' runs of that run the
start VREF lay within -4 % and +6 % of a line in temperature (0.758 V at
-40 C, 0.615 V at 125 C) except at these and the points the old test already
caught, which sat 16 % or more off it. Fix: settle.settled asks for VREF
within 8 % of that line (benches/settle.py, pytest cases on both false
points). ss_cold seed 40 gives 120.7 mV again and ff_hot seed 20 56.0 mV;
sf_cold seed 40 and ff_hot seed 14 now end without a settled state (from
VREF 0.843 V at 27 C, 6 ms on brings VREF to 0.664 V with VK still at
0.92 V, the bank discharging through the current-limited sink), where the
old test took false points (ff_hot seed 14 had given 117.9 mV from VREF
0.83 V at -40 C). The accepted states of the macro, erase and mode runs
(VREF 0.704 to 0.717 V at 27 C, 0.754 to 0.764 V at -40 C, 0.627 V at
125 C) all lie inside the band.

**Whole CI of commit 3f38e9b, the final run of this step** (clean clone,
`HOME=$(mktemp -d) CI=true bash .ci/run`, 2026-12-25, 8 cores, nothing else
running): 3,501 s (58.3 minutes) of wall time and 460.8 CPU-minutes (457.1
user, 3.7 system); pytest (89 passed, the back-to-back case as its listed
miss) 23.2 minutes beside signoff, the spec check 3,482 s, the planted fault
11 s. SIGNOFF OPEN, every failing row on the pending list. That is inside
the 75 minutes on 8 cores and 1.9 times the 240 CPU-minutes aimed at; on 2
cores it would take about 230 minutes, past CI's 120. The run folders' wall
times summed over each bench (signoff reports no CPU per bench):

| Bench | Run folders | Wall time summed (min) | Longest folder (min) | CPU of one run alone |
|---|---|---|---|---|
| macro | 5 | 213.0 | 44.9 | 1,227 s a pattern at tt; 2,659-3,082 s a corner, two patterns |
| erase | 5 | 103.4 | 28.1 | 96-110 s an 85 ns run at tt (gear); 9 to 14 runs a corner |
| margin | 200 | 105.0 | 2.4 | 22-30 s a seed, 36 s with the 1.32 V run, 50-145 s with a settle run |
| read | 91 | 27.3 | 1.2 | 21-30 s a run (section 15) |
| vkstart | 5 | 4.0 | 0.9 | 54-62 s a corner |
| leak | 1 | 3.7 | 3.7 | about 3 minutes at ff_hot |
| snm | 400 | 3.0 | 0.0 | |
| kickleak | 5 | 0.8 | 0.2 | 7 s a corner (section 15) |
| vkloop | 5 | 0.7 | 0.2 | 6-12 s a corner (section 18) |

Macro folders run two ngspice processes at once and erase folders up to
nine, so their summed wall time is less than their CPU. The whole-macro
runs of the macro and erase benches and of pytest's mode cases are still
most of the CPU; the next levers are fewer devices in the erase runs (the
read periphery) and the 0.1 ns step limit, which binds in the quiet half of
each 5 ns cycle (about a fifth of a macro run's time points).

The figures of this run (schematic):

| Row | Figure |
|---|---|
| function_typical, function_corners | 1024 bits at all five corners |
| erase_time | 3.98 (ff_hot) to 7.26 ns (ss_cold) |
| erase_holds_one, erase_holds_one_high_supply | 512 at every corner; 512 at 1.32 V on ss_cold and sf_cold |
| well_fbb | 266.9 to 367.5 mV (fs_cold) |
| rail_limit | -0.5997 V (fs_cold) to -0.4443 V (ff_hot) |
| erase_energy | 19.16 pJ at tt |
| erase_margin | lowest 41.8 mV (ff_hot, 38 seeds), 43.0 (fs_cold, 40), 59.5 (sf_cold, 39), 62.9 (ss_cold, 39), 65.7 (tt, 40), seed 7 lowest at each; no value for ff_hot seeds 14 and 40 and sf_cold seed 40 (no settled state) and ss_cold seed 16 (rejected by the trim) |
| erase_margin_holds | every finished run holds 1 but ss_cold seed 16 |
| erase_margin_high_supply | lowest 45.9 mV (ss_cold, 39 seeds) and 48.1 (sf_cold, 39) |
| read_access, read_rail_bounce, kick_rail_leak | 0.513 ns (ss_cold, -40 C); 8.85 mV; 5.14 nA |
| read_access_mismatch | sf_cold -40 C seed 20 gives no value (NaN .op); the other 79 within 4 ns |
| hold_snm | 184.2 mV at ff_hot, 125 C |
| standby_leakage | 2,792.5 nA at ff_hot |
| vk_loop_stability | 15.3 deg at ff_hot (standby) |
| vk_startup | started at all five corners |

## 23. Mode changes at every corner, the hold margin, and the seeds without a value

**Mode changes at every corner.** tests/test_modes.py ran at the four
corners other than tt on the macro of commit df8d392
(`GOPZERO_CORNER=C python3 -m pytest -n 2 -rA tests/test_modes.py` on a
clean clone, the four corners side by side on 8 cores, schematic,
2026-12-25, 26 to 28 minutes of wall time a corner). The results are given
in the table below, with the figures the cases print.

| Case | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|
| tamper mid-read | pass | pass | pass | pass |
| tamper mid-write | pass | pass | pass | pass |
| 1 ns glitch gives a whole erase | pass | pass | pass | pass |
| second edge during an erase extends it | pass | pass | pass | pass |
| second edge 1 ns after HOLDOFF falls (well bias) | pass (268.7 mV) | pass (302.9 mV) | pass (251.8 mV) | pass (331.3 mV) |
| second edge 3 ns after HOLDOFF falls (well bias) | pass (268.7 mV) | pass (302.9 mV) | pass (251.8 mV) | pass (331.4 mV) |
| no key on Q after release | pass | pass | pass | pass |
| release bump at code 15 (at most 50 mV) | pass (-0.1 mV) | **fail (75.7 mV)** | pass (-0.2 mV) | pass (-0.1 mV) |
| power-up, then an early tamper edge | **fail** | pass (ERASE falls 29.1 ns after the edge) | pass (45.6 ns) | pass (35.7 ns) |
| back-to-back tamper edges | listed miss (xfail) | listed miss | listed miss | listed miss |

- At ff_hot RAIL rises to +75.7 mV after release, the figure the erase
  bench gives for RAIL's highest point after release at that corner
  (section 20): the plates rise before the holder ties RAIL, and at ff,
  125 C, 1.32 V the holder turns on too late to absorb the plates' charge.
  The case stays a miss; R2-1 is met at the other corners.
- At ss_cold the macro powers up with ERASE, HOLDOFF and KICK high: KICK
  rises about 22 ns into the 20 ns supply ramp and stays high until 97 ns,
  before and through the tamper edge at 50 ns, so the edge finds an erase
  already running and extends it (ERASE falls 57.6 ns after the edge). The
  case counts KICK pulses that start after the edge and finds none. The
  erase sequencer's power-up state is left to the ramp at this corner, with
  no power-on reset; RAIL does not move in either erase, since V_K is not up
  within the first microsecond at any corner (RDY stays low). A defined
  power-up state is open (signoff/pending, modes.corners).
- The back-to-back case stays a listed miss at every corner, with the same
  cause as at tt (modes.back_to_back).

**The regulator's loop, mended.** At ff, 125 C the standby pass MPS carries
66 nA, 47 nA of it the bank's leakage, which raises its gm about a
hundredfold over 27 C while the OTA's tail (a copy of the core current)
grows about tenfold. The loop crossed over at 122 kHz, above the OTA's
output pole at Y (about 11 fF on 310 Mohm, near 45 kHz), with 15.3 deg. The
fix makes Y's high-frequency load follow the pass current: MRP (0.15/15, a
fiftieth of MPS) and, while boosted, MRB (0.15/0.3, about a hundredth of MP)
copy the pass current into a junction JZ, and CZ (40x40 um, 2.4 pF) couples
that node onto Y above a few kHz. The OTA's DC gain, and so VK, are
unchanged (VK within 0.5 mV of its former level at every corner). Standby
current at ff, 125 C, 1.32 V rises from 47.3 to 48.7 nA (`make block
B=kick_vref_ff`). The attempts, each run with the vkloop deck (standby /
boosted margin in degrees, schematic, 2026-12-25; the final row is
`signoff sim signoff/gopzero.toml vkloop --corner C`), are given in the
table below.

| Attempt | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| as built | 56.4 / 33.5 | 77.0 / 89.8 | 15.3 / 46.4 | 65.4 / 34.8 | 55.9 / 46.0 |
| resistor in MPS's source, rhigh 0.5/1600 | 58.2 / 33.7 | 77.2 / 92.1 | 52.6 / 45.9 | 66.2 / 35.3 | 56.7 / 46.3 |
| the same, 0.5/2400 | 59.2 / 33.7 | 77.3 / 92.2 | 77.2 / 45.9 | 66.7 / 35.3 | 57.2 / 46.3 |
| copy into an NMOS diode, CZ 20x20 um | 64.3-71.2 / 29.3-38.6 | - | 15.4-16.6 / 45.3-52.3 | - | - |
| copy (MRP 0.15/15) into the junction JZ, CZ 20x20 um | 70.0 / 34.3 | 75.7 / 82.9 | 70.8 / 46.0 | 77.4 / 37.0 | 65.7 / 47.1 |
| the same with MRB 0.15/0.3 | 69.9 / 63.6 | 75.7 / 80.9 | 70.6 / 67.7 | 77.3 / 60.4 | 65.6 / 70.4 |
| the same with CZ 40x40 um (built) | 70.1 / 68.1 | 75.7 / 91.8 | 82.4 / 71.3 | 77.8 / 73.5 | 65.7 / 79.8 |

- The source resistor restored the standby margin at 1.32 V but its drop
  moved the OTA's output level: VK fell 9.8 % under its target at ff,
  125 C, 1.08 V, where the pass ran out of headroom. Not kept.
- A diode-connected NMOS as the copy's load has no threshold at ff, 125 C,
  sat at 1 mV and gave 16 deg. The junction JZ gives YZ a conductance of
  I/Ut at every corner.
- CZ at 20x20 um left 34.3 deg at ff, 125 C, 1.32 V with every plate on VK
  (code 15), which set it at 40x40 um (60.2 deg there).
- With the copies, CC stays at 8x8 um; 2x2 um (section 22) is not needed,
  and in a kick deck it deepened VK's dip after the kick.
- Off the five corners the vkloop deck gives 60.2 to 90.1 deg standby and
  60.8 to 79.8 deg boosted (tt, ss, sf, fs and ff at 125 C, ff at -40 and
  27 C, code 15).

Costs: the start-up at ff_hot moves from 2456 to 2846 us (vkstart, under
its 3 ms), since VK follows VREF's ringing about 1 mV wider; and the block's
.op lands on the false point (section 20) at more points (ss at 1.08 V from
-40 to 27 C in the block bench, and tt at code 15 in settle.py), which
settle.py's run-on leaves at 19 to 60 s of CPU each.

**The plate reference's core relaxed with mismatch.** The three seeded
runs of the margin bench that gave no value in the whole run of commit
3f38e9b (ff_hot seeds 14 and 40, sf_cold seed 40) were run again alone
(benches/margin.py with signoff's header and the seed, schematic,
2026-12-25). Their kick block never settles: neither a 12 ms run-on nor a
power-up from VDD at 0 V (the way the part starts) reached a state inside
settle.py's band. A 30 ms power-up of ff seed 40 at 27 C, 1.08 V showed why:
the core is in a relaxation oscillation with a period of several
milliseconds, VREF swinging from 0.58 to 1.03 V, PG from 0.84 to 0.94 V and
NBI from 0.08 to 0.19 V, with Z high (start-up released).

The core amplifier compares RB, the negative-feedback branch (R1 and JB),
with EA, the positive one (JA). The kit's model gives R1 (rhigh 0.5/26000)
about 1.2 pF to substrate at each end, which puts a pole of 1 to 2 kHz on
RB, while EA, loaded only by JA, follows the core current at once. Above
that pole EA leads RB and the loop's net feedback turns positive. The
crossover scales with the amplifier's tail, a copy of the core current
through minimum NMOS: 112 Hz at ss_cold and 2 kHz at ff_hot, and the tail
copy's mismatch moves it by two to three times. With the loop broken at PG
the phase margin was 30 deg at ff, 27 C and 10 deg at ff_hot nominal, and
-19.7, -16.1 and +0.4 deg for the three seeds. Once unstable the core
relaxes in large swings, since the tail starves at low current.

Fix: CEA, 4 pF (cmim 52x52 um) from EA to VDD, makes EA the slower input.
With it the loop has 69.3 deg at tt, 82.1 at ss_cold, 35.3 at ff_hot, 71.8
at sf_cold, 80.1 at fs_cold and 58.6 at ff, 27 C, and the worst of seeds 1
to 8 at ff and sf, 27 and -40 C and ff, 125 C, 1.32 V is 28 deg (-2.3 deg
before: seeds 7 and 8 at ff, 125 C oscillated too). The three seeds settle
in 1.0 to 1.8 ms of a power-up (VREF / VK 0.7222 / 0.7210, 0.7110 / 0.7120
and 0.7753 / 0.7761 V), and 32 power-ups of seeds 1 to 8 at ff and sf, 27
and -40 C settle within 2 % in 0.53 to 2.39 ms. The settled levels are
those of section 18 to 0.1 mV, and the standby current is unchanged. The
attempts (standalone kick_vref deck, the same seeds' draws) are given in
the table below.

| Attempt | The three seeds | Core loop margin of the seeds (deg) | vkstart |
|---|---|---|---|
| none | oscillate | -19.7 / -16.1 / +0.4 | started at every corner |
| 0.5 pF from EA to VSS | oscillate | - | - |
| 1.5 pF from EA to VSS | two still ripple 7 and 20 mV | 12.9 / 15.9 / 27.3 | - |
| 3 to 4 pF from EA to VSS | settle; at low current EA lags after the power-up overshoot and the core creeps in a low-current state for up to 6.3 ms | 37.0 / 38.3 / 47.2 | - |
| 2 pF between EA and RB | worse | -24 / -20 / -4 | - |
| 30 Mohm in series with CPG alone | not mended | 7.4 / 10.8 / 26.8 | - |
| 4 pF EA to VDD and 11 Mohm in series with CPG | settle | 48.1 / 48.6 / 57.3 | ss_cold not started (VK 3 % high at 2514 us): the core starts 0.6 ms later cold |
| 4 pF EA to VDD (built) | settle in 1.0-1.8 ms | 35.5 / 36.7 / 48.9 | started at every corner with the regulator change above |

Cost: 52 x 52 um of MIM, and a VDD step now couples into EA through 4 pF,
which was not simulated. With this change alone, vkstart at ss_cold ended
with VK 2.2 % above VREF at 4 ms (not started), since VREF no longer dips
3.5 mV at 2.5 ms and VK falls only through the current-limited sink; with
the regulator change above as well, VK ends 1.9 % above VREF and the corner
starts (1634.8 us), inside the bench's 2 % by 0.1 %.

**Hold margin: a longer PL alone.** PL at 0.15/0.5 um was the first
candidate of the cell study (section 7) and was measured on its own in the
array for the first time. The single-cell study (`python3
study/cell_mismatch.py --cell study/candidates/bitcell_first.spice --sizes
pll=0.5 --seeds 40`, likewise pll=1.0, 74 s of wall time each), the snm
bench at ff_hot (`signoff sim -j 4 signoff/gopzero.toml snm --corner
ff_hot`, 27 s) and the erase bench at fs_cold, the corner of the highest
well bias (`signoff sim signoff/gopzero.toml erase --corner fs_cold`,
17-20 CPU-minutes), each on a copy with only PL's length changed in
xschem/bitcell.sch (schematic, 2026-12-25), gave the figures in the table
below.

| PL | hold_snm at ff_hot, 125 C (mV) | flip kick ss, -40 C, 1.32 V, nominal / worst (mV) | well_fbb at fs_cold (mV) | erase time at fs_cold (ns) | leakage a cell at 0, ff, 125 C (nA) |
|---|---|---|---|---|---|
| 0.15/0.13 (built) | 184.2 | 503 / 541 | 367.5 | 4.32 | 8.74 |
| 0.15/0.5 | 202.3 | 503 / 541 | **428.2** | 4.70 | 6.33 |
| 0.15/1.0 | 207.9 | 503 / 541 | **516.1** | 5.02 | 6.09 |

The longer PL meets hold_snm and leaves the flip kick where it was, but its
gate couples each flipping cell's falling QB into NWE, and at fs_cold the
well is pulled past the specification's 400 mV (61 and 149 mV more than
with the first cell). The stacked cell of section 7 failed the same way
(419.7 mV at tt). A smaller share capacitor in the well driver would take
back the coupled drop only by lowering the bias at the flip at every
corner, which the erase margin at ff_hot and fs_cold (41.8 and 43.0 mV)
cannot spare, and the well driver's diode clamp sits near 0.5 V at slow-p,
cold. With these three attempts (the stacked cell, PL 0.15/0.5 and PL
0.15/1.0) hold_snm stays pending at 184.2 mV with the first cell.

**The margin bench's drivers with the mended core.** With CEA in place the
three seeds were run again alone (as above, 2026-12-25): ff_hot seed 14
gave 87.7 mV (82 s of CPU) and sf_cold seed 40 117.9 mV, 105.6 mV at
1.32 V (163 s). ff_hot seed 40 settled (VREF 0.7222 V, VK 0.7211 V at 27 C)
but the drivers' .op led by that state's nodesets still fell to a false
point with VREF at 1.005 V and VK at 0.922 V, with source stepping and with
tight tolerances alike. benches/margin.py now runs each code of such a
drivers' run from its own settled state held as .ic through the .op: seed
40 then gave 99.0 mV (317 s of CPU). Twelve seeds at ff_hot (`signoff sim
-j 4 signoff/gopzero.toml margin --corner ff_hot --samples 12`) gave 41.8
to 105.8 mV, lowest at seed 7 as in the last whole run, with none falling
to that path.

A power-up of the kick block from VDD at 0 V was also tried as a last step
of benches/settle.py before the core was mended; it reached the same
oscillation as the run-on and was not kept.

**read_access_mismatch, sf_cold -40 C seed 20.** `show all` and `showmod
all` after the failed .op found every device's instance parameters (w, l,
delvto, factuo) and every model parameter finite; delvto lay within
-71 and +91 mV (3.3 sigma of a minimum device). The NaN arises in the first
load of the matrix, and which device gives it was not found. The run reads
when it starts from the stored states instead of an .op (`tran ... uic`):
0.403 ns with 270 mV of split at SAE (104 s of CPU with the failed .op). The
read bench now does so wherever its .op fails, and prints started_from_ic.
Its 20 seeds at sf_cold, -40 C (`signoff sim -j 4 signoff/gopzero.toml read
--corner sf_cold --samples 20 --at temp=-40`, 3.8 minutes of wall time)
read within 0.390 to 0.443 ns.

## 24. The final whole runs of this step

**Whole CI of commit 016493e, ended early at 78 minutes.** A clean clone
(`HOME=$(mktemp -d) CI=true bash .ci/run`, 2026-12-25, 8 cores, started
12:09 UTC) was ended early at 13:27, 78 minutes in, with the macro
bench's ss_cold, ff_hot and tt runs still going and 18 of the margin
bench's 200 folders begun. It gave no sign-off figures. What it showed:

- pytest took 41.4 minutes beside signoff (94 passed, the back-to-back case
  as its listed miss), against 23.2 in the run of commit 3f38e9b. Its long
  pole is test_back_to_back_tamper, 670 ns of the whole macro, 41 minutes of
  wall time on a loaded machine.
- Every process that needs the kick block's state at tt and code 15 (the
  macro bench at tt, and the first case of each pytest worker) went through
  the false point, the 3 ms run-on, a led .op that fell back again, the 6 ms
  run-on and a second led .op: 8 minutes of wall time before each run began.
- Two macro runs stopped under trapezoidal integration, each on a too small
  timestep at node cen: sf_cold's inverse checkerboard at 212.17 ns (after
  34 minutes of wall time) and fs_cold's at 496.41 ns. Each was run again
  from the start under gear (spicerun's retry), which put those corners'
  folders past 75 minutes on their own.

**The stop at node cen, seen.** The sf_cold deck of that run, with every
node saved from 200 ns (`ngspice -b`, 2026-12-25), stops at 212.172 ns as in
the whole run. CEN is held low by its pin driver from 17.6 to 337.5 ns, and
for the last 1.5 ns before the stop every step sits at the 0.1 ns limit
while CEN alternates in sign from step to step (+0.21, -0.15, +0.11, -0.07,
+0.05 mV) and the internal gate node of the driver's output NMOS (the
model's gate-resistance node) alternates about 1.08 V by +-0.17 mV: the
ringing of trapezoidal integration on a pole much faster than the step. The
pin driver gave both its inner node M and its output a pole of a few
picoseconds (the driver's on-resistance against the next gate alone), as it
had given its input node G a 0.3 ps pole before (section 9).

The fixes tried on the two stopped decks (`ngspice -b` on a copy of each,
only benches/pindrv.inc changed, 2026-12-25, four to six runs side by side):

| Pin driver | sf_cold inverse (586 ns) | fs_cold inverse (586 ns) |
|---|---|---|
| as built | stops 212.17 ns (cen) | stops 496.41 ns (cen) |
| 20 fF on the pin | runs through (29.5 CPU-minutes, partly on a loaded machine) | past 457 ns when ended early; the whole run below is its test |
| 200 ohm and 20 fF on the pin | stops 252.28 ns (xdclk.m, the clock driver's inner node) | ended early at 187 ns |
| 20 fF on the inner node M and on the pin | past 275 ns when ended early | past 236 ns when ended early |

The last row was taken first and run as a whole CI (clean clone of commit
f947b44, 2026-12-25, 13:52 UTC). pytest passed (98 and the listed miss, 37.3
minutes) and no macro run had fallen back to gear after 21 CPU-minutes
each, but the erase bench at ff_hot failed: its first trim run (checkerboard,
code 7, 27 C, 1.08 V) stopped on a too small timestep at 27.53 ns under gear
and at 27.55 ns under trapezoidal integration, both at xdclk.g, the clock
driver's gate node, at a clock edge. The run was ended early about 53
minutes in.
That deck with the driver of 20 fF on the pin alone, and with the driver
as built, ran through its 85 ns, as did the first trim deck of each other
corner with 20 fF on the pin alone (`ngspice -b`, about 2 minutes each).
With 20 fF on the pin as well as on its gate node (the wiring of the route
to the pin), into 3 fF at tt, 1.2 V, 27 C (one driver and a capacitor,
`ngspice -b`, 2026-12-25), the driver's 10-90 % edges slow from 24 to 89 ps
and its delay from 65 to 98 ps, against the 5 ns cycle of the benches' pin
sequences. That driver was committed (ec9e6e3) and run as a whole CI; what
that run showed follows.

**The led .op after a run-on.** At tt and code 15 the 3 ms run-on ends with
the reference settled (VREF 0.7126 V) but the regulator still slewing: VK
7.6 mV above VREF and the OTA's output Y at 1.12 V against 0.99 V settled
(the CZ copy on Y, section 23, slows it). An .op led by that end fell back to
the false point (VREF 0.381 V); led by the 6 ms end it converged. Tried on
the 3 ms end (`ngspice` through settle._operating_point, 2026-12-25):

| Nodesets | .op lands at |
|---|---|
| the 3 ms end as it is | false point, VREF 0.381 V |
| only VREF, VK and Z from the line in temperature | false point, VREF 0.392 V |
| the reference's own nodes only | false point, VREF 0.381 V |
| the 3 ms end, with Y and VK from the 6 ms end | settled, VREF 0.7104 V, VK 0.7094 V |
| the 3 ms end, VK's net at VREF, Y and its coupled nodes left free (built) | settled, VREF 0.7104 V, VK 0.7094 V |

settle.led() now builds the led .op's nodesets that way (pytest cases on a
known end state, a node off VK's net, and an end without VK). The state is
the one the 6 ms path reached, to 0.1 mV; settling tt at code 15 takes 93 s
of CPU against 161 s before (one process each, 2026-12-25).

**20 fF on the pins moves the start of every whole-macro run.** The whole
CI of commit ec9e6e3 (clean clone, 2026-12-25, started 14:47 UTC) failed:
pytest's test_release_bump_code15_high_supply gave +124.9 mV at tt against
50 mV (it passed in the run of commit f947b44 and in every earlier whole
run), and the erase bench at ff_hot erased nothing (cells_one -1, RAIL
-0.210 V at code 12 and +0.163 V after release) and at sf_cold, 1.32 V
left no cell at 1 (cells_one_high_supply 0). The release deck of the two
runs differs only in the pin driver. The macro runs start with uic from
stored cells and the settled kick block, and every pin and each driver's
inner nodes start at 0 V until the drivers charge them; with 20 fF on each
pin that start moves the kick block (RAIL -0.121 V at 0.5 ns against
-0.020 V), and at the tamper edge 20 ns later the kick reaches only
-0.311 V (-0.538 V in the f947b44 run), and RAIL rises to +124.9 mV after
release. The same deck with each pin, its driver's gate node and its inner
node started at the levels of its source (`.ic`, `ngspice -b`, 3.0
CPU-minutes, 2026-12-25) starts clean (RAIL +0.001 V at 0.5 ns), kicks to
-0.552 V and rises only 4.6 mV after release.

The driver as built before (gate node alone loaded) cannot stay either: the
sf_cold and fs_cold macro runs stop under trapezoidal integration at node
cen, and their gear retries start from the beginning: in the run of
commit 016493e sf_cold's folder had run 78 of the bench's 90 minutes when
the run ended, its gear run unfinished after 44. Both fixes are therefore built
together: the pin driver keeps 20 fF on the pin, and
benches/macro_pins.py (pin_ic, with pytest cases) starts every pin, its
driver's gate node and its inner node at the levels of its source in every
run that starts with uic (not in the power-up runs, which start from 0 V).
Checked on the cases that failed (the commit after 0e5f3c8, schematic,
2026-12-25): `signoff sim -j 4 signoff/gopzero.toml erase --corner ff_hot`
erases all 512 cells (trim code 11, 3.93 ns, RAIL -0.4508 V at code 15,
well bias 322.5 mV, RAIL +73.1 mV after release as in section 23);
`--corner sf_cold` erases 512 at 1.08 V and 512 at 1.32 V (trim code 14,
5.96 ns, RAIL -0.5875 V); test_release_bump_code15_high_supply at tt gives
5.8 mV (155 s) and test_tamper_mid_read passes (562 s). No whole run of this pair was made in this
step; the macro and mode runs at every corner are its open test
(signoff/pending, ci.time).

**CPU of the benches in the whole runs of this section.** signoff reports no
CPU per bench, so the cumulative CPU of every ngspice process was sampled
from /proc every 0.5 s during the runs of commits f947b44 and ec9e6e3 and
summed by run folder (processes shorter than the sampling step are missed;
pytest's own Python is not counted). Neither run finished, so these are
lower bounds for the benches that had not ended:

| Bench | f947b44, ended at about 53 min (CPU-min, processes) | ec9e6e3, ended at 65 min (CPU-min, processes) |
|---|---|---|
| macro | 215.7 (14), ten runs at about 21 CPU-minutes each, unfinished | 306.3 (17), ten runs at 29 to 31 CPU-minutes each, unfinished |
| erase | 129.8 (71), unfinished | 154.8 (104), four corners whole, fs_cold unfinished |
| pytest (its ngspice runs) | 63.1 (26), unfinished | 51.7 (25), whole (39.2 minutes of wall time) |
| margin | 0.2 (1) | 25.2 (805), 21 of 200 folders begun |

A macro run took 1,227 s of CPU alone at tt in the run of commit 3f38e9b
(section 21); in these runs, ten side by side with the erase bench and
pytest on 8 cores, each passed 29 CPU-minutes without ending. Whether the
reference's new nodes (section 23) or the load raised the CPU a run was not
measured. The whole CI of the present commit is expected past 75 minutes on
8 cores, and its CPU at about 600 CPU-minutes, 2.5 times the 240 aimed at
(signoff/pending, ci.time).

**The regulator's loop on the present commit.** `signoff sim -j 1
signoff/gopzero.toml vkloop --corner C` for each corner (commit 0e5f3c8,
schematic, 2026-12-25): standby / boosted phase margin 70.1 / 68.1 deg at
tt, 75.7 / 91.8 at ss_cold, 82.4 / 71.3 at ff_hot, 77.8 / 73.5 at sf_cold,
65.7 / 79.8 at fs_cold; vk_loop_stability is met at every corner (worst
65.7 deg, fs_cold standby) and leaves signoff/pending.

**The read bench's pins.** read.py's pin drivers are the same and now carry
20 fF on each pin; its ordinary runs take an .op, and the uic path that a
NaN .op falls back to (section 23) now starts the pins and their drivers at
their sources' levels as well (pin_ic). With the new driver, sf_cold, -40 C
seed 20's .op converged and read in 0.4116 ns with 302.9 mV of split
(`signoff sim -j 4 signoff/gopzero.toml read --corner sf_cold --samples 20
--at temp=-40`, schematic, 2026-12-25, beside a whole run), so the uic path
with the pins' start was not exercised.
In the same 20-seed run seed 8's .op failed instead (gmin and source
stepping), and its retry under trapezoidal integration (spicerun's method
swap, which comes before the uic fallback) had not ended when the bench's
10 minutes ran out, on a machine loaded by a whole run; read_access_mismatch
stays pending with that, and the other 19 seeds read within 4 ns.

## 25. CI time: solver, step and the mode cases

**Where a whole-macro run spends its CPU.** The first 60 ns of the macro
bench's checkerboard deck at ff_hot (the deck of the whole run of commit
22fe96d, stop shortened, `rusage all`, `ngspice -b`, 2026-12-25, four and
then three runs side by side on 8 cores) spend 84 % of their analysis time
in the matrix load, the evaluation of the 3,761 PSP transistors (2,219 NMOS
and 1,542 PMOS, 1,536 of them in the array), at about 30 ms an iteration
and 5.5 iterations a time point. The solver options tried on that deck:

| Options | CPU (s) | Time points | Iterations |
|---|---|---|---|
| trapezoidal, steps up to 0.1 ns (as built) | 183.9 | 1,040 | 4,912 |
| steps up to 0.5 ns | 160.2 | 757 | 4,199 |
| KLU | 157.8 | 1,040 | 4,911 |
| KLU, steps up to 0.5 ns | 136.5 | 757 | 4,199 |
| the same, vntol 1e-4, abstol 1e-10 | 129.0 | 762 | 4,181 |
| the same, vntol 1e-4, abstol 1e-9 | 126.1 | 753 | 4,098 |
| the same, vntol 1e-5, abstol 1e-11 | 132.9 | 770 | 4,269 |

On the erase bench's trim deck at tt (checkerboard, code 11, 27 C, 1.08 V,
gear, 85 ns, same date):

| Options | CPU (s) | Erase time (ns) | RAIL lowest (V) | Well bias (mV) |
|---|---|---|---|---|
| as built | 115.6 | 6.237 | -0.4452 | 275.2 |
| KLU | 102.2 | 6.237 | -0.4452 | 275.2 |
| KLU, steps up to 0.5 ns | 88.9 | 6.117 | -0.4487 | 268.7 |

**KLU and the longer step, tried in a whole run and taken out.** Commit
ed17bfa gave every whole-macro run KLU and the macro bench steps of up to
0.5 ns, and was run as a whole CI (clean clone, 2026-12-25, started 19:11
UTC, with the tt mode cases beside it). It was ended at about 40 minutes:
four of the ten macro runs had stopped under trapezoidal integration on a
too small timestep (ss_cold checkerboard at 111.1 ns and inverse at
321.3 ns, tt inverse at 281.7 ns, all at xdclk.m; ff_hot inverse at
346.4 ns at a0), and their gear retries stopped within 12 ns (ss_cold at
tamper, tt at d0). In the erase bench, six gear runs stopped at the kick
(tt code 13, checkerboard at 24.83 ns on clk and all zeros at 50.53 ns on
a0; ss_cold code 15 at 27.24 ns on clk and xdclk.g), and tt's all-zeros
retry under trapezoidal integration stopped as well. Both changes were
taken out.

**The stops at the kick, mended.** Without KLU the same erase decks stop at
the same points under gear (ss_cold checkerboard code 15 at 27.24 ns,
xdclk.g; tt all zeros code 13 at 50.53 ns, a0), as the erase runs of commit
016493e stopped at ff_hot and tt (section 24), so the stops are not KLU's.
The times are the same for the checkerboard and its inverse to five digits,
so the event is the kick, not a cell, and the nodes named are pins held at
0 V, where Newton's test asks for 1 uV. With vntol 1e-4 (0.1 mV) both
decks run through (`ngspice -b` on copies, 2026-12-25):

| Deck, options | Result | Erase time (ns) | RAIL lowest (V) | Well bias (mV) |
|---|---|---|---|---|
| ss_cold checkerboard code 15, gear | stops 27.24 ns | | | |
| the same, vntol 1e-5 | stops 27.24 ns | | | |
| the same, vntol 1e-4 | 256 at 1, 133 s | 7.302 | -0.5829 | 268.6 |
| tt all zeros code 13, gear | stops 50.53 ns | | | |
| the same, vntol 1e-5 | 256 at 1, 136 s | 5.033 | -0.4864 | 296.3 |
| the same, vntol 1e-4 | 256 at 1, 136 s | 5.043 | -0.4864 | 296.3 |
| the same, trapezoidal | 256 at 1, 123 s | 5.043 | -0.4837 | 297.6 |

Every whole-macro run (macro, erase and the mode cases) now takes vntol
1e-4 (benches/macro_pins.py); the other benches keep the default.

**Stops at the kick that vntol leaves.** The whole CI of commit 7739621
(clean clone, 2026-12-25, started 20:05 UTC) was ended at about 68 minutes,
because its erase bench had failed at ss_cold: the checkerboard at code 15,
1.32 V stopped at 25.10 ns under gear (xdclk.g) and at 25.16 ns under
trapezoidal integration (clk). In the same run tt's code-13 checkerboard and
inverse and ff_hot's code-7 trim run stopped under gear and ran through
under trapezoidal integration, and two macro runs stopped under
trapezoidal integration (ss_cold inverse at 352.2 ns, the kick, on clk;
sf_cold inverse at 307.3 ns on xtop.xctrl.en) after about 20 CPU-minutes
each and began again under gear; the ten macro runs had each passed 28
CPU-minutes when the run was ended. A deck of that run to 24.84 ns with
every node saved shows the holder's delayed-kick nodes KD and KDB moving
0.37 and 0.64 V in one 0.1 ns step at the point where the full run stops.
Options tried on the two decks that stopped (`ngspice -b` on copies,
2026-12-25, up to ten side by side):

| Option added | ss_cold checkerboard code 15, 1.32 V (CPU, erase time, RAIL) | tt checkerboard code 13 |
|---|---|---|
| none (gear, 0.1 ns, vntol 1e-4 as the run) | stops 25.10 ns | stops 24.83 ns |
| itl4=40 | stops 25.10 ns | stops 24.83 ns |
| gmin=1e-11 | stops 25.10 ns | stops 24.83 ns |
| maxord=1 | stops 25.12 ns | stops 24.76 ns |
| chgtol=1e-16 | runs through, 286 s, 5.199 ns, -0.5844 V | runs through, 264 s, 4.982 ns, -0.4904 V |
| trtol=1 | runs through, 216 s, 5.194 ns, -0.5856 V | runs through, 200 s, 4.975 ns, -0.4911 V |
| steps up to 0.05 ns, gear | runs through, 234 s, 5.176 ns, -0.5845 V | runs through, 223 s, 4.990 ns, -0.4905 V |
| steps up to 0.05 ns, trapezoidal | runs through, 222 s, 5.211 ns, -0.5839 V | runs through, 224 s, 4.999 ns, -0.4902 V |

The cause in the holder was not found. Every option that runs through
costs 1.5 to 2.2 times a run of about 130 s (every cell erased in each,
erase time and RAIL within 0.04 ns and 2 mV of one another), so only the
half step is kept, for runs that stop, behind a cheaper try. The whole CI
of commit 8907611 (clean clone, started 21:17 UTC), which ran a deck that
stopped under both methods a third time at half its largest step, showed
the macro runs' cost of that: its sf_cold and ss_cold inverse runs stopped
again under trapezoidal integration about 37 minutes in, and their runs at
0.05 ns began again from 0 ns. At about 1.7 times an ordinary run's 28
CPU-minutes, with each run getting about 0.6 of a core, they were not
expected to end within the bench's 90 minutes, and that run was ended at
about 48 minutes without a verdict. The stops depend on
the sequence of time points: with the print step at 0.04 ns in place of
0.05 ns (the first step and the breakpoint steps move) the stopped decks
run through at the cost of an ordinary run (`ngspice -b` on copies,
2026-12-25): ss_cold code 15, 1.32 V in 154 s under gear and 139 s under
trapezoidal integration, tt code 13 in 147 s under gear, three runs side by
side with the whole run. spicerun.run now runs a deck that stopped under
both methods again with its first method and 0.8 times its print step,
and last at half its largest step; the macro bench's runs leave out the
other method (pytest cases with a stand-in for ngspice).

**The mode cases leave CI's pytest run.** The ten whole-macro cases of
tests/test_modes.py took about 60 CPU-minutes of ngspice at tt in the
whole runs of section 24, and pytest's wall time (39 to 41 minutes) was set
by the back-to-back case alone. They are now marked `macro` and left out
of pytest's default run; `make modes` runs them at every corner (`make modes
CORNERS=tt` at one) as a sweep outside CI, as the crossings are. At tt on
commit ed17bfa (KLU, before vntol; pytest -m macro with 3 workers beside
the whole run above, 2026-12-25) nine cases passed and the back-to-back
case failed as its listed miss, in 46.1 minutes.

**The read bench's failed .op.** read.py now goes to its uic start at once
when the ordinary run fails (no method swap first), with 4 minutes for the
first try and 5 for the uic run. `signoff sim -j 3 signoff/gopzero.toml
read --corner sf_cold --samples 20 --at temp=-40` (the working tree of
commit ed17bfa, schematic, 2026-12-25): seed 8's .op failed (gmin and
source stepping) in 76 s and its uic run read in 0.4062 ns; the 20 seeds
read in 0.3933 to 0.4357 ns (row met at that corner and temperature).

**The whole CI of commit f9c8ab1.** A clean clone (`HOME=$(mktemp -d)
CI=true bash .ci/run`, 2026-12-25, 8 cores, started 22:04 UTC) was ended
without a report when this machine's session closed, after about 100
minutes: the macro, erase, margin, read, vkloop, vkstart and kickleak
benches had finished at every corner and sample, and leak and snm were
running. pytest passed in seconds (101 cases; the mode cases are left to
make modes). What the run showed (schematic; the figures are read from each
bench's command.log or run.log in the run folder):

| Bench | Seen |
|---|---|
| erase, tt | trim code 13, 512 cells, 5.043 ns, RAIL -0.5520 V at code 15, well 313.2 mV, 19.03 pJ; three gear runs stopped at the kick and ran through under trapezoidal integration |
| erase, ss_cold | trim code 15, 512 cells at 1.08 V and at 1.32 V, 7.422 ns, RAIL -0.5892 V, well 300.4 mV; the 1.32 V checkerboard stopped under both methods and ran through with the print step moved |
| erase, ff_hot | trim code 11, 512 cells, 4.005 ns, RAIL -0.4508 V, well 322.5 mV, RAIL +73.1 mV after release |
| erase, sf_cold | trim code 14, 512 cells at both supplies, 5.881 ns, RAIL -0.5876 V, well 266.8 mV |
| erase, fs_cold | trim code 12, 512 cells, 4.291 ns, RAIL -0.5973 V, well 367.4 mV |
| macro | 1024 bits at every corner: function_typical and function_corners met |
| macro, sf_cold and ss_cold | their inverse runs stopped under trapezoidal integration about 38 minutes in (as in the runs of commits 7739621 and 8907611), began again with the print step moved and read 512 of 512; those two corners took about 80 minutes of wall time |
| margin | all 200 seeded runs gave a value and held 1 (holds_one 1); lowest margin 66.1 mV at tt, 63.4 at ss_cold, 41.8 at ff_hot, 59.9 at sf_cold, 43.2 at fs_cold, seed 7 the lowest at each corner; at 1.32 V 47.7 mV at ss_cold and 49.6 at sf_cold (seed 7); ss_cold seed 16 trimmed to code 15 with 74.7 mV (60.5 at 1.32 V) |
| vkloop | phase margin 65.7 (fs_cold) to 75.7 deg (ss_cold), worse of standby and boosted |
| vkstart | started at every corner |
| kickleak | 5.14 nA at ff_hot, -0.82 to -0.69 nA at the other corners |
| read | all 91 runs (80 seeded) gave an access time by 92 minutes, the worst 0.551 ns; sf_cold, -40 C, seed 8 through the uic start; rail bounce 8.87 mV at ff_hot, 1.32 V |

Sampled from /proc as in section 24, the ngspice runs had used 696.0
CPU-minutes when the run was ended: macro 349.7 (10 runs of 27.6 to 34.9,
two of them the reruns with moved time points, and two stopped runs of
17.8 and 19.3 begun again), erase 159.4 (109 runs;
trim searches 8.5 to 11.6 a corner, retries under the other method or moved
time points 21.9 in all, the stopped first tries not counted), margin 125.7 (3,516 runs: the driver runs 118.2,
the single-cell bisections 7.4), read 41.9, vkstart 6.9, kickleak 1.5,
vkloop 1.1, and leak (9.3) and snm (0.5) unfinished. CI therefore stays
near 700 CPU-minutes with a wall time near 90 minutes on 8 cores, against
the 240 CPU-minutes aimed at and the 120 minutes CI allows
(signoff/pending, ci.time). A whole-macro run costs about 20 CPU-minutes
alone (commit 3f38e9b) and about 30 under a whole run's load; fewer or
cheaper whole-macro runs are the open step.

**The landing of commit bd23562** (f9c8ab1 with docs, pending, one test
file and a docstring changed) ran the project's CI on the CI machine in
5,760 s and ended SIGNOFF FAIL on one count only: signoff found nothing
failing under the pending rows erase_margin, erase_margin_holds and
erase_margin_high_supply, which the mended reference core (section 23) had
closed. Those three rows left signoff/pending (section 26).

## 26. The margin rows on the lumped bench, the seeded array, and the mode cases

**The margin rows on the lumped bench.** In the whole CI of commit
f9c8ab1 (section 25) all 200 seeded margin runs gave a value: ss_cold seed
16, rejected by the trim in the run of commit 3f38e9b, trims to code 15
with the mended reference core (section 23) and gives 74.7 mV (60.5 mV at
1.32 V). signoff found nothing failing under the rows erase_margin,
erase_margin_holds and erase_margin_high_supply in the landing of commit
bd23562 and asks for such rows to be removed, so they were. The bench
drives the seeded cell with the drivers' waveforms on a lumped load, without
the other cells' flip droop, with which erase_margin fails at sf (below,
and signoff/pending, margin.waveforms).

**The whole array with mismatch, all zeros erased at a code.**
study/seeded_erase.py runs the erase bench's all-zeros deck (benches/erase.py,
whole macro, 85 ns, tamper at 20 ns) with every device of the macro seeded
(the kit's mismatch sections, `.option seed=N`), at a corner's process and
passives, -40 C and 1.08 V (the margin rows' point), at a given code. Every
cell, the kick block and the well driver then carry the seed's mismatch, and
RAIL droops with the other cells' flips in the same run. The code is the
one the margin bench's trim gives at that corner in the whole run of commit
f9c8ab1 (ff 10 in 34 of 40 seeds, fs 11 in 28, tt 13 in 29, ss 15 in 39,
sf 14 in 38), and one and two codes below it. The seed numbers draw other
devices than the margin bench's seeds of the same number.

Without trtol, ff seed 7 at code 10 stopped at the kick under all four
tries of benches/spicerun.py (gear, trapezoidal, moved time points, half
the step; 24.9 to 25.5 ns, on pins and xdclk.g); the other seeds of that
first run were ended before they finished. With `.option trtol=1` in the
header (section 25) every run went through, ff seed 7 at code 10 after its
gear run stopped and seed 4 after its gear and trapezoidal runs stopped
(24.6 to 26.4 ns); every other run below went through at its first try.
Every run below has trtol=1. Commands
`python3 study/seeded_erase.py CORNER CODE -40 1.08 SEEDS --option trtol=1`
(working tree of commit bd23562 with study/seeded_erase.py added, the
script committed in b6169e6; schematic, 2026-12-26, up to 14 runs side by
side on 8 cores):

| Corner's process | Code | Seed | Cells not at 1 | Erase time (ns) | RAIL lowest (V) | Droop to the last flip (mV) |
|---|---|---|---|---|---|---|
| ff | 10 (trimmed) | 7 | 0 | 6.911 | -0.4435 | 21.3 |
| ff | 10 (trimmed) | 4 | 0 | 12.569 | -0.4401 | 23.5 |
| ff | 9 | 7 | 26 | none | -0.4214 | |
| ff | 9 | 4 | 40 | none | -0.4176 | |
| ff | 8 | 7 | 129 | none | -0.3982 | |
| ff | 8 | 4 | 146 | none | -0.3946 | |
| fs | 11 (trimmed) | 7 | 0 | 7.371 | -0.4733 | 12.0 |
| fs | 11 (trimmed) | 34 | 0 | 7.362 | -0.4727 | 12.6 |
| fs | 10 | 7 | 2 | none | -0.4503 | |
| fs | 10 | 1 | 8 | none | -0.4468 | |
| tt | 13 (trimmed) | 7 | 0 | 6.672 | -0.5207 | 12.3 |
| tt | 13 (trimmed) | 1 | 0 | 6.501 | -0.5236 | 12.4 |
| tt | 12 | 7 | 0 | 7.918 | -0.4980 | 17.3 |
| tt | 12 | 1 | 0 | 9.217 | -0.4935 | 19.7 |
| ss | 15 (trimmed) | 7 | 0 | 8.221 | -0.5768 | 12.1 |
| ss | 15 (trimmed) | 1 | 0 | 7.898 | -0.5823 | 12.4 |
| ss | 14 | 7 | 0 | 9.529 | -0.5531 | 16.1 |
| ss | 14 | 1 | 0 | 9.038 | -0.5571 | 14.7 |
| sf | 14 (trimmed) | 7 | 0 | 6.870 | -0.5466 | 19.0 |
| sf | 14 (trimmed) | 1 | 0 | 6.686 | -0.5497 | 19.2 |
| sf | 13 | 7 | 0 | 9.487 | -0.5238 | 24.5 |
| sf | 13 | 1 | 0 | 9.217 | -0.5253 | 23.1 |

What the table shows (schematic, two seeds of 256 cells at each point, so
it bounds no row over 40 seeds):

- At the margin bench's trimmed code every seeded array erased: all 256
  cells at 1 after release at every corner's process.
- At ff and fs, one code below it, 2 to 40 cells of 256 stay at 0: those
  cells need a kick within one step of the code (RAIL 22 mV shallower at
  ff, 23 mV at fs) of the trimmed one, droop included. Their margin is
  under about 22 mV, where the lumped bench gives at least 41.8 mV (ff) and
  43.2 mV (fs) over its 40 seeds. At tt, ss and sf every cell erased one
  code below as well (margin of one step or more, 23 to 25 mV of RAIL).
- The droop up to the last flip, 12 to 25 mV here, is the term the lumped
  bench leaves out, and it is of the size of the difference. The seeded
  erase times, up to 12.6 ns at ff seed 4 at the trimmed code, show cells
  that flip slowly near their threshold.
- The margin bench trims on a nominal single cell on the lumped load and
  lands one code below the erase bench's trim on the whole array's
  checkerboard at ff and fs (10 against 11, 11 against 12; section 25):
  the checkerboard's own droop at 27 C raises the array's lowest code. At
  the array's trim (11 at ff, 12 at fs) every cell of these seeds erases
  one code below as well (the rows at 10 and 11 above), so they keep at
  least one step, about 22 mV, with the droop; whether they keep 30 mV is
  not resolved by whole codes.

**erase_margin with the array's droop fails at sf.** The lumped bench
overstates the margin by about the flip droop, and at ff and fs, -40 C,
1.08 V, a part trimmed as the margin bench trims keeps less than 30 mV for
some of its cells. With the seeded cell driven by the whole schematic
array's RAIL, NWE, wordline and bitline waveforms of an all-zero erase at
-40 C, 1.08 V, the row fails at sf. There the array's checkerboard
erase-verify at 27 C, 1.08 V passes first at code 10, so the trimmed code
is 14. With the kick 30.0 mV shallower than the trimmed kick one seed of 40
stays at 0, and at 29.9 mV shallower all 40 flip and hold, so the margin is
just under the 30 mV limit. tt, ss, ff and fs keep 38.9 to 48.4 mV at the
same point (schematic runs of 2026-12-26 made outside the project; their decks and commands are not kept in it). Driving each seed's cell with its own seeded array's waveforms
(margin.waveforms) would cost one whole-macro erase run a seed: 3.7 to 7.7
CPU-minutes a run here, about 900 CPU-minutes for the 200 seeds, against
CI's 240 (ci.time). A deeper step or a larger bank against the droop (which
costs erase_energy and rail_limit headroom, fs_cold at -0.5973 V) are the
levers, and neither is spent. The 14 runs at tt, ss, sf and fs
code 10 took 70.2 CPU-minutes of ngspice (sampled from /proc); the 8 runs
before them (ff at codes 10, 9 and 8, fs at 11) were not sampled.

**Mode changes at every corner on the present macro.** `GOPZERO_CORNER=C
python3 -m pytest -q -n 3 -rA -m macro tests/test_modes.py` for the four
corners other than tt, side by side on 8 cores (a clean clone of commit
bd23562, whose netlists are those of f9c8ab1; schematic, 2026-12-26, 31 to
35 minutes of wall time a corner, 12 ngspice runs at a time, CPU not sampled; `make modes` runs the same cases one
corner after another with -n 8). tt ran on commit ed17bfa (section 25). The
results are given in the table below, with the figures the cases print.

| Case | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|
| tamper mid-read | pass | pass | pass | pass |
| tamper mid-write | pass | pass | pass | pass |
| 1 ns glitch gives a whole erase | pass | pass | pass | pass |
| second edge during an erase extends it | pass | pass | pass | pass |
| second edge 1 ns after HOLDOFF falls (well bias) | pass (268.8 mV) | pass (298.3 mV) | pass (251.0 mV) | pass (331.4 mV) |
| second edge 3 ns after HOLDOFF falls (well bias) | pass (268.8 mV) | pass (298.3 mV) | pass (251.0 mV) | pass (331.5 mV) |
| no key on Q after release | pass | pass | pass | pass |
| release bump at code 15, 1.32 V (at most 50 mV) | pass (-0.1 mV) | **fail (73.1 mV)** | pass (-0.2 mV) | pass (-0.1 mV) |
| power-up, then an early tamper edge | **fail** (no KICK pulse after the edge; ERASE falls 57.7 ns after it) | pass (ERASE falls 29.2 ns after the edge) | pass (45.6 ns) | pass (35.7 ns) |
| back-to-back tamper edges | listed miss (xfail) | listed miss | listed miss | listed miss |

The two failures are those of section 23, with the same causes: at ff_hot
the holder ties RAIL too late after the plates rise (the erase bench gives
the same 73.1 mV), and at ss_cold the erase sequencer powers up running,
with no power-on reset, so the edge extends an erase already under way.
Neither is mended in this step; both stay in signoff/pending
(modes.corners).

**The whole CI of commit b6169e6.** A clean clone (`HOME=$(mktemp -d)
CI=true bash .ci/run`, 2026-12-26, 8 cores, started 02:15 UTC, nothing else
running) took 95.1 minutes of wall time, 729.3 CPU-minutes of user time and
3.8 of system time, and ended SIGNOFF OPEN (exit 0): lock and faults
passed, spec passed 17 of 31 items and every other item is on
signoff/pending. Its transistor netlists and benches are those of commit
f9c8ab1, and the 316 run folders that both whole runs finished print the
same figures (erase, macro, margin, read, vkloop, vkstart, kickleak); leak
gives 2,794.1 nA at ff_hot (all ones 1,959.2 nA) and snm 184.2 mV at ff_hot,
125 C. pytest passed 105 cases in seconds. CPU of the ngspice runs, sampled
from /proc:

| Bench | Runs | CPU-minutes |
|---|---|---|
| macro | 19 | 353.3 |
| erase | 109 | 162.1 |
| margin | 3,539 | 127.0 |
| read | 92 | 42.7 |
| leak | 1 | 10.2 |
| vkstart | 5 | 7.1 |
| kickleak (with the planted fault's run) | 10 | 3.0 |
| vkloop | 5 | 1.2 |
| snm | 244 | 0.6 |
| all | 4,024 | 707.1 |

As in the run of commit f9c8ab1, the sf_cold and ss_cold inverse runs of the
macro bench stopped at the kick and ran again with moved time points. CI
stays at about 2.9 times the 240 CPU-minutes aimed at (ci.time).

**The stops at the kick come with the cells' flips.** The seeded deck of
the study above that stopped under all four tries without trtol=1 (ff,
-40 C, 1.08 V, seed 7, code 10, all zeros) was cut to 30 ns and run alone
with single changes (`ngspice -b` on copies in /work, 2026-12-26, five and
then four side by side). Every stop falls between 24.7 and 25.5 ns, at
the bottom of the kick and through the first flips (RAIL at -0.42 to
-0.44 V; cell r0c0's Q rises from 0 to 1.06 V between 24.9 and 25.3 ns,
so the earliest stops come before that cell moves); the node ngspice names
is a pin or a pin driver's node at 0 V.

| Change | Gear, 0.05 ns print step, 0.1 ns largest | Trapezoidal | Print step 0.04 ns | Largest step 0.05 ns | CPU (s), gear |
|---|---|---|---|---|---|
| none | stops 25.53 ns | stops (study) | stops (study) | stops (study) | 103.8 |
| vntol 1e-3 | stops 24.82 ns | | | | 96.1 |
| abstol 1e-10 | stops 24.77 ns | | | | 95.8 |
| 2 fF on the holder's KD and KDB | runs through, and to 85 ns | stops 24.86 ns | stops 24.68 ns | stops 24.97 ns | 79.1 (30 ns), 135.0 (85 ns) |
| 0.5 fF on KD and KDB | runs through | | | | 84.5 |

The capacitors on KD and KDB only move the time points: the 2 fF deck that
went through under gear stopped under the other three tries (the 0.5 fF
deck was run under gear only), so the holder's delayed-kick nodes are not
the cause that section 25 looked for there. The cause was not found; the
stops come while 256 latches are kicked toward their trip points together,
coupled through RAIL and NWE, which is a guess at a common factor, not a
shown one. trtol=1 (looser truncation error, about 1.5 times the cost)
carried every seeded run of the study through, with the retries above. No change was
made to the circuit or to the benches.

## 27. The rail at a tamper edge soon after power-up

**What failed.** A tamper edge shortly after power-up kicks RAIL far past
-0.6 V. The kick depth is V_K times a fixed capacitor ratio, and V_K rises
well above its settled level after a power-up: the plate reference's core
amplifier slews its 3 pF output (CPG) at nA, so the core current overshoots
while the 80 Mohm R1 and its 1.2 pF of body capacitance lag, VREF reaches
VDD for some tens of us, and the standby regulator follows VREF up through
its pass but can pull V_K down only through the sink's eight core copies
(a few nA on up to 40 pF of plates), so V_K stays high for milliseconds after
VREF has settled. The settled code-15 kick at fs_cold is 2.7 mV inside the
limit, so any V_K above its settled level there breaks it. rail_limit is
taken from a settled kick block, vk_startup checks only the end level, and
the mode case of a tamper edge after power-up fires 40 ns after the ramp,
before V_K has risen, so none of them showed it.

**The bench.** benches/powerup.py (project row rail_limit_powerup, min
-0.6 V) powers the kick block and the tamper sequencer up from 0 V, with no
initial condition, through 10 ohm and 100 pF, over 10 us and over 1 ms,
with the array's 0.97 pF on RAIL (every cell at 1, section 16), the TAMPER
and TRIM pins driven by pin drivers on the same supply, and TRIM held at
code 15 and at the trimmed code of the margin bench's nominal trim. A first
run records V_K to 1 ms after the ramp and finds its peak, and a second run
drives TAMPER there, so that HOLDOFF and KICK come from the sequencer in one
continuous run. The bench leaves out the rest of the macro: the
sequencer's interlock inputs (far-end wordlines and column 15's bitlines)
are tied to VSS, so KICK does not wait for them, ERASE, BUSY and BLCLR drive
10 fF in place of their loads, and KICK does not drive the well driver.
A comparison of the kick block with the whole macro at fs_cold gave RAIL
7 mV apart (-0.907 and -0.900 V, schematic runs made outside the project),
and no whole-macro power-up was run in this work. A peak later than 1 ms after the ramp is not seen.
The figures are in the table below (whole CI of commit
dde01c6 on a clean clone, `HOME=$(mktemp -d) CI=true bash .ci/run`,
2026-12-26, 8 cores; schematic; V_K peak and its time after the ramp,
lowest RAIL).

| Corner | Code | 10 us ramp | 1 ms ramp |
|---|---|---|---|
| fs_cold | 15 | 1.1641 V at 217 us, -0.9068 V | 1.2428 V at 170 us, -0.9581 V |
| fs_cold | 11 (trimmed) | 1.1653 V at 208 us, -0.7437 V | 1.2428 V at 143 us, -0.7932 V |
| tt | 15 | 1.0547 V at 223 us, -0.8194 V | 1.0532 V at 99 us, -0.8183 V |
| tt | 13 (trimmed) | 1.0616 V at 129 us, -0.7511 V | 1.0541 V at 93 us, -0.7458 V |
| ss_cold | 15 (trimmed) | 0.9854 V at 533 us, -0.7688 V | 0.9729 V at 124 us, -0.7590 V |
| sf_cold | 15 | 0.9898 V at 149 us, -0.7690 V | 0.9803 V at 102 us, -0.7616 V |
| sf_cold | 14 (trimmed) | 0.9902 V at 148 us, -0.7343 V | 0.9804 V at 99 us, -0.7270 V |
| ff_hot | 15 | 1.0928 V at 63 us, -0.7959 V | 0.7346 V at the ramp's end, -0.5699 V |
| ff_hot | 10 (trimmed) | 1.1033 V at 61 us, -0.6590 V | 0.7354 V at the ramp's end, -0.4407 V |

The row is missed at every corner, and stays in signoff/pending. At
ff_hot the 1 ms ramp leaves V_K at its level, and only the 10 us ramp
overshoots. The same figures came from `signoff sim` runs of the bench
before that CI, among them a first version that recorded V_K to 3 ms
after the ramp (tt and ss_cold): every peak lies inside the first
millisecond.

**Three attempts, none kept.** Each was a scratch deck of the kick block
alone at fs_cold (KICK and HOLDOFF low, code 15, the 0.97 pF load, VDD
ramped over 10 us through 10 ohm and 100 pF, run 3 ms, gear, reltol 1e-4,
abstol 1e-13; schematic, 2026-12-26). The present circuit there gives a V_K
peak of 1.1641 V at 0.23 ms, VREF peaks at 1.315 V, and V_K is still
0.923 V at 3 ms against a settled 0.764 V.

1. End the start-up sooner. MSP ten times wider (2.5/10) charges Z sooner,
   but the core current goes on rising after MSU and MSB let go, because
   RB lags EA until R1's body capacitance is charged through R1 (0.77 pC at
   nA): V_K peak 1.1645 V. With CS at 3 x 3 um as well, Z rose during the
   ramp and the core never started.
2. Precharge R1 during the start-up. NMOS switches from EA to EB and to RB
   while Z is low, and the OTA's output Y held at VDD through a PMOS while Z
   is low, so that the pass stays off until the core runs: VREF peaks at
   0.828 V and V_K at 0.810 V (0.44 ms), which would put RAIL near -0.63 V
   at code 15. The switches' gate came from a minimum inverter on Z, which
   sits near 0.59 V through the ramp (CS against the gate capacitance of MSU
   and MSB), so they closed only part way.
3. The same with a switch driver that closes fully (a skewed inverter,
   PMOS 1/0.13, NMOS 0.15/2). VREF then never passes its settled level and
   V_K never passes its 3 ms level (0.7586 V), but with R1 shorted the
   amplifier has no input and PG drifts down slowly, so V_K reaches 90 % of
   its level only 1.95 ms after the ramp, and a tamper edge before then
   kicks with a fraction of the trimmed depth (no erase was run there). With VREF also switched to EA it does so at 1.18 ms,
   but VREF then overshoots to 0.845 V once the switches open. With VREF
   switched to EA, MSP at 2.5/10 and the regulator boosted while Z is low
   (X pulled low) in place of the held Y, V_K sits at 0.741 V (97 %) from
   50 us on and VREF rises to its level from below, but V_K rises to
   1.246 V when the boost ends, since the standby OTA slews its output Y
   back up at about 0.15 V/ms against a pass that is left open. A pull-up
   on Y after the boost ends (a 0.3/1 PMOS pair gated from BOOSTN and a
   copy of BOOST delayed on a 20 x 20 um MIM, its width not measured) then
   keeps V_K under its level throughout at fs_cold (0.7621 V at 3 ms) and
   at 0.72 V or more from 50 us on. At the other corners it does not, in a
   copy of the project with that netlist (`signoff sim -j 8
   signoff/gopzero.toml powerup vkstart vkloop kickleak`): V_K reaches
   only 0.647 V within 1 ms of the ramp at tt (settled 0.71 V), rises to
   0.790 V at ff_hot and 0.977 V at sf_cold, and vkstart stops on a too
   small timestep at tt, ss_cold and sf_cold; vkloop (65.4 to 75.5 deg)
   and kickleak are unchanged. There the bench also stopped at ss_cold and
   fs_cold on a time point that wrdata prints twice, which it now reads.

A fix must start the reference fast and without overshoot, and must hand
V_K from the boosted to the standby regulator without the standby pass
left open; with 2.7 mV of room at fs_cold it must also approach the settled
level from below. Neither was found in these attempts.

**CPU.** The bench took 13.3 and 17.4 CPU-minutes in two runs at fs_cold
(user time of `signoff sim signoff/gopzero.toml powerup --corner fs_cold`,
four runs side by side, 2026-12-26, the same figures), about 65 to 85
CPU-minutes over the five corners. The whole CI of commit dde01c6 took 99.3 minutes of wall time and 775.6 CPU-minutes
of user time (95.1 and 729.3 for commit b6169e6, section 26) and ended
SIGNOFF OPEN (exit 0): lock and faults passed, spec passed 17 of 32 items,
and every other item is on signoff/pending. The other benches' figures
that the README lists (macro, erase, margin, read, snm, leak, vkloop,
vkstart, kickleak) are those of the whole CI of commit b6169e6. The CPU of
each bench in this CI was not sampled; only the powerup bench's was
measured, in the separate runs above. The commits after dde01c6 change
documents, pending reasons, comments and the bench's time guard
(benches/powerup.py, rerun at fs_cold with the same figures), and were not
run as a whole CI.
