Design notes
============

Each note is a design failure met while building the macro, with its cause and the fix.
Figures name the run that made them. Runs were made with ``signoff sim`` on the schematic
netlists unless a note says otherwise.

Cell and column
---------------

Longer latch NMOS leaks more
   The plan put long channels in the latch to save leakage. In this kit a longer lv NMOS
   leaks more at ff_hot (reverse short-channel effect): 1.4 nA/um at 0.13 um, 7.9 at 0.3 um
   and 10.7 at 0.5 um, from single-device operating points. Only the latch PMOS got a long
   channel (0.15/0.5 um); the latch NMOS stays at minimum length.

Write driver too slow at 2 um
   A 2 um write stack took about 0.7 ns at ss_cold to pull a 28 fF bitline below 10% of
   VDDL (column write deck, ``tests/cases/array_write.sp``). The stacks are 4 um, which take
   0.39 ns and cost about 50 nA of standby over 16 columns.

Shared write tail
   One WE device under both data devices leaked 3 nA less per column, but its falling tail
   coupled into the inverted data node and doubled one side's write time at ss_cold
   (1.14 ns). Each side has its own stack.

Footer in the hold bench
   With the footer in the hold bench the forcing current lifted VGND and the margin read
   about 8 mV high. The hold bench ties VGND to VSS.

Butterfly of a monostable latch
   The first margin calculation, min(max gap, max -gap), gave a positive margin for a latch
   that cannot hold two states. The lobes are now taken with the known order of the two
   curves and a searched split point, and a test holds a monostable case.

Sense amplifier and level converter
-----------------------------------

Offset bench decided too early
   The first offset bench read the decision at 3.5 ns. At ss_cold the latch had not
   resolved, so the sign was noise and the sigma read about 30 mV. The decision is taken at
   4.5 ns, with SAE earlier in the bench.

Input pair at minimum length
   A 4 um x 0.13 um input pair gave 10.6 mV (tt) and 16 mV (ss_cold) of offset sigma, from
   the kit's length spread acting through short-channel threshold roll-off. The pair is
   6 um x 0.3 um, which gives 5.1 to 5.4 mV over 200 samples at every corner (sa_offset
   bench) and fires faster at ss_cold.

Plain cross-coupled converter too slow for Q = 0
   The falling Q path rose through the weak keeper PMOS and took 1.7 ns at ss_cold. Each
   pull-up now has a PMOS gated by its own side's input in series with the cross-coupled
   PMOS, so a side being pulled down has only VDD - VDDL of gate drive against it.

Outputs with an equaliser
   With SAE high while SARST was high, the tail pulled both latch nodes down, both outputs
   rose (0.85 V at tt) and Q changed during a write. The outputs are NOR gates with SARST,
   and the amplifier has no equaliser.

Local SAE buffer
   A buffer for SAE inside the amplifier doubled SAE to OUT at tt (0.28 to 0.53 ns). It was
   taken out; the timer's sixteen-times inverters drive the line.

First read after idle
   After a long idle the tail node floats up to about 0.6 V, so the first read is about
   0.15 ns slower at ss_cold. Not fixed.

Control and timer
-----------------

Set pulse too short
   With three inverters in the delayed side of the set pulse, the pulse latch never set at
   tt: the pulse ended before the feedback NAND had fallen. The delayed side now has four
   loaded inverters and a NOR that carries the select, and both latch gates are four-times
   NAND2.

Metastable pulse latch at the operating point
   ngspice's operating point left the pulse latch at 0.4 V with every enable half on.
   Benches set the latch by .ic to its idle state, and the ctrl bench starts one copy from
   each state to show that precharge comes on within one clock period.

Fan-out on the timed path
   The first buffers gave 0.9 ns from CLK to PCLK and another 0.6 ns to RDEN at tt, because
   minimum gates drove four-times inverters and 16 wordline drivers. The enables are now two
   stages from the pulse latch through four-times NAND2 gates and sixteen-times inverters.

Replica wordline ahead of the real one
   The replica wordline first followed PCLK directly while RDEN took two more stages, so the
   replica discharged ahead of the cells. RDEN is now two stages from the pulse latch, the
   same as PCLK, and the replica driver is a copy of the wordline driver.

