# gopzero review table

The plan was reviewed before any circuit was drawn. Each finding below names
the bench, test or study that shows it and what that run has shown so far.
Bench names are those of signoff/gopzero.toml, tests those of tests/, block
benches those of benches/blocks/. Figures are from the schematic at tt unless
stated.

## 1. Findings

| ID | Failing case | Severity | Fix in the design | Shown by | State |
|---|---|---|---|---|---|
| DR-1 | A kick that scales with VDD cannot carry a 27 C trim to -40 C and still stay above -0.6 V at 1.32 V | serious | Plates swing between a fixed level V_K and VSS (kick block), so the depth per code is the same at every supply: 53.0 mV + 33.5 mV a code at 1.08 V, 48.6 mV + 34.0 mV a code at 1.2 V (erase_drv block bench) | erase bench (rail_min_v, trim_code), margin bench at -40 C, cell window study | Supply independence shown at tt. V_K moves with temperature (0.67 V at -40 C, 1.03 V at 125 C in the reference's own sweep), which the erase bench at ff_hot and the cold margin rows will show; open |
| DR-2 | Flip kick, hold SNM and leakage pull against each other | serious | PR weak (0.15/4.0), NR 0.5 um, NL 3x the pass gate | study/cell_window.py (design notes, section 1), snm bench, leak bench | Window open at tt, ff, fs, sf; ss flip kick at 27 C is 0.433 V, at code 11-12. Hold SNM and leakage miss at ff, 125 C; open |
| DR-3 | Bitline charge and all-zero data droop the rail | serious | BLCLR pulls BL and BLB to VSS, then they float; erase bench adds all-zero and one-zero patterns | erase bench (zeros, onezero), periph_kickleak block bench | The floating BLB, once below VSS, turns on every NMOS on it whose gate is at VSS: about 12 uA a column pair into RAIL at tt (design notes, section 3). The rail droops from -0.381 V to -0.299 V at code 10, the trim lands at code 11 at tt, and all zeros fail to flip at fs_cold; open |
| DR-4 | A diode clamp cannot hold the well against a fast pull-down | serious | Well drop set by charge sharing with a MIM held at VSS, clamp as backstop; the share capacitor is reset only while NWE is tied | erase bench (well_fbb_mv), erase_drv block bench, test_second_edge_after_release_keeps_well_bias | 282 mV at 1.08 V and 312 mV at 1.2 V at tt; a second KICK without a re-tie adds no drop |
| DR-5 | Tamper during an access dumps bitline charge into the kicked cells | serious | KICK waits for the far-end wordlines low, the sensed bitlines low and the end of BLCLR | test_tamper_mid_read, test_tamper_mid_write | both pass at tt (all 256 cells at 1 after release); other corners not run |
| DR-6 | One-shot without re-arm, end not visible at the pins | serious | Re-armable timer restarted by every edge, BUSY pin, TRIM latched at the edge | tamper block bench, test_tamper_glitch_gives_whole_erase, test_second_edge_during_erase_extends_it, test_second_edge_after_release_keeps_well_bias | tamper bench at tt: T_E 29.6 ns, re-arm 1.96 ns after HOLDOFF falls |
| DR-7 | Key data survives in the output latch, the input registers or a late sense | serious | ERASE clears the SA output latch, the input registers and the cycle state, and blocks SAE | test_key_not_on_q_after_release, periph_sa and ctrl block benches | passes at tt: 0xA5 read, Q = 0x00 after release, 0xFF on the next read |
| DR-8 | Device stress during the kick near 2 V | serious | erase bench prints the largest |Vds| and |Vgs| of the cell devices | erase bench (stress_vds_v, stress_vgs_v) | 1.75 / 1.78 V at tt and 1.95 / 1.99 V at ff_hot, where the rail passes -0.6 V. Only the cells' devices are computed; the holder gate switches see about 1.75-1.9 V (erase_drv bench). Datasheet statement not written yet |
| DR-9 | CI time | serious | Two macro patterns and the erase runs side by side; 5 ns cycle; SNM from a DC butterfly; margin from a single-cell bench | run times in the design notes, section 5 | The first whole CI took 67 min on 8 cores, far over 120 CPU-minutes; open |

## 2. Lesser observations

| Observation | Shown by | State |
|---|---|---|
| Release bump of RAIL when the plates rise | test_release_bump_code15_high_supply, erase bench (rail_release_max_v) | +1.2 mV at tt, 1.2 V in the erase_drv bench; plates rise over about 100 ns |
| Read bounce on RAIL through the holder | not measured yet | open |
| Keep the diode clamp for hot substrate current | welldrv keeps it | the parasitic bipolar is not in the models |
| Stack, not lengthen, NMOS that hold VDD in standby | kick_plate, welldrv, low-leakage logic cells | done where drawn; the ctrl flip-flops still leak 550 nA at ff, 125 C |
| rail_limit at fs_cold near the bound | erase bench at fs_cold | run by CI |

## 3. Findings of the second review (revision 2)

The second review's findings are listed below with the run that shows each
and its state after the corners step (schematic, 2026-12-24).

| ID | Failing case | Severity | Fix in the design | Shown by | State |
|---|---|---|---|---|---|
| R2-1 | Releasing with the holder first costs the bank's whole charge, so a bank large enough for the flip charge fails erase_energy | serious | Plates rise with the holder off, then the holder ties RAIL | erase bench (energy_pj, rail_release_max_v); four-times bank run in the design notes, section 9 | Not built. The four-times bank cuts the droop to 21 and 45 mV but waits for this release; open (signoff/pending, kick.bank and kick.release) |
| R2-2 | The kick window is empty with a reference that tracks the trip point | serious | Window computed from measured terms at every process | study/window.py and the design notes, section 6 | Computed: -61.9 mV with the PMOS-diode reference, +4.5 mV with a process-flat level of the same slope and a four-times bank; open |
| R2-3 | V_K cannot arm an erase soon after power-up or between erases | serious | Ready detector holds BUSY until V_K is within a quarter LSB | second reference's vkstart bench (design notes, section 8) | The detector was built with the second reference, which was not taken; open (signoff/pending, kick.ready) |
| R2-4 | CPU budget short by more than 1.6 times | serious | Fewer devices a run, shorter runs | design notes, section 15 | The read bench runs on the critical column; the pin driver's stall is mended; the whole CI's CPU is in section 15; open |
| margin bench | Each seed trimmed to itself; 14 mV resolution | serious | One trim per corner on nominal devices (mm_ok=0), 2 mV bisection | benches/margin.py, tests/test_margin.py | Done; the array's all-zero droop is not in its waveforms yet |
| bitline leak | Floating bitlines below VSS leak into RAIL | serious | Wordline pull-downs on RAIL | kickleak bench, row kick_rail_leak, fault wordline_low_on_vss | Met at every corner (-0.8 to 5 nA a column pair against 400 nA) |
