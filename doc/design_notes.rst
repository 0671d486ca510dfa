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