Latches reopened too late at ss_cold
   With the latch enable taken from PRE_N, which is heavily loaded, the input latches
   reopened 9.5 ns after the CLK edge at ss_cold and VDDL 0.72 V (short column bench, 110 ns
   of the pattern), too late for the next address to be decoded. The enable is now
   NOR(CLK, PCLK), which reopens them at 8.8 ns. The write footer control lost two stages
   the same way (NOR of the write select and DONE). The access still fills most of the period
   at ss_cold: clock to Q is 6.97 ns in the macro run at ss_cold (see the CPU time note),
   and the latches reopen 8.8 ns after the edge, so little of the 10 ns period is left.

Hold time at ss_cold
   At ss_cold the latches closed about 1 ns after the CLK edge, three stages through the
   latch enable, while the pattern changes inputs 0.5 ns after the edge. A read that
   followed a deselected cycle took the next cycle's CEN and was cancelled halfway, and
   reads took the next address (column bench at ss_cold, VDDL 0.72 V, cycle 75 of the
   pattern). Each latch now delays its input by a long-channel inverter and a second
   inverter, about as long as the enable path, so the delays track over corners.

Macro operating point
   With all 256 latches free, the macro's operating point spent about five minutes in gmin
   stepping. Every cell is set by .ic to the inverse checkerboard (``benches/preset.spice``,
   typed out by ``scripts/gen_preset.py``), so a fill that fails is read back wrong.

DONE too late for the cycle
   DONE first came four inverters after the replica detector. The sense amplifier only
   needs SARST 1.2 ns after SAE at ss_cold (pair deck ``tests/cases/sa_pair.sp``), and the
   reset path already adds six stages, so DONE now comes two stages after the detector, as
   SAE does.

Bitlines left low after a write at ss_cold
   The first column bench run of the rebuilt control at ss_cold (VDDL 0.72 V, code 4,
   commit e801071) lost SAE in cycle 18, the first read after the 16 writes, and every
   bitline stayed low after its write. A short write bench (the first 62 ns of the
   pattern at ss_cold) showed PRE_N back on 9.7 ns after the edge, which left 0.4 ns of
   precharge, and DONE_N held low to 9.6 ns. Each step of the back half was a small gate
   with a large fan-out at ss_cold:

   - The NOR3 of PCLK, the replica wordline and WE (three stacked 1.8 um PMOS) took
     1.5 to 1.9 ns to follow the replica wordline down.
   - The minimum NAND2 that enables the DONE copy took 1.1 ns to lift its sixteen-times
     buffer, so the copy and DONE_N stayed on long after PCLK had fallen.
   - Two NOR2 gates pulled DONE_N into nine reset and write gates.

   The lows now meet in NAND3 gates of inverted signals, PRE_N has eight drivers, each
   enable latch has two reset gates, six gates drive DONE_N, the copy enable is a
   four-times NAND, and four detector gates drive the twelve sense enable gates. In the
   short bench PRE_N came back at 8.6 ns and DONE_N rose at 7.7 ns. The column bench at
   ss_cold then read the whole pattern with 0 errors (commit 9f19826).

Latch enable NOR3
   The input latches reopened through a NOR3 of RDEN, WREN and WE, with the same stacked
   PMOS. The lows now meet in a NAND3, as in the precharge enable. The column bench at
   ss_cold still gives 7.91 ns from the edge (commit 9f19826), over the 7 ns row, because
   DONE itself comes late.

DONE copy fired in a read
   With the faster copy enable, the control bench at ss_cold and code 0 counted 4 reads
   in which DONE came from the copy before SAE. The copy was enabled by SARST and PCLK,
   and SARST is released 2.2 ns after RDEN at ss_cold, while the replica at code 0 fires
   about 2 ns after PCLK. The copy is now enabled by PCLK and the inverse of RDEN, which
   rise from latches of the same size, so the copy is off in a read long before the
   replica can fire. The timer has an RDEN port for it. DONE then waited for SAE in every
   read, and with SARST still slow the column bench at ss_cold had 1 error, a smallest
   split of 15.9 mV and latches reopening at 8.42 ns (commit 77d0228).

