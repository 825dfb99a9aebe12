# Read path: replica timing and the critical-column bench

All figures are schematic, from `signoff sim signoff/gopzero.toml BENCH --corner X -j 2`
on 2026-12-24 unless stated otherwise.

## 1. Cause of the ss_cold read failure

The old whole-macro read bench was run at ss_cold (1.08 V, -40 C) with extra probes on
SAE, PRE_N, SEL, BL/BLB and DL/DLB. The cause is the cycle length and the precharge, not
the bitline split.

- Each lg_dly stage (0.15 um stacked NMOS discharging a 9 um2 MIM cap) took about
  0.73 ns, so the read cycle held cyc high for 4.6 ns (20.85 to 25.5 ns). SAE fired
  1.7 ns after WL15, on a bitline already fully discharged, so the split was not the
  problem.
- The precharge came back through lg_dlyl after cyc fell. The cycle ran past the next
  clock edge, and cyc rose again 0.8 ns after it fell. PRE_N stayed high from 21.3 ns to
  the end of the run, and the bitlines were never precharged between reads.
- DL/DLB had no precharge of their own. SEL is off between cycles, so DL kept the last
  read's split, and the next read shared that split into the new column's bitlines with
  the wrong sign (DL0 0.65 V against DLB0 0.55 V as SEL1 rose).
- A 0 read after a 1 therefore returned 1. At 125 C the run failed the same way
  ("Q0 did not change within the cycle"), but its waveforms were not examined.

## 2. New timing

| Part | File | What it does |
|---|---|---|
| replica column | spice/ctrl.spice (`replica`) | 4 replica cells on RWL and 12 dummies (pass gates off) on RBL. RWL comes through dec_buf and wldrv like a row, and carries 28 more pass-gate loads. Precharge leaf, wire estimates as in the array |
| rcell | xschem/rcell.sch | pass gate 0.15/0.13 into a pull-down 0.45/0.13 held on |
| sae_drv | xschem/sae_drv.sch | RBL inverter skewed high, NAND with G, 8 um output PMOS. Three gates from RBL to SAE |
| ctrl | spice/ctrl.spice | SAE armed at x1 (G = x1, read, no ERASE). A read ends four gates after SAE. WLEN falls at the access end. Write pulse of two lg_dly stages |
| precharge window | spice/ctrl.spice | PRE_N is low only from cyc to x1 (one stage), never between accesses or in ERASE. Bitlines float in standby |
| colmux | xschem/colmux.sch | new port PRE_N: DL/DLB precharge 0.4 um and an equaliser 0.3 um |
| regs | spice/ctrl.spice (`regs`) | the row address and write data flops, moved out of ctrl so that the column bench does not simulate them |

ERASE still blocks SAE (G is low) and clears Q. The read bench checks this in its third
cycle: SAE stays at 0.1-0.2 mV and Q7 at 0 mV at every corner.

## 3. Read figures per corner

The read bench (benches/read.py with benches/column.spice) simulates ctrl, the replica
and the critical column. That is the far row 15 (16 real cells with precharge), columns 14
and 15 complete (32 cells, the other rows holding the opposite data), mux 7, wdrv 7 and
sa 7. It also holds the well driver, the rail holder, and gate loads for the other seven
bits and the twelve register flops. The results at 1.08 V with the final read path (commit
4a75b0f, precharge window) are listed below.

| Corner | access_ns -40 / 125 C | split at SAE, mV | CLK to Q7, ns | rail_bounce_mv at 1.32 V, -40 C |
|---|---|---|---|---|
| tt | 0.399 / 0.382 | 310 / 291 | 2.21 / 2.23 | 12.51 |
| ss_cold | 0.528 / 0.490 | 310 / 286 | 2.93 / 2.90 | 10.79 |
| sf_cold | 0.416 / 0.390 | 312 / 275 | 2.26 / 2.25 | 11.97 |
| fs_cold | 0.394 / 0.380 | 318 / 303 | 2.19 / 2.25 | 12.81 |
| ff_hot | 0.311 / 0.297 | 320 / 295 | 1.70 / 1.77 | 14.47 |

