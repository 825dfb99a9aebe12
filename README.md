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

RESULTS_TABLE

## 4. Use

Two commands cover the work:

- `make sim` runs the macro bench at typical (`signoff sim signoff/gopzero.toml macro --corner tt`).
- `make test` runs what CI runs: the netlists, the generator checks, pytest
  and `signoff run` on each configuration in signoff/.

The sign-off is the `signoff` command, a tool the project needs and does not
contain. Its last line is the verdict, and only SIGNOFF PASS is signed off.
Rows not met yet are listed in signoff/pending with their figures, so the
run ends in SIGNOFF OPEN until they are closed.

The tools used are ngspice 45, xschem, Python 3 with numpy, scipy and pytest,
and the IHP SG13G2 kit under $PDK_ROOT. .ci/run installs the Python packages.

## 5. Files

The project is organised in the folders below.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells; xschem/gen/ types out all but bitcell.sch from device tables |
| spice/ | blocks above the leaf cells and the top, spice/gopzero.spice; array.py types out array.spice |
| benches/ | signoff benches (decks and Python command benches), pin drivers, block benches in benches/blocks/ |
| meas/ | crossing-time and SNM measurements |
| study/ | the single-cell window study |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | pytest tests of the measurements and mode changes of the whole macro |
| docs/ | design notes and the review table; doc/ holds the second review's cases |