SARST released late
   SARST is buffered from RDEN and carries the reset devices of 16 sense amplifiers. Its
   first stages were a minimum inverter and a four-times inverter, so SARST was released
   2.2 ns after RDEN at ss_cold, and at code 0 SAE waited for it (4.5 ns after the CLK
   edge in the control bench). The buffer is now an inv4, an inv16 and four inv16 in
   parallel, about a fan-out of four a stage.

Rebuild at ss_cold, runs so far
   Column bench (``signoff sim``, VDDL 0.72 V, default code 4) and control bench on the
   schematic, commit 55620a4 unless named. One ngspice thread each, on a shared machine.

   ==========  =====  ==========  =========  ========  ===========  ==========  ========
   Corner      Error  Clock to Q  Split      Replica   Precharge    Latches     CPU
               bits   (ns)        (mV)       lead (ns) wait (ns)    open (ns)   (min)
   ==========  =====  ==========  =========  ========  ===========  ==========  ========
   ss_cold     0      5.10        63.1       0.99      1.52         7.91        13.3
   sf_cold     0      3.03        103.1      0.035     0.95         4.87        13.0
   fs_hot      0      2.33        172.9      0.047     0.67         3.61        12.5
   tt [1]_     0      2.88        179.7      0.056     0.79         4.12        12.7
   ff_hot [2]_ 0      1.70        179.7      0.035     0.46         3.35        13.8
   ==========  =====  ==========  =========  ========  ===========  ==========  ========

   .. [1] commit 9f19826, before the DONE copy and SARST changes
   .. [2] commit 77d0228, before the SARST change

   The control bench met both of its rows at tt, ff_hot and sf_cold (PRE_N at most
   0.41 mV after one period, no read missed, DONE 80 to 280 ps after SAE, 7.9 to 8.3 CPU
   minutes). At ss_cold it missed both: one read of
   eight at code 7 overran the period, and a copy that powered up set with the CEN latch
   selected had PRE_N at 758 mV after one period (7.3 CPU minutes). The early SAE at
   ss_cold now samples a bitline that started up to 0.99 ns after the replica, because the
   next row select settles after the edge, so the split fell to 63 mV although every bit
   was read correctly. At sf_cold the earlier SAE leaves 103 mV at the default code, below
   the 120 mV row. The back half is the next step: DONE to PCLK
   low takes 1.0 ns, PCLK low to the replica wordline low 1.2 ns, and the replica wordline
   to PRE_N 2.0 ns at ss_cold.

Simulation
----------

Macro transient run twice
   With .meas cards in the netlist and a control section that runs the transient, ngspice
   ran the whole macro transient a second time after the control section, doubling the
   run (21 minutes each pass at tt). The macro deck passes the power window in by .csparam
   and measures in the control section.

Looser tolerance moves the slow corner
   A relative tolerance of 1e-3 ran the column bench 2.3 times faster than 1e-4, with its
   edges within 70 ps at tt (300 ns of the pattern). At ss_cold it moved clock to Q from
   6.84 to 7.48 ns and the split from 213 to 133 mV, and turned 0 errors into 3, because
   the access there nearly fills the period. The benches keep the project's 1e-4 and only
   widen the largest step to 200 ps, which changed nothing measurable. The whole macro
   behaved the same way: an earlier macro run at ss_cold at 1e-3 had 24 bit errors (the read
   right after a write of the same row, and a write after a deselected cycle), while the run
   at 1e-4 of commit 8321119 has none (see the CPU time note).