The row read_rail_bounce is at ff_hot, 1.32 V and -40 C. Its figure is 14.47 mV against
30 mV. The bench does not model the kick plates' capacitance on RAIL, which makes this
figure pessimistic.

With 20 seeds at ss_cold (`--samples 20`), the worst access was 0.563 ns at -40 C and
0.524 ns at 125 C. The smallest split at SAE was 244 mV, against 50 mV plus a 3-sigma
offset of about 21 mV. This run used commit 70f0772 (precharge on between accesses).
The precharge window does not change the WL-to-Q path, and the seeds were not run again
after it. sf_cold was not run with seeds. The SA offset itself was not measured on its
own. Only the split at SAE is measured.

The precharge window costs CLK-to-Q time. At ss_cold CLK to Q7 went from 2.157 to
2.930 ns at -40 C (+0.77 ns), and from 2.127 to 2.899 ns at 125 C. WL-to-Q did not change.

## 4. CPU

| Run | CPU |
|---|---|
| read, one corner temperature without a seed (13.7 ns) | about 21-30 s |
| read, one seeded run (stops 3.5 ns after the second edge) | about 16 s |
| read at ss_cold with 20 seeds, 43 runs | 12.1 CPU-min |
| whole read CI estimate (10 + 80 seeded + 1 runs) | about 27 CPU-min, over the 10 planned |
| old whole-macro read run | 73 s at ss_cold, -40 C |

Most of each run is fixed cost. The operating point takes about 400 Newton iterations of
2,000 (dynamic gmin stepping), and parsing takes about 3 s. The rest of the run goes at
about 9 ms an iteration for about 830 transistors.

## 5. Whole macro at ss_cold

`signoff sim signoff/gopzero.toml macro --corner ss_cold -j 2` (commit f67252c) gave 512 of
1024 bits in 44 CPU-min and 22 min of wall time. Every odd address read 0. A short
macro run showed the cause. The write cycle, with its four-stage pulse and the new
precharge window, ran past the next clock edge, so the next write was lost. Commit
2948e4d shortens the write pulse to two stages, and a short macro run at ss_cold then
wrote both columns and read them back. The whole macro bench on 2948e4d was started but
not finished within the time. Erase at ss_cold fails as before, so the reads after the
erase cannot pass there.

## 6. Shared files changed

- spice/gopzero.spice: xctrl has the new port list, xregs was added, xrep was added
  (`xrep WLEN PRE_N RBL VDD VSS replica`), and each xmux got PRE_N before VDD.
- signoff/gopzero.toml: "rcell" and "sae_drv" were added to [library] cells, the read
  bench has minutes = 10, and the project rows read_access_mismatch and read_rail_bounce
  were added.
- benches/blocks/periph_kickleak.sp (not mine) instantiates colmux with the old port
  list. It needs PRE_N (tie it to VDD) before `make block B=periph_kickleak` runs again.
- benches/blocks/ctrl.sp and periph_rw.sp were updated for the new ports. Neither was
  run again.

## 7. Design notes to add

**Read cycle longer than the clock at ss_cold.** Shown by the read bench at ss_cold
(whole macro, 2026-12-24). The fixed lg_dly chain took 0.73 ns a stage. PRE_N never
returned between reads, and DL/DLB kept the last read's split. Fix: SAE from a replica
bitline, DL/DLB precharge in the column mux, and an access end taken from SAE.

**Write cycle longer than the clock at ss_cold.** Shown by the macro bench at ss_cold
(512 of 1024, every odd address read 0). The four-stage write pulse and the precharge
window pushed the write past the next edge. Fix: a write pulse of two stages.

## 8. Pending lines

```
gopzero:spec:function_corners     512 at ss_cold on 2948e4d's parent (write cycle past the clock edge; fixed in 2948e4d, whole macro not rerun); erase at ss_cold still fails (schematic)
ci.read_time        the read bench needs about 27 CPU-minutes over corners and seeds (operating point and parsing are a third of each run), over the 10 planned
read.offset         SA offset not measured on its own; split at SAE is 244 mV or more over 20 seeds at ss_cold
read.mismatch_sf    read_access_mismatch not run with seeds at sf_cold; ss_cold seeds ran on commit 70f0772, before the precharge window
```

The read_access line in signoff/pending can be removed: every corner now meets it.
