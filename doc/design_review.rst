===========================================
gopzero design review table
===========================================

The plan was reviewed twice before and during the circuit work: the first
review of the plan (DR-1 to DR-9 and its lesser observations), a second
reading of the plan against the specification (cases S-1 to S-6), and the
review of revision 2 (R2-1 to R2-4, its lesser observations, and two faults
of the first margin bench, MB-1 and MB-2). Every finding is listed once
below, with the fix in the design, the bench, test or study that covers it,
and its state. Bench names are those of signoff/gopzero.toml and tests those
of tests/. Figures are from the schematic; whole-run figures are those of
the last whole CI run that finished (commit 3f38e9b, design notes, section
22), and later figures name their runs in the design notes, sections 23 and
24.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 20 18

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - State
   * - DR-1
     - A kick that scales with VDD cannot carry a 27 C trim to -40 C and
       still stay above -0.6 V at 1.32 V.
     - serious
     - The plates swing between a fixed level V_K and VSS, so the depth of
       a code does not move with the supply; V_K comes from the junction
       plate reference (design notes, section 18).
     - erase bench (rail_min_v, trim_code); margin bench at -40 C, 1.08 and
       1.32 V; rows rail_limit, erase_margin, erase_margin_high_supply
     - rail_limit met at every corner (fs_cold 2.7 mV inside) and
       erase_margin_high_supply met over 40 seeds on the lumped margin bench
       (whole run of commit f9c8ab1); erase_margin fails with the array's
       droop at sf, -40 C, 1.08 V, though the lumped bench gives at least
       41.8 mV (S-2, S-5)
   * - DR-2
     - Flip kick, hold SNM and leakage pull against each other.
     - serious
     - PR weak (0.15/4.0), NR 0.5 um, NL three times the pass gate; the
       window computed from measured terms (R2-2).
     - study/cell_window.py, study/cell_mismatch.py, snm and leak benches
     - hold_snm 184.2 mV at ff_hot and standby_leakage 2,792.5 nA at ff_hot
       stay pending with three recorded attempts each (design notes,
       sections 7, 11 and 23)
   * - DR-3
     - Bitline charge and all-zero data droop the rail.
     - serious
     - Bitlines cleared, then floating; wordlines pulled down to RAIL
       during the kick; the all-zero and one-zero patterns in the erase
       bench; a 52 pF bank.
     - erase bench (zeros, onezero, droop), kickleak bench (row
       kick_rail_leak), fault wordline_low_on_vss
     - met at every corner; the kick periphery leaks at most 5.14 nA into
       RAIL (400 nA allowed)
   * - DR-4
     - A diode clamp cannot hold the well against a fast pull-down.
     - serious
     - The well drop is set by charge sharing with a MIM reset only while
       NWE is tied; the diode clamp stays as a backstop.
     - erase bench (well_fbb_mv, row well_fbb);
       test_second_edge_after_release_keeps_well_bias
     - met at every corner; the second-edge cases pass at all five corners
       (251.8 to 331.4 mV)
   * - DR-5
     - A tamper during an access dumps bitline charge into the kicked
       cells.
     - serious
     - KICK waits for the far-end wordlines low, the sensed bitlines low and
       the end of the bitline clear.
     - test_tamper_mid_read, test_tamper_mid_write
     - pass at all five corners
   * - DR-6
     - A one-shot without re-arm; the erase's end is not visible at the
       pins.
     - serious
     - Re-armable timer restarted by every edge, BUSY pin, TRIM latched at
       the edge.
     - test_tamper_glitch_gives_whole_erase,
       test_second_edge_during_erase_extends_it
     - pass at all five corners
   * - DR-7
     - Key data survives in the output latch, the input registers or a late
       sense.
     - serious
     - ERASE clears the sense amplifier's latch, the input registers and the
       cycle state, and blocks SAE.
     - test_key_not_on_q_after_release; read bench (erase_q_mv,
       erase_sae_mv)
     - passes at all five corners
   * - DR-8
     - Devices see close to 2 V during the kick.
     - serious
     - The erase bench prints the largest drain-source and gate-source
       voltage of every device that sees RAIL or a wordline on it.
     - erase bench (stress_vds_v, stress_vgs_v);
       tests/test_erase_figures.py
     - figures in the design notes, section 23; the statement against the
       kit's ratings waits for the datasheet (signoff/pending)
   * - DR-9
     - CI time.
     - serious
     - Benches carry only the blocks their row needs; shorter runs; trim by
       bisection; macro runs under trapezoidal integration.
     - design notes, sections 15, 22 and 23
     - 58.3 minutes and 460.8 CPU-minutes in the last whole run that
       finished (commit 3f38e9b); the mode cases left CI for make modes and
       stopped whole-macro runs retry with moved time points, but the macro
       and erase benches alone took 509 CPU-minutes in the run of commit
       f9c8ab1, and CI stays above 650 (signoff/pending, ci.time; design notes, sections 24 and 25)
   * - DR-L1
     - Plates rising fast through the holder lift RAIL at release.
     - lesser
     - The plates rise with the holder off, then the holder ties RAIL
       (R2-1).
     - test_release_bump_code15_high_supply; erase bench
       (rail_release_max_v)
     - under 1 mV at tt, ss_cold, sf_cold and fs_cold; +75.7 mV at ff_hot,
       1.32 V (signoff/pending, modes.corners)
   * - DR-L2
     - Read current of sixteen cells through the holder bounces RAIL.
     - lesser
     - Holder MH 40/0.13 um in 20 fingers, about 18 ohm at 1.2 V; the
       bank carries the transient.
     - read bench (rail_bounce_mv, row read_rail_bounce)
     - 8.85 mV at ff_hot, -40 C, 1.32 V (30 mV allowed)
   * - DR-L3
     - The diode clamp must also absorb the forward-biased junctions'
       substrate current when hot.
     - lesser
     - The clamp is kept.
     - xschem/welldrv.sch
     - the parasitic bipolar is not in the kit's models; not simulated
   * - DR-L4
     - Long lv NMOS leak more than stacked ones.
     - lesser
     - Stacks of minimum-length NMOS in the plate drivers, the well driver
       and the low-leakage logic cells.
     - leak bench
     - done where drawn; the row stays pending (DR-2)
   * - DR-L5
     - rail_limit at code 15 and fs_cold sits close to -0.6 V.
     - lesser
     - The kick reference's level and slope.
     - erase bench at fs_cold (row rail_limit)
     - -0.5997 V, 0.3 mV inside; the plan's 10 mV budget is missed
   * - S-1
     - The erase row summed the ones of four patterns against a bar set for
       two, so all 256 cells of the all-zero run could fall back to 0 and
       the row still passed.
     - serious
     - The erase bench prints 512 less every cell, in any pattern, that does
       not hold 1 after release.
     - tests/test_erase_figures.py (one failing cell in the all-zero
       pattern gives 511); row erase_holds_one
     - covered
   * - S-2
     - The margin bench does not see the rail droop of the other 255 cells
       flipping.
     - serious
     - The seeded cell is to be driven by the all-zero array's recorded
       RAIL and NWE.
     - benches/margin.py
     - not built: the cell is driven by the kick and well drivers' own
       waveforms on a lumped array load (signoff/pending, margin.waveforms);
       whole macros with every device seeded (study/seeded_erase.py) show
       cells at ff and fs that fail one code below the bench's trimmed
       code, under about 22 mV with the droop (design notes, section 26)
   * - S-3
     - A kick fixed over supply is weakest at 1.32 V, which no row covered
       on slow-n parts when cold.
     - serious
     - Project rows run the erase and margin benches at ss_cold and sf_cold,
       1.32 V, -40 C, with the code trimmed at 27 C and 1.08 V.
     - rows erase_holds_one_high_supply and erase_margin_high_supply
     - both rows met: 512 cells, lowest margin 47.7 mV at ss_cold and
       49.6 mV at sf_cold over 40 seeds on the lumped margin bench (whole
       run of commit f9c8ab1; S-2)
   * - S-4
     - A tamper edge during release fires the well pull-down again on a well
       not yet re-tied.
     - serious
     - The share capacitor is reset only while NWE is tied, so a second
       firing shares no new charge.
     - test_second_edge_after_release_keeps_well_bias (1 and 3 ns after
       HOLDOFF falls)
     - passes at all five corners
   * - S-5
     - A TAMPER pulse under 1 ns may not erase, BUSY stays high at -40 C,
       and the array's droop fails erase_margin at sf.
     - serious
     - Not fixed.
     - test_tamper_glitch_gives_whole_erase (1 ns); signoff/pending
     - open (kick.ready, margin.waveforms)
   * - S-6
     - A tamper edge at the peak of V_K after power-up kicks RAIL to
       -0.958 V at fs_cold.
     - serious
     - Not fixed; three attempts in design notes, section 27.
     - powerup bench; row rail_limit_powerup
     - open (signoff/pending)
   * - R2-1
     - Releasing with the holder first costs the bank's whole charge, so a
       bank large enough for the flip charge fails erase_energy.
     - serious
     - The plates rise with the holder still off, then the holder ties
       RAIL.
     - erase bench (energy_pj, rail_release_max_v); row erase_energy
     - erase_energy met at tt (design notes, section 16); RAIL after release
       at ff_hot as DR-L1
   * - R2-2
     - The kick window is empty with a reference that tracks the trip
       point.
     - serious
     - The window is computed from measured terms at every process, and the
       levers spent with their costs.
     - study/window.py; design notes, section 6
     - computed; the slow part still needs the top codes at the trim point
       (ss_cold trims to code 15); every seed of the margin bench at every
       corner trims on the lumped bench (whole run of commit f9c8ab1), and
       erase_margin fails with the array's droop at sf (S-2, S-5)
   * - R2-3
     - V_K cannot arm an erase soon after power-up or between erases.
     - serious
     - A ready detector keeps BUSY high until V_K is within a quarter LSB;
       loop and start-up rows for the regulator.
     - vkloop and vkstart benches (rows vk_loop_stability, vk_startup);
       test_power_up_then_early_tamper, test_back_to_back_tamper
     - both rows met at every corner (vkloop 65.7 to 91.8 deg, design
       notes section 23); the back-to-back case is a listed miss, and the power-up case fails at ss_cold, where the erase
       sequencer powers up running (signoff/pending, modes.back_to_back
       and modes.corners)
   * - R2-4
     - The CPU budget is short by more than 1.6 times.
     - serious
     - Fewer devices a run, shorter runs and sequences, binary trim search,
       the stiff events mended in the benches.
     - design notes, sections 15, 22 and 23
     - as DR-9
   * - R2-L1
     - Holder at most 18 ohm for the read bounce.
     - lesser
     - MH 40/0.13 um in 20 fingers, about 18 ohm at 1.2 V.
     - read bench (row read_rail_bounce)
     - as DR-L2
   * - R2-L2
     - PL at 0.15/0.5 raises hold SNM at ff, 125 C.
     - lesser
     - Tried in the array: hold_snm is met (202.3 mV) but the well is pulled
       to 428.2 mV at fs_cold.
     - snm and erase benches on a copy (design notes, section 23)
     - not taken; hold_snm pending
   * - R2-L3
     - Standby source bias of both pull-downs for leakage.
     - lesser
     - Measured as attempt 3 of the leakage study with a bench source.
     - study/leak_bias.py; design notes, section 11
     - not built (signoff/pending, leak.floating)
   * - R2-L4
     - A 3-sigma offset from 10 seeds can read 30 % low.
     - lesser
     - The read row with mismatch takes 20 seeds.
     - row read_access_mismatch
     - 20 seeds at ss_cold and sf_cold, -40 and 125 C
   * - MB-1
     - The margin bench trimmed each seed to itself, so the seed's own offset
       was trimmed out before its margin was taken.
     - serious
     - One trimmed code per corner, found from nominal cells (mm_ok=0) as the
       specification's trim does.
     - benches/margin.py; tests/test_margin.py
     - done
   * - MB-2
     - The margin bench's 5-step bisection resolved the flip kick to 14 mV.
     - serious
     - Bisection to 2 mV.
     - benches/margin.py; tests/test_margin.py
     - done