CPU time of the macro run (design review DR12)
   ``signoff sim signoff/sram16x16.toml macro --corner tt`` of commit 8321119, run on
   2026-12-24 with six ngspice runs sharing the machine's 8 cores, took 48 min 9 s of wall
   time and 93 min 34 s of user time for its two runs (tt, and tt at VDDL 0.65 V for the
   stretch row), so one macro run at tt takes about 47 CPU minutes on one core. Its
   figures: 0 bit errors, clock to Q 2.44 ns, power 206.9 uW (tt); 0 bit errors and 5.71 ns
   at 0.65 V. The same command at ff_hot took 95 min 48 s of user time (0 errors, 1.26 ns,
   265.5 uW) and at ss_cold 73 min 31 s (0 errors, 6.97 ns, 176.4 uW; at ss_cold and
   0.65 V, which no row asks for, every read failed). The macro run is over the 20 minutes
   that DR12 allows on one core. It needs a cut of about 2.4 times. The only cut found that
   keeps the whole pattern is a relative tolerance of 1e-3 (21 minutes a run at tt), which
   moves the slow corner's figures as the note above shows, so it is not taken. Left to
   try: fewer time points on the idle stretches of the pattern, where no line moves.

CPU time of the whole CI (design review DR12)
   ``.ci/run`` on a clean clone of commit bd07e9f, with an empty HOME, on 2026-12-24 took
   51 min 48 s of wall time and 406 min of user time on the machine's 8 cores, and ended in
   SIGNOFF OPEN with 143 tests passed. Its six macro runs (five corners and tt at 0.65 V)
   ran side by side and took most of the wall time. In that run the macro met
   ``function_corners`` at all five corners (clock to Q 1.26 ns at ff_hot to 6.97 ns at
   ss_cold; at tt, ff_hot and ss_cold the same figures as the ``signoff sim`` runs above).

   ``.ci/run`` on a clean clone of commit 2e2b844 (the drawn array added), with an empty
   HOME, on 2026-12-24, took 1 h 20 min 38 s of wall time and 604.9 min of user time
   (36,297 s, and 156 s of system time) on the machine's 8 cores, beside up to five study
   runs for its first six minutes, and ended in SIGNOFF OPEN with exit 0 and 196 tests
   passed. Every figure of sram16x16 was the same as in the run of bd07e9f except the
   offset sigma (5.13 to 5.40 mV with the 7-step search). Its macro runs took about 75 CPU
   minutes each, against 44 to 50 in the run of bd07e9f, with the hold and offset samples
   sharing the cores. That CI is three times the 200 CPU minutes allowed and would need
   about five hours on two cores.

