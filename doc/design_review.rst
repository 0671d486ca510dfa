Design review
=============

The plan of the macro was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through the plan and reported only faults they could show. A
second review of the plan added four cases (C1 to C4 below). A review of the first built
macro and of the changed plan added DR14 to DR27, a review of the timing rebuild and the
drawn array added DR28 to DR33, and a review of the production trim and of the plan beyond
the specification added DR34 to DR41. Each finding is listed with its failing case, its
severity, the fix, and the test or run that covers it. A run that is not built yet is named
by its row in ``signoff/pending``. DR36 to DR41 concern the drawn periphery, the margin
for wiring, the CI time and the bypass mode. Their fixes are planned and, except where a
row says otherwise, not yet built or covered.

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
     - ``clk_to_q_typical`` (macro, tt); ``clk_to_q`` at 0.72 V on the column bench at the
       picked code, every corner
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
     - The model's slope and discharge start come from the worst extracted cell, read right
       after the other bitline was discharged, and the trim bench prints model_split_mv
       beside split_mv and the calibration run at the point of the smallest split.
     - ``split`` at every corner on the trim bench, with ``model_split_mv`` and
       ``calibration_split_mv`` printed
   * - DR7
     - A deselected cycle or a pulse latch that powers up set leaves precharge off.
     - serious
     - The set pulses fire only for a latched access, and the replica wordline rises from
       RDEN or WREN, so DONE clears any enable latch that powers up set.
     - deselected cycles of the macro pattern; ``ctrl_powerup`` on the ctrl bench, started
       from both states of the enable latches and all four of the CEN and WEN latches
   * - DR8
     - A timer slip moves model and transistors alike, so no item goes from pass to fail.
     - minor
     - A project row on the model bench (model split at the default code, at least 120 mV)
       is the target of that planted fault. It is judged at every corner since DR34.
     - ``model_split_default`` on the model bench and the ``replica_strength`` fault (DR34)
   * - DR9
     - split_mv reads the latch's regeneration behind half-open isolation devices.
     - minor
     - The magnitude of BL - BLB is taken on the bitline side of the isolation devices, at SAE = VDDL/2.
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
     - ``split`` and ``standby``
   * - DR14
     - TRIM code 7 at ss_cold: DONE comes from the replica detector ahead of SAE, ends RDEN
       before SAE rises, and every read fails.
     - serious
     - Third timing rebuild (design notes, third attempt): DONE comes from SAE in a
       read and from a smaller copy of the SAE buffer and its load in a write, and resets
       RDEN and WREN directly.
     - ``sae_every_read`` on the ctrl bench at codes 0 and 7, every corner (0 missed reads,
       DONE at least 80 ps after SAE)
   * - DR15
     - Clock to Q 6.84 ns at ss_cold, set by slow buffers and a late detector, not by the
       bitline.
     - serious
     - In part. The third timing rebuild sets RDEN and WREN two stages after CLK and
       brings clock to Q at ss_cold under 5 ns on the drawn column, but not to 4.2 ns.
     - ``clk_to_q_default`` (reported) on the column bench; ``clk_to_q_4v2_ss_cold`` in
       ``signoff/pending``
   * - DR16
     - The replica wordline follows PCLK, 0.6 ns of discharge ahead of the real one at ss_cold.
     - serious
     - The replica wordline driver takes RDEN and WREN at the far ends of their lines through
       a NOR sized like the wordline driver's NAND (third timing rebuild).
     - ``replica_wordline`` on the column bench, every corner
   * - DR17
     - Precharge turns on while the written row's wordline and WE are still up at ss_cold.
     - serious
     - Precharge comes back on only once the replica wordline, which falls last, and WE
       are low (third timing rebuild).
     - ``precharge_after_wordline`` on the column bench, every corner
   * - DR18
     - The input latches reopen 8.4 ns after the edge at ss_cold, 1.6 ns before the next one.
     - serious
     - The latches reopen three stages after RDEN, WREN and WE are low, with the back
       half of the cycle sized for it (third timing rebuild).
     - ``latch_reopen`` on the column bench, every corner
   * - DR19
     - CI needs 330 to 410 CPU minutes, over 120 minutes of wall time on two cores, and no
       integration setting was known to be accurate.
     - serious
     - In part. The column bench was compared with gear at reltol 1e-5 at tt and ss_cold.
       Of the settings tried only trapezoidal integration at 1e-4 meets the bounds at both
       (design notes, integration settings), and every bench now runs with it. The offset
       search lost two of its nine transients. A step-control study found trtol=10 within
       the bounds, about 5% off the macro. The CI of 30faf37 took 277.6 CPU minutes and
       36.9 minutes on 8 cores, still over 200 CPU minutes.
     - ``ci_cpu_time`` in ``signoff/pending``; the CPU time of the CI run in the design notes
   * - DR20
     - Standby is 0.921 uA at ff_hot against 1 uA, and layout adds junctions and wire.
     - minor
     - The array alone is measured on its drawn, extracted netlist (0.462 uA), and the
       standby bench takes the extracted column (0.920 uA in the CI run of f10d663).
     - ``array_standby`` of ``signoff/sram_array.toml`` at ff_hot; ``standby``
   * - DR21
     - The offset deck names an absolute path of the kit, and the control bench loads PRE_N
       with a guess.
     - minor
     - The offset and level converter hold decks take the leaf netlists from the sign-off's
       cells file and name no path of the kit. The control bench loads every line with the
       gate devices and wire of the other 15 column peripheries (``sram_colload``) and the
       decoder's enable gates (``sram_decload``), as the column bench does.
     - the offset and control benches
   * - DR22
     - DONE taken only from SAE hangs every write and a deselected power-up.
     - serious
     - In a write DONE comes from the replica through a smaller copy of the SAE buffer
       and its load; a deselected cycle starts nothing, and an enable latch that powers up set
       starts the replica (third timing rebuild).
     - the macro bench at every corner; ``ctrl_powerup`` from both enable latch states and
       all four CEN and WEN latch states; ``write_window`` on the column bench
   * - DR23
     - With DONE after SAE the back half of the cycle passes the next edge at ss_cold.
     - serious
     - DONE resets RDEN and WREN directly, and the latches reopen on RDEN, WREN and WE
       low (third timing rebuild).
     - ``latch_reopen`` on the column bench; the macro's back-to-back cycles
   * - DR24
     - At 84 mV/ns a 1.3 ns bitline budget gives less than 120 mV.
     - serious
     - RWL to SAE is budgeted at 1.7 ns with one code step.
     - ``split`` and ``clk_to_q`` at the picked code on the trim bench
   * - DR25
     - The simulation budget comes to about 285 CPU minutes.
     - serious
     - In part, as DR19. The column bench still carries 15 data latches and buffers.
     - ``ci_cpu_time`` in ``signoff/pending``
   * - DR26
     - The code is picked where no transistor run checks the model.
     - serious
     - The trim bench models four corners of the supply and temperature range and the
       corner's own point, prints the point of the smallest split, and runs the extracted
       worst cell there at the picked code beside the model.
     - ``calibration_split_mv`` and ``calibration_model_split_mv`` on the trim bench at every
       corner
   * - DR27
     - A replica path of row gate and driver alone leads the real wordline by the RDEN line.
     - minor
     - The replica wordline is driven from the RDEN and WREN lines themselves, so it
       carries their gates, their load and their wire (third timing rebuild).
     - ``replica_wordline`` on the column bench, every corner
   * - DR28
     - The layout rule rows stood in pending as faults of the sign-off command, which can
       judge them as a command bench with no cell in a configuration of kind models. The
       wide-line row could not fail on a layout with no wide line.
     - serious
     - The rule script is a command bench of ``signoff/sram16x16.toml`` with no cell and no
       corners, and its rows moved there. The script prints how many wide lines it found;
       with none on the drawn array the wide-line row stands in pending with that reason.
     - ``lub_worst`` and ``lub_violations`` in CI; ``wide_space_violations`` in
       ``signoff/pending``; ``tests/test_layout_rules.py`` on layouts with wide lines
   * - DR29
     - The CI took 247.6 to 313.9 CPU minutes, 124 to 157 minutes on two cores, and the
       production trim adds to it.
     - serious
     - The stretch row at 0.65 V is judged on the column bench and the whole macro at 0.65 V
       runs outside CI (``make macro-0v65``). The macro deck runs gear at reltol 2e-3 from its
       presets, compared with the project's setting at tt and ss_cold after the timer rework
       (design notes, integration settings of the macro deck). The offset search takes about
       4 transients a sample in place of 7. The CI of commit d9c63d4 took 163.1 CPU minutes and 23.1
       minutes on 8 cores; an earlier CI of the same benches (c2c5799) took 175.5 and 24.9.
     - the CI's user and wall time with ``nproc``, in the design notes and the README;
       ``ci_cpu_time`` in ``signoff/pending``
   * - DR30
     - At ss_cold codes 0 to 4 move SAE by 0.07 ns and codes 4 to 7 by 0.5 ns, so a model
       that interpolates the timer between codes is wrong.
     - serious
     - The model takes the timer delay of every code from a timer run at that code, and the
       timer was reworked so that the replica's discharge sets most of its delay: one NOR
       stage drives SAE from the replica bitline, one stack a code step, with a gated PMOS
       bleeder for the sf corner (design notes, timer rework for tracking).
     - the trim bench's picked-code rows at every corner; the trim table of the datasheet
   * - DR31
     - The crossing configurations carried no bounds, so project code judged each figure,
       and they sat in ``signoff/`` without being run by CI.
     - serious
     - The crossing configurations are in ``crossings/`` with the specification's bounds,
       held equal by ``tests/test_crossings.py``; ``make crossings`` records signoff's
       verdicts.
     - the recorded crossing run in the design notes
   * - DR32
     - The timing-order margins come from nominal runs only, while the replica path and the
       real path are separate devices.
     - minor
     - ``make mismatch-order`` runs the control bench and a short column run at ss_cold and
       ff_hot, 20 fixed-seed samples each, against the project rows' bounds. Its first run
       missed ``replica_wordline`` at ss_cold, and the wordline drivers, the decoder's NAND2
       and the latch outputs now use longer NMOS (design notes, replica wordline under
       mismatch).
     - the recorded mismatch runs in the design notes; on commit 1e4c5e0 every row held in
       all 20 samples at both corners (replica wordline 0.066 ns at worst)
   * - DR33
     - The control and timer netlists held about as many comment lines as devices, with the
       history of earlier attempts.
     - minor
     - Their comments are labels and short reasons; the history is in the design notes.
     - ``spice/sram_ctrl.spice`` and ``spice/sram_timer.spice``
   * - DR34
     - The replica stacks made twice as strong take the model's default-code split at tt
       from 155.44 to 131.91 mV, over the 120 mV row, which was judged at tt alone.
     - serious
     - ``model_split_default`` is judged at every corner, because the default code must
       read untrimmed everywhere. The design was not changed. With the fault the model's
       split at sf_cold falls from 131.61 to 103.04 mV (model bench at five corners on the
       tree of 72fc38c, and the faults check of the CI of 6a33f9e).
     - the faults check of ``signoff/sram16x16.toml`` (``replica_strength``)
   * - DR35
     - Setup was searched with the address rising to row 15 and hold with it falling back,
       so the opposite directions, CEN and WEN timing and data hold were never run, and tt
       and ss_cold were not rerun after the input latches changed.
     - serious
     - ``make timing`` searches setup and hold of the address in both directions, of CEN,
       of WEN and of D, and the CLK phases, at the five corners. The datasheet gives the
       worst direction of each input.
     - the run of ``make timing`` on commit a41d502 (design notes, input timing in both
       directions)
   * - DR36
     - The replica bitline carries the array's 22.45 fF only, while the drawn periphery will
       add about 4 to 7 fF of Metal2 bitline that slows the real bitline alone. sf keeps
       0.49 mV over the split row at its worst point.
     - serious
     - The replica bitline takes the extracted capacitance of the drawn slice's bitline
       section in the benches, and a drawn copy of it in the whole macro. Clock to Q is
       budgeted at the code that the procedure then picks.
     - planned with the drawn periphery, not yet covered
   * - DR37
     - 290.8 uW at tt (CI of cde7ce2) leaves 9.2 uW under the 300 uW row, while the control,
       timer, decoder and data latches carry wire loads on 19 nets of 240 instances.
     - serious
     - The macro bench prints its power by supply. Every net of those blocks gets a wire
       estimate, a recorded run gives the power by block, and the power at tt is cut to
       at most 270 uW with clock to Q at ss_cold at most 4.5 ns at the picked code.
     - ``power_vddl_uw`` and ``power_vdd_uw`` on the macro bench; the wire-estimate
       sections of the four netlists, which ``make generated`` checks against
       ``scripts/wire_estimates.py``; ``make power-blocks`` (design notes, Margin before
       drawing); and the project row ``power_cut`` on the macro bench, which stands in
       ``signoff/pending`` with its best figure after three attempts, as does the 4.5 ns
       cut of clock to Q (``clk_to_q_cut_ss_cold``)
   * - DR38
     - The recorded CIs took 163.1 to 202.1 CPU minutes against 200 on two cores (design
       notes, CPU time of the whole CI), and every
       planned step adds runs.
     - serious
     - Each landing records the CPU time of its CI and keeps it within 200 CPU minutes. The
       Liberty characterisation will be a make target outside CI.
     - the recorded CPU time of each landing's CI (``ci_cpu_time`` while any is over);
       the Liberty target is planned
   * - DR39
     - In the bypass mode, VDDL up with VDD off forward-biases the VDDL header's junction
       into a well at 0 V and back-powers VDD.
     - serious
     - The headers' wells and gate drivers take a local rail at the higher of VDD and VDDL,
       and the VDD header stays off while VDD is absent. A power-up bench covers both
       supply orders and VDD off.
     - planned with the bypass mode, not yet covered
   * - DR40
     - The off VDD header's leakage at ff_hot feeds the array from VDD, so the standby row,
       which counts VDDL alone, reads lower as the leak grows.
     - serious
     - The VDD header is sized against standby first, the VDDL header against a stated drop
       at ss_cold with the kit's MIM decoupling, and a project row holds the current into
       the array rail through both headers at ff_hot to at most 1 uA.
     - planned with the bypass mode, not yet covered
   * - DR41
     - Smaller gaps of the later plan: the trim search stops at VDDL 0.88 V, the kit's flow
       corners lie outside the macro's range, the rule bench sees only the array, probed
       periphery nets need labels, the column load must follow the extracted slice, the
       bypass inrush is unbounded, and the pin table omits VDD-swing inputs.
     - minor
     - A calibration run over the bypass supply range, Liberty at the macro's own named
       conditions, the rule bench on each drawn block, labelled nets, 15 times the slice's
       capacitance in ``sram_colload``, a staged VDD header and VDD-swing inputs in the
       pin table.
     - planned, not yet covered
   * - DR42
     - The next code's TRIM is launched at the edge that captures a code's last read, so
       that read is sensed at the next code.
     - minor
     - A deselected cycle at each code change.
     - ``march_trim_static`` on the march bench, fault ``march_trim_launch``
   * - DR43
     - The datasheet promised power-up without lost accesses, standby under 1 uA without the
       VDD current, and gave no start point for clock to Q.
     - minor
     - The three sentences say what the runs show.
     - datasheet only, no new run
   * - C1
     - The input latches reopen at the falling CLK edge while a long access at ss_cold with a
       3 ns high phase is still writing, so new data reaches the write drivers.
     - serious
     - The latches open only while CLK is low and RDEN, WREN and WE are low at the far ends
       of their lines, so no wordline driver can rise while the inputs pass. The pattern
       changes every input 0.5 ns after the edge and has a 3 ns high phase.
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
     - The trim procedure picks one code per process from the model at the four corners of
       the supply and temperature range and the corner's own point, and the column bench
       runs that code.
     - ``readback_0v72``, ``clk_to_q`` and ``split`` at every corner on the trim bench
   * - C4
     - A cross-coupled PMOS level converter leaves its low node floating between reads; at
       slow NMOS, fast PMOS, 85 C and 1.32 V it drifts to VDD/2 in microseconds.
     - serious
     - The level converter is a full latch on VDD with cross-coupled NMOS keepers.
     - ``lc_hold`` on the lc_hold bench at sf, 85 C, VDD 1.32 V over a long idle time
