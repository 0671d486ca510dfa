Design review
=============

The plan of the macro was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through the plan and reported only faults they could show. A
second review of the plan added four cases (C1 to C4 below). Each finding is listed with its
failing case, its severity, the fix, and the test or run that covers it. A run that is not
built yet is named by its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Writing word 1 right after word 0 at ss_cold: the enable reaches the row gate before
       the old row select has fallen, so row 0 takes row 1's data.
     - serious
     - Input latches are open while CLK is low, so the address is decoded before the edge,
       and the enable (RDEN or WREN) enters the wordline gate last.
     - macro bench fill and read-all phases: ``function_typical`` at tt, ``function_corners``
       at every corner
   * - DR2
     - Read of the far cell at ss_cold with decode after the edge: 6.6 to 7.7 ns clock to Q.
     - serious
     - Decode before the edge (DR1), the level converter serves as the output latch, and the
       path is counted in fan-out-of-four stages.
     - ``clk_to_q_typical`` (macro, tt); ``clk_to_q`` at 0.72 V on the column bench, pending
   * - DR3
     - The default code is only reported from a short run, so the worst cell can be missed.
     - minor
     - The column bench runs the full pattern at the default code.
     - trim bench: ``readback_0v72_default``, ``clk_to_q_default``, ``split_default``
   * - DR4
     - No read directly after a write of the same row, and no write directly after a read
       of another row.
     - minor
     - The pattern ends with a tail that holds both, and deselected cycles.
     - macro bench tail, ``function_typical`` and ``function_corners``
   * - DR5
     - FOOT, WE, SARST, DIN, RDEN, WREN and the predecode lines carry no wire load.
     - minor
     - Every line that spans the array carries an estimated cparasitic load.
     - every macro and column bench row
   * - DR6
     - The picked code sits on the split limit if the model's split leads the real discharge.
     - serious
     - The model's slew and discharge start come from the worst extracted cell, and the trim
       bench prints model_split_mv beside split_mv.
     - ``sram16x16:spec:split`` and the model rows, pending
   * - DR7
     - A deselected cycle or a pulse latch that powers up set leaves precharge off.
     - serious
     - The pulse generator fires only for a latched access, and the replica wordline follows
       PCLK alone, so DONE clears a set latch.
     - deselected cycles of the macro pattern; ``ctrl_powerup`` on the ctrl bench, started
       from both states
   * - DR8
     - A timer slip moves model and transistors alike, so no item goes from pass to fail.
     - minor
     - A project row on the model bench (model split at the default code, at least 120 mV
       at tt) is the target of that planted fault.
     - ``fault_replica_strength`` and ``model_split_default``, pending
   * - DR9
     - split_mv reads the latch's regeneration behind half-open isolation devices.
     - minor
     - |BL - BLB| is taken on the bitline side of the isolation devices, at SAE = VDDL/2.
     - ``tests/test_column.py`` (known split with an early tail)
   * - DR10
     - Standby taken from a metastable array draws milliamperes.
     - minor
     - Cells are set to the checkerboard by .ic and the current is taken once every node
       sits at its rail.
     - standby bench, ``standby``
   * - DR11
     - Clock to Q budget at ss_cold, same root as DR2.
     - serious
     - As DR2.
     - as DR2
   * - DR12
     - CI does not fit its time.
     - serious
     - The trim bench simulates one critical column with sram_colload for the other 15, and
       planted faults aim at one-corner benches. The macro run's CPU time is measured at tt:
       about 47 CPU minutes a run, over the 20 minutes allowed; no cut that keeps the
       pattern and the tolerance is found yet. The whole CI took 52 minutes on 8 cores.
     - macro run at tt; CPU times in the design notes
   * - DR13
     - A 0.3 um two-high read stack carries 4.4 uA at ss_cold, not 7 uA.
     - minor
     - Both read-stack devices are 0.5 um at minimum length.
     - ``split`` (pending) and ``standby``
   * - C1
     - The input latches reopen at the falling CLK edge while a long access at ss_cold with a
       3 ns high phase is still writing, so new data reaches the write drivers.
     - serious
     - The latch enable is NOR(CLK, PCLK): the latches stay closed until CLK is low and the
       pulse latch has cleared, and the wordlines and WE fall within two stages of PCLK. The
       pattern changes every input 0.5 ns after the edge and has a 3 ns high phase.
     - macro bench at every corner
   * - C2
     - In a write the sense amplifier's isolation conducts, the write swing reaches the level
       converter, and Q takes D. The checkerboard pattern hides it.
     - serious
     - The isolation devices conduct only while SARST and SAE are both low, which is a read
       before sense enable; SARST stays high in writes and deselected cycles. Any Q change in
       a write or deselected cycle counts as a macro error.
     - ``errors`` of the macro and column benches; ``tests/test_macro.py``
   * - C3
     - The code is picked again at each corner, but a chip has one code for its whole supply
       and temperature range.
     - serious
     - The trim procedure will pick one code per process over the full range and the column
       bench will run that code at the range's extremes.
     - ``sram16x16:spec:readback_0v72``, ``clk_to_q`` and ``split``, pending with the trim
       procedure
   * - C4
     - A cross-coupled PMOS level converter leaves its low node floating between reads; at
       slow NMOS, fast PMOS, 85 C and 1.32 V it drifts to VDD/2 in microseconds.
     - serious
     - The level converter is a full latch on VDD with cross-coupled NMOS keepers.
     - ``lc_hold`` on the lc_hold bench at sf, 85 C, VDD 1.32 V over a long idle time