Integration settings against a tight reference (design review DR19)
   We ran the column bench (``signoff sim ... trim``, whole pattern, VDDL 0.72 V, code 4,
   schematic of commit 2ac2410) at tt under five settings, and at ss_cold under two more
   beside the runs already in the tool notes. Each setting was a copy of the configuration
   in ``build/`` with only ``[spice] options`` changed, run on 2026-12-24 with up to eight
   runs sharing the machine's 8 cores, so the CPU times are rough. The bounds are the same
   errors as the reference, clock to Q within 1% and split within 3 mV.

   .. list-table::
      :header-rows: 1

      * - Setting
        - tt: errors, clock to Q, split
        - ss_cold: errors, clock to Q, split
        - Within bounds
      * - gear, reltol 1e-5 (reference)
        - 0, 3.5429 ns, 245.55 mV
        - 0, 6.8178 ns, 216.91 mV
        - 
      * - gear, 1e-4 (the project's)
        - 0, 3.5558 ns (+0.4%), 245.78 mV, 1,055 s
        - 0, 6.8401 ns (+0.3%), 211.92 mV (-5.0 mV)
        - tt only
      * - trapezoidal, 3e-4
        - 0, 3.5880 ns (+1.3%), 249.25 mV (+3.7 mV), 586 s
        - 0, 6.8456 ns (+0.4%), 214.57 mV (-2.3 mV)
        - ss_cold only
      * - trapezoidal, 5e-4
        - not run
        - 0, 6.8560 ns (+0.6%), 211.24 mV (-5.7 mV), 423 s
        - no
      * - trapezoidal, 1e-3
        - 0, 3.5999 ns (+1.6%), 252.08 mV (+6.5 mV), 372 s
        - 0, 6.9662 ns (+2.2%), 215.71 mV (-1.2 mV), 366 s
        - no
      * - trapezoidal, 1e-4
        - 0, 3.5511 ns (+0.2%), 246.01 mV (+0.5 mV), 642 s
        - 0, 6.8316 ns (+0.2%), 214.73 mV (-2.2 mV), 627 s
        - both

   Of the settings tried, only trapezoidal integration at 1e-4 meets the bounds at both
   corners, and the split error does not shrink steadily with the tolerance of the others.
   The trapezoidal runs at 1e-4 were made with ``signoff sim`` on copies of the
   configuration of commit 4f64f73 (the same column schematic as 2ac2410), with five other
   runs sharing the cores. They cost about the same as gear at 1e-4, so the change buys
   accuracy at ss_cold rather than time.
   The whole macro at trapezoidal 3e-4 read back with 0 errors at ss_cold (6.997 ns,
   178.0 uW) in about 32 CPU minutes, against about 37 for gear at 1e-4 in the earlier
   ``signoff sim`` run. The saving on the macro is much smaller than the 0.54 of the Newton
   iterations over its first 100 ns suggested, so a tolerance change alone cannot bring the
   CI under 200 CPU minutes.

CPU time of the offset bench
   The offset bench searched -60 to +60 mV in 9 halvings, and at 200 samples a corner it
   cost about 14 CPU minutes at tt (``signoff sim ... sa_offset --corner tt``), about 70 over
   the five corners, the largest part of the CI after the macro and column runs. Nearly all
   of it is the nine transients, not loading. The search now covers -32 to +32 mV, about six
   sigma, in 7 halvings (0.5 mV), and a sample whose offset lies outside the bracket prints
   no figure, so its run fails instead of reporting the bracket's edge. At ss_cold, 200
   samples gave a sigma of 5.34 mV (-15.25 to 15.75 mV) in 623 CPU seconds, a run made with
   trapezoidal integration at 3e-4 during the study above.

Layout
------

Drawn cell shape differs from the wire estimates
   The drawn cell is 2.74 um along the wordline and 3.965 um along the bitline (about the
   10.9 um2 that the estimates assumed, but turned by 90 degrees). The wordlines are 43.8 um
   long rather than 67.2 um, and each column holds 63.4 um of cells rather than 41.6 um, so
   the bitline and VGND wires will carry about half again the estimated length once the
   column is extracted, and the split at a given code will drop. This is still to be
   measured on the extracted column.

Bitlines of neighbouring columns side by side
   In the extracted array of the CI run of commit 2e2b844 (``build/signoff/sram_array``),
   BL15 carries 23.9 fF of wiring capacitance and BLB15 14.9 fF, of which 11.2 fF lies
   between BL15 and BLB14 of the next column, because the slices abut with BL of one column
   beside BLB of the other on Metal2. The estimate was 10.3 fF a bitline with no coupling.
   In a read the neighbour's falling bitline pulls BL15 down through that coupling, by
   roughly a third of the neighbour's swing, which can cancel much of a 120 mV split. The
   slices are to be mirrored so that like lines meet, or a supply line placed between them,
   before the column is simulated extracted. Each column's VGND carries 21.4 fF against the
   8.3 fF estimated.

Estimated wire loads in the LVS schematic
   LVS of the array failed while the schematic held the estimated ``cparasitic`` wire loads,
   which are ideal elements to the LVS. The layout target writes a copy of the cell, column
   and array netlists without them into ``build/layout/`` for the LVS.

Rule script as a sign-off bench
   The project's own LU.b and wide-line spacing script reads the drawn GDS. As a command
   bench of the array configuration it gives no figure, because ``signoff`` requires a
   command bench to read ``$SIGNOFF_NETLIST``. Its rows stand in ``signoff/pending`` with a
   ``tool:`` reason, and ``make check`` runs the script with ``--gate``, which fails on any
   violation, on a rule with nothing to measure for LU.b, or on a missing or garbled input.

Measurements
------------

ngspice control language
   ``$r.q`` reads ``.q`` as part of the variable name (``{$r}.q`` works), ``vector(16)``
   holds 0 to 15, not zeros, a parameter named ``ln`` collides with the function, and a
   netlist ``.meas`` result is not visible inside ``.control``.

Equal time stamps
   The measurement rejects a waveform whose time does not increase. Two break points one
   rounding step apart printed as the same number in the tests' own writer; test times are
   rounded to 0.1 fs. ngspice's runs print ten digits (numdgt), about 0.1 fs at 790 ns.
