# gopzero

gopzero is a 256-bit SRAM hard macro (16 rows by 16 columns, 32 words of
8 bits) on IHP SG13G2 for the key store of an automotive gateway's security
module. A rising edge on TAMPER drives every cell to 1 within 20 ns, from
-40 to 125 C and 1.08 to 1.32 V. The left pull-up of each cell sits in its
own n-well (NWE), which is pulled down by at most 0.4 V to forward-bias it,
and the right pull-down has its own source rail (RAIL), which a capacitor bank
kicks below ground (never past -0.6 V). Every cell falls to 1 and holds 1
after release. The circuit is sg13_lv transistors and the kit's capacitors
and resistors only. Leaf cells are xschem schematics and everything above them
is hand-written SPICE.

## 1. Block diagram

```
 TAMPER --> [tamper: buffer, re-armable timer, sequencer] --> ERASE BLCLR KICK HOLDOFF BUSY
 TRIM[3:0] --> latch (T0..T3) --> [kick: junction V_K reference and regulator,
                                   4-bit cap_cmim bank of 22 units, plate drivers,
                                   rail holder with recycling release,
                                   ready detector -> RDY -> BUSY] ---------------> RAIL
                                  [welldrv: tie, charge-share pull-down, clamp] -> NWE
 CLK CEN WEN A[4:0] D[7:0] --> [ctrl: input flops, self-timed PRE_N WLEN SAE WE]
                                  --> [decoder + wordline drivers] --> WL[15:0]
 [wdrv x8] --> [colmux x8] <--> BL/BLB[15:0] <--> [array 16 x 16] <-- NWE, RAIL
               [precharge x16 with erase clamp BLCLR]
 Q[7:0] <-- [sa x8: StrongARM and output latch, cleared by ERASE] <-- colmux
```

## 2. Pins

The macro's pins are listed in the table below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V; the substrate is VSS |
| CLK | input | the rising edge samples CEN, WEN, A and D |
| CEN, WEN | input | chip enable and write enable, active low |
| A[4:0] | input | A[4:1] row, A[0] column of the pair |
| D[7:0] | input | write data |
| Q[7:0] | output | read data, held until the next read, 0 after an erase |
| TAMPER | input | asynchronous, active high. A rising edge that stays high for at least 1 ns starts or extends an erase. A shorter pulse may leave the array unerased. |
| TRIM[3:0] | input | kick code, latched at the tamper edge |
| BUSY | output | high from the tamper edge until the erase has ended and the bank's plates are back at V_K, and after power-up until the power-up timer has run out. At -40 C the power-up timer may never run out, and BUSY then stays high after power-up and after every erase. |

## 3. Results

Every figure below is from the schematic (no layout is drawn yet). No figure
comes from an extracted layout or from the model, which is not built yet.
The figures are from the whole CI run of commit b6169e6 (clean clone,
`HOME=$(mktemp -d) CI=true bash .ci/run`, 2026-12-26, 8 cores: 95.1
minutes, SIGNOFF OPEN), whose transistor netlists and benches are those of
commit f9c8ab1: the 316 run folders that both whole runs finished print
the same figures, so rows marked f9c8ab1 hold for both. The design notes, sections 25 and 26, give the runs
and their costs. signoff/pending lists every row not
met, with its figure.

| Row (the specification's limit) | Figure | Bench | Met |
|---|---|---|---|
| function_typical (1024 bits, tt) | 1024 (commit f9c8ab1) | macro | yes |
| function_corners (1024 bits) | 1024 at all five corners (commit f9c8ab1) | macro | yes |
| erase_time (20 ns) | 7.42 ns at ss_cold, 5.88 ns at sf_cold, 5.04 ns at tt, 4.29 ns at fs_cold, 4.01 ns at ff_hot (commit f9c8ab1) | erase | yes |
| erase_holds_one (512) | 512 at every corner | erase | yes |
| well_fbb (400 mV) | 367.4 mV at fs_cold, 322.5 mV at ff_hot, 313.2 mV at tt, 300.4 mV at ss_cold, 266.8 mV at sf_cold (commit f9c8ab1) | erase | yes |
| rail_limit (-0.6 V) | -0.5973 V at fs_cold (2.7 mV inside), -0.5892 V at ss_cold, -0.5876 V at sf_cold, -0.5520 V at tt, -0.4508 V at ff_hot (commit f9c8ab1), with V_K settled; a tamper edge soon after power-up passes -0.6 V (rail_limit_powerup below) | erase | yes, with V_K settled |
| erase_energy (25 pJ, tt) | 19.03 pJ (commit f9c8ab1) | erase | yes |
| erase_margin (30 mV, 40 seeds) | lowest 41.8 mV at ff_hot, 43.2 at fs_cold, 59.9 at sf_cold, 63.4 at ss_cold, 66.1 at tt, seed 7 at each; every seed flips at the trimmed kick and holds 1 (erase_margin_holds) (commit f9c8ab1); the bench drives the cell with the drivers' waveforms on a lumped array load, without the flip charge of the other cells, whose droop the erase bench gives as 27.6 to 58.4 mV for all zeros at the five corners (commit f9c8ab1, at each corner's own temperature and supply); with the seeded cell driven by the whole array's RAIL, NWE, wordline and bitline waveforms of an all-zero erase at -40 C, 1.08 V, the margin at sf is just under 30 mV at the trimmed code 14 (one seed of 40 stays at 0 with the kick 30.0 mV shallower, all 40 flip and hold at 29.9 mV), and tt, ss, ff and fs keep 38.9 to 48.4 mV (schematic runs of 2026-12-26 made outside the project; their decks and commands are not kept in it); in whole macros with every device seeded at -40 C, 1.08 V (two seeds a corner, study runs of 2026-12-26, schematic), some cells at ff and fs fail one code below the bench's trimmed code, so they keep under about 22 mV (study/seeded_erase.py, design notes section 26; signoff/pending, margin.waveforms) | margin | no, it fails with the array's droop at sf, -40 C, 1.08 V |
| read_access (4 ns) | 0.515 ns at ss_cold, -40 C, worst of the five corners at -40 and 125 C (commit f9c8ab1) | read | yes |
| hold_snm (200 mV, mean - 3 sigma) | 184.2 mV at ff_hot, 125 C (commit b6169e6) | snm | no |
| standby_leakage (600 nA, ff_hot) | 2,794.1 nA (commit b6169e6) | leak | no |
| vk_loop_stability (45 deg) | 65.7 deg at fs_cold (worst of standby and boosted at every corner; 65.7 to 82.4 deg standby, 68.1 to 91.8 deg boosted), `signoff sim signoff/gopzero.toml vkloop --corner C` on commit 0e5f3c8, 2026-12-25 | vkloop | yes |
| vk_startup | started at all five corners (commit f9c8ab1; 1728 to 2701 us on commit 0e5f3c8) | vkstart | yes |
| model_agreement, trim_code, logic and flow rows | not built yet | | no |

