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
 TRIM[3:0] --> latch (T0..T3) --> [kick: V_K reference, 4-bit cap_cmim bank,
                                   plate drivers, rail holder] ------------------> RAIL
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
| TAMPER | input | asynchronous, active high; every rising edge starts or extends an erase |
| TRIM[3:0] | input | kick code, latched at the tamper edge |
| BUSY | output | high from the tamper edge until accesses resume |

## 3. Results

The figures below are from the schematic (no layout is drawn yet) at tt,
27 C, from the runs named in doc/design-notes.md, sections 1 and 4, all made
on 2026-12-24. No figure comes from an extracted layout or from the model,
which is not built yet. At the other corners the macro
reads back 1024 bits at ff_hot and fs_cold but fails at ss_cold and sf_cold,
and the erase fails cold; signoff/pending lists every row not met with its
figure, and doc/design-notes.md gives the corner figures.

| Row (the specification's limit) | Figure at tt | Run | Met at tt |
|---|---|---|---|
| function_typical (1024 bits) | 1024 bits correct | macro bench, 1.2 V | yes |
| erase_time (20 ns) | 4.97 ns, worst of four patterns | erase bench, 1.2 V | yes |
| erase_time_stretch (5 ns, stretch) | 4.97 ns | erase bench, 1.2 V | yes |
| erase_holds_one (512) | 512 | erase bench, 1.2 V | yes |
| well_fbb (400 mV) | 313 mV, worst of four patterns | erase bench, 1.2 V | yes |
| rail_limit (-0.6 V) | -0.549 V at code 15 | erase bench, 1.2 V | yes |
| erase_margin (30 mV) | 82.1 mV, worst of 40 seeds, -40 C | margin bench, 1.08 V | yes |
| read_access (4 ns) | 2.12 ns at -40 C, 1.70 ns at 125 C | read bench, 1.08 V | yes |
| hold_snm (200 mV, mean - 3 sigma) | 236.5 mV at 125 C | snm bench, 1.08 V, 40 seeds | yes |
| standby_leakage (600 nA, ff_hot) | 2614 nA at ff_hot | leak bench | no |
| erase_energy (25 pJ) | 17.2 pJ, checkerboard at the trimmed code, 400 ns | erase bench, 1.2 V | yes |
| model_agreement, trim_code, logic and flow rows | not built yet | | no |

![Erase of the checkerboard at code 15](doc/erase_tt.png)

The plot shows one erase from the erase bench at tt, 1.2 V, 27 C (schematic,
2026-12-24, made by study/plot_erase.py from the run's waveforms). The first
10 ns are the run's power-up. RAIL kicks to -0.49 V, NWE drops by 0.28 V, and
the stored 0 flips about 1 ns after the kick.

## 4. Use

Two commands cover the work:

- `make sim` runs the macro bench at typical (`signoff sim signoff/gopzero.toml macro --corner tt`).
- `make test` runs what CI runs: the netlists, the generator checks, pytest
  and `signoff run` on each configuration in signoff/.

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
| study/ | the single-cell window study |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | pytest tests of the measurements and mode changes of the whole macro |
| doc/ | design notes, the review tables (review.md, design_review.rst) and plots |
