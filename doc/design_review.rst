===========================================
gopzero second review of the plan: cases
===========================================

The cases below were found by reading the plan against the specification,
after the first review (doc/review.md). Each was then run on the shortest
bench that shows it. The table keeps the cases that held, with the fix and
the run or test that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - The erase row summed the ones of four patterns against a bar set for
       two, so all 256 cells of the all-zero run could fall back to 0 after
       release and the row still passed.
     - serious
     - The erase bench prints 512 less every cell, in any pattern, that does
       not hold 1 after release.
     - tests/test_erase_figures.py (one failing cell in the all-zero pattern
       gives 511); erase bench, row erase_holds_one
   * - 2
     - The margin bench does not see the rail droop of the other 255 cells
       flipping, so a cell that flips only on an undrooped rail passes.
     - serious
     - Not fixed yet. The margin bench drives the seeded cell with kick and
       well waveforms whose shape and code table come from the driver bench
       at tt; replaying the all-zero array's recorded rail and well at each
       code is still to be built.
     - signoff/pending (margin bench item)
   * - 3
     - A kick fixed over supply is weakest at 1.32 V, which no margin or
       erase row covered on slow-n parts when cold.
     - serious
     - The single-cell study puts the supply shift at 12-18 mV from 1.08 V to
       1.32 V (design notes, section 1), inside the four trim codes. Two
       project rows run the erase and margin benches at ss_cold and sf_cold,
       1.32 V, -40 C, with the code trimmed at 27 C and 1.08 V.
     - rows erase_holds_one_high_supply and erase_margin_high_supply
   * - 4
     - A tamper edge during release fires the well pull-down again on a well
       not yet re-tied, past 0.4 V of forward bias.
     - serious
     - The share capacitor of the well driver is reset to VSS only while NWE
       is tied to VDD, so a second firing without a re-tie shares no new
       charge (erase_drv block bench: the second KICK adds no drop).
     - tests/test_modes.py, second edge 1 ns and 3 ns after HOLDOFF falls,
       at tt; the sweep at every corner is not run yet (signoff/pending)