The project adds rows of its own: kick_rail_leak (the column periphery's
current into the kicked rail, 5.14 nA at ff_hot against 400 nA),
read_access_mismatch (all 80 seeded runs within 4 ns in the whole run of
commit f9c8ab1, the worst 0.551 ns; sf_cold, -40 C, seed 8 through the read
bench's start from the stored states, design notes section 25),
read_rail_bounce (8.87 mV in that run), and the erase and
margin rows at 1.32 V, -40 C on slow-n parts (512 cells at ss_cold and
sf_cold; lowest margin 47.7 mV at ss_cold and 49.6 mV at sf_cold on the
lumped margin bench, commit f9c8ab1).

One project row is missed. rail_limit_powerup holds RAIL inside -0.6 V for
a tamper edge at the peak of V_K after a power-up over 10 us and over 1 ms,
at code 15 and the trimmed code. V_K overshoots its settled level for
milliseconds after power-up, and the powerup bench gives -0.9581 V at
fs_cold (1 ms ramp, code 15) and -0.7688 to -0.8194 V at the other corners
(whole CI of commit dde01c6, schematic, 2026-12-26, design notes section
27). Until it is mended, the
rail limit holds only for a tamper edge once V_K has settled.

![Erase of the checkerboard at code 15](doc/erase_tt.png)

The plot shows one erase from the erase bench at tt, 1.2 V, 27 C (schematic,
2026-12-24, made by study/plot_erase.py from the run's waveforms), with the
first reference and the first bank. The first
10 ns are the run's power-up. RAIL kicks to -0.49 V, NWE drops by 0.28 V, and
the stored 0 flips about 1 ns after the kick.

## 4. Use

Two commands cover the work:

- `make sim` runs the macro bench at typical (`signoff sim signoff/gopzero.toml macro --corner tt`).
- `make test` runs what CI runs: the netlists, the generator checks, then
  pytest (the measurement tests) side by side with `signoff run` on each
  configuration in signoff/.

Two longer sweeps stay outside CI, and their results are in
doc/design-notes.md: `make crossings` runs the short benches at the crossings
of the ranges, and `make modes` runs the mode-change tests of the whole macro
(about 60 CPU-minutes a corner) at every corner, or at one with
`make modes CORNERS=tt`.

The sign-off is the `signoff` command, a tool the project needs and does not
contain. Its last line is the verdict, and only SIGNOFF PASS is signed off.
Rows not met yet are listed in signoff/pending with their figures, so the
run ends in SIGNOFF OPEN until they are closed.

The tools used are ngspice 45, xschem, Python 3 with numpy, pytest and
pytest-xdist, and the IHP SG13G2 kit under $PDK_ROOT. .ci/run installs the
Python packages. study/plot_erase.py also needs matplotlib.

## 5. Files

The project is organised in the folders below.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, edited as schematics |
| spice/ | blocks above the leaf cells and the top, spice/gopzero.spice; array.py types out array.spice |
| benches/ | signoff benches (decks and Python command benches), pin drivers, block benches in benches/blocks/ |
| meas/ | crossing-time and SNM measurements |
| study/ | the single-cell studies, the erase window (window.py with its terms in study/window/), the crossings and the seeded whole-macro erase (seeded_erase.py) |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | pytest tests of the measurements, and the mode changes of the whole macro (make modes) |
| doc/ | design notes, the review table (design_review.rst) and plots |
