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

Timing rebuild, first attempt (not adopted)
   A rebuild of the control and timer after design review DR14 to DR27 was made on commits
   e801071 to 4306fd5, which the history keeps through the merge f736429 without their
   changes. PCLK, RDEN and WREN became set-reset latches of one size reset from DONE_N, the
   replica wordline rose through a copy of the RDEN line's load, DONE came from SAE in a
   read and from a loaded copy of the SAE buffer otherwise, and the precharge and the
   input latches waited for the wordlines and WE to fall. The column bench (``signoff
   sim``, default code, drawn column) at commit 55620a4 gave at ss_cold 0 errors, 5.10 ns
   and 63.1 mV, the replica wordline 0.99 ns ahead of the real one and the latches
   reopened 7.91 ns after the edge. At sf_cold it gave 3.03 ns and 103.1 mV, at fs_hot
   2.33 ns and 172.9 mV, and on earlier commits of the attempt 2.88 ns and 179.7 mV at tt
   (9f19826) and 1.70 ns at ff_hot (77d0228). The control bench at ss_cold missed the
   power-up row (758 mV, against 0.049 mV for the earlier control) and lost one read of
   eight at code 7. Since it breaks a row that the earlier control meets, and the split
   at ss_cold falls below 120 mV, the earlier control stays. The causes found on the way
   were these:

   - The bitlines stayed low after every write at ss_cold, with PRE_N back 9.7 ns after
     the edge. A NOR3 of stacked PMOS took 1.5 to 1.9 ns to follow the replica wordline
     down, a minimum NAND2 held the DONE copy on, and two gates drove DONE_N into nine
     loads. The lows then met in NAND3 gates of inverted signals, with more drivers on
     DONE_N, PRE_N and the latch resets.
   - The DONE copy fired in four reads at code 0, because its enable waited on SARST, which
     was released 2.2 ns after RDEN. The copy was then enabled by PCLK and the inverse of
     RDEN, and SARST buffered at about a fan-out of four a stage.
   - The back half stays too slow at ss_cold. DONE to PCLK low takes 1.0 ns, PCLK low to
     the replica wordline low 1.2 ns and the replica wordline to PRE_N 2.0 ns, so the input
     latches reopen late, the next row select settles after the edge, and the real
     wordline starts up to 0.99 ns after the replica. This is the next step.

   The control bench of the attempt held ten copies with their decoders and line loads,
   about 8 CPU minutes a corner, too heavy for the CI.

Timing rebuild, second attempt (not adopted)
   The second rebuild, commit aac778b, which the history keeps through the merge b59d92b
   without its changes, starts from the first attempt's control and timer. Each step below was
   tried on short runs of the column bench at ss_cold (the first 21 cycles of the pattern,
   ``signoff sim ... trim --corner ss_cold`` on copies of the working tree, 2026-12-24, with
   up to eight other runs sharing the cores), and read from the waveforms of PCLK, RDEN,
   the wordlines, SAE, DONE_N, PRE_N and EN. Times are after the CLK edge.

   - The back half set the front half's timing. The latches reopened 7.5 to 8.0 ns after
     the edge through five stages from RDEN low, the next row select and read select
     settled at the edge, RDEN rose 0.4 ns after PCLK in a read after a write, and the real
     wordline came 0.55 to 0.9 ns after the replica (split 74 to 96 mV). The latch enable
     became a NAND of NOR(RDEN, WREN) and NOR(WE, CLK) with one inverter, three stages, and
     the precharge enable a NAND3 of the set pulse, PCLK low and NOR(RWLR, WE), two stages
     from the replica wordline. The latches then reopened at 6.9 ns in reads and 7.2 ns in
     writes, RDEN rose with PCLK, and the split came back to 120 to 138 mV.
   - Loading PCLK costs every access. An inverter of 16 units for PCLK low and a third reset
     gate on each enable latch set PCLK 0.06 ns later and moved SAE and the back half later
     with it, so they were taken out.
   - Eight output gates and three set gates on each enable latch set PCLK 0.70 ns after the
     edge, against 0.84 ns with four and one. A larger detector and SAE buffer loaded the
     replica bitline and fired SAE 0.1 ns later, and a wordline driver with a 4.8 um pull-down
     loaded its own gate and raised the wordline 0.15 ns later. Neither was kept.
   - The first edge after power-up started an access. From a power-up state in the middle of
     an access, the latches, which now wait for RDEN, WREN and WE low, opened 2.27 ns after
     power-up, just after the control bench's first edge at 2.2 ns. That edge started an
     access from the CEN latch's power-up state, and PRE_N was still falling one period after
     power-up (654 mV at ss_cold, copy p101). Clearing the CEN latch on DONE fixed that, but
     the latch then had to flip back once it reopened, which set RDEN 0.45 ns late in reads
     after writes at the default code and lost one read of four at code 7. The control then
     got a hold-off flag, set by DONE while PCLK is high and cleared once the latches open,
     that keeps every select low in between. The same copy then ended at 0.0026 mV.
   - Code 7 of a 6 to 41 stack range took 5.8 ns from the edge to SAE at ss_cold and kept DONE
     up past the next edge. The range became 12 to 33 stacks, 12 + 3 x (7 - code), with the
     default code unchanged at 21 stacks. Code 7 then reached SAE 4.2 ns after the edge and
     every read of the control bench passed at both codes.
   - In reads where every address bit changes, the minimum row-select inverter, which drives
     both wordline drivers of its row, settled late and the replica led the real wordline by
     0.108 ns (full column bench at ss_cold). The inverter became four units.
   - At sf_cold the split at the default code fell to 107 mV, because the NAND detector trips
     higher with fast PMOS. The replica bitline was given the wire of a drawn bitline,
     22.45 fF, which raised the split of the short runs at sf_cold only to 113 mV, from 106 to
     112 mV, while it moved SAE 0.08 ns later at ss_cold. The split at sf_cold stays under
     120 mV at the default code. The detector's threshold follows the PMOS, and the trim
     code, picked per process by the procedure that is not built yet, is meant to cover it.
   - A third write gate was given the name of a WE driver. ngspice kept both, since their
     devices differ in name, so the circuit was as drawn, and the gates were named apart.

   The circuit of commit aac778b was run with ``signoff sim`` on its tree, the column bench
   (``trim``, drawn column) and the control bench (``ctrl``) at every corner, with
   trapezoidal integration at 1e-4 and trtol=10, on 2026-12-24 beside up to eleven other runs.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Clock to Q
        - Split
        - Replica lead
        - Precharge wait
        - Latches open
        - Write margin
        - Power-up PRE_N
      * - ss_cold
        - 4.642 ns
        - 129.45 mV
        - 0.071 ns
        - 0.743 ns
        - 6.655 ns
        - 2.041 ns
        - 0.245 mV
      * - sf_cold
        - 2.951 ns
        - 110.42 mV
        - 0.028 ns
        - 0.405 ns
        - 4.177 ns
        - 1.102 ns
        - 0.210 mV
      * - tt
        - 2.511 ns
        - 141.15 mV
        - 0.033 ns
        - 0.349 ns
        - 3.671 ns
        - 1.048 ns
        - 0.100 mV
      * - ff_hot
        - 1.482 ns
        - 143.44 mV
        - 0.025 ns
        - 0.196 ns
        - 3.408 ns
        - 0.602 ns
        - 0.132 mV
      * - fs_hot
        - 2.265 ns
        - 179.94 mV
        - 0.036 ns
        - 0.303 ns
        - 3.586 ns
        - 0.998 ns
        - 0.090 mV

   Every corner read back with 0 errors, and on the control bench SAE rose in every read at
   codes 0 and 7, with DONE at least 80 ps after it (ff_hot). Clock to Q at ss_cold stays over
   the 4.2 ns target. In a short run at ss_cold the path took 0.72 ns from CLK to PCLK,
   1.00 ns from PCLK to the read wordline, 2.05 ns from the wordline to SAE for 145 mV of
   split, and 0.94 ns from SAE to Q. Each logic stage takes 0.4 to 0.55 ns there, and the
   worst cell's bitline needs about 1.9 ns after its wordline for 120 mV, so a further cut
   needs fewer stages in front of the wordline or a faster read stack, which the standby
   row holds back. The control bench grew from two copies of the control to ten with their
   timers, and it took 260 to 300 CPU seconds a corner.

   The whole macro of the rebuild (``signoff sim ... macro`` at ss_cold and ff_hot on the
   tree just before aac778b, with the replica bitline at 12.7 fF and trtol at its default,
   2026-12-24, beside up to eleven other runs) read back with 0 errors at both corners, with
   clock to Q 4.666 ns at ss_cold and 0.943 ns at ff_hot. Its power was 290.28 uW at ss_cold
   and 456.09 uW at ff_hot, against 181.9 and 275.8 uW for the earlier control (the
   trapezoidal runs on commit 91dcd32 in the note on integration settings). Short runs of
   the column bench at tt and VDDL 0.72 V (``signoff sim`` with a 400 ns stop, on copies of
   the trees of aac778b and c669c20) drew 232 uA from VDDL over 200 to 400 ns against
   103 uA for the earlier control. With the blocks on separate supplies (a 300 ns run on a
   copy of aac778b's tree) the control drew 148 uA and the timer 72 uA over 100 to 300 ns, nearly all of it in the
   first 1.5 ns after the edge and around DONE, and nothing between accesses. The macro at
   tt on the tree of aac778b (trtol=10, the same day, beside the CI of commit 0faf113) read
   back with 0 errors and clock to Q 1.771 ns, and took 352.12 uW, over the 300 uW power
   row, which the earlier control meets at 214.1 uW. Four output gates and one set gate on
   each enable latch, in place of eight and three, took only 19 uA of it. The earlier
   control stays. The next attempt has to reach these timing figures with a fraction of
   the switched capacitance: smaller enable latches with a buffer on each line, a scaled
   copy of the SAE buffer and its load, and fewer and smaller gates on the slowly moving
   lines, each weighed on the column bench's VDDL current as well as its timing.

Timing rebuild, third attempt (adopted)
   Starting from the second attempt (commit aac778b), each change was weighed on the column
   bench's VDDL current as well as its timing. The current came from copies of the column
   bench in which each group of the control's and timer's gates has its own VDDL source,
   run with ``signoff sim ... trim --corner tt`` for 400 ns at VDDL 0.72 V and averaged over
   200 to 400 ns, where reads and writes alternate. The timing came from the same bench at
   ss_cold stopped at 230 ns (21 cycles). All runs were on copies of the tree in
   ``build/var/`` on 2026-12-25, with up to eleven runs sharing the 8 cores. On these
   probes the control before this rebuild (commit 08803eb) drew 104.6 uA and the second attempt
   231.3 uA. The largest of the second attempt's groups were the full-size copy of the SAE
   buffer (14.4 uA), the precharge gates (22.9 uA), the set gates (20.9 uA), the SARST
   chain (21.5 uA), the SAE buffer (26.8 uA) and the latch enable (17.8 uA).

   Failures met on the way, each with its fix:

   - A first cut with one set gate, four output gates and one reset gate on each enable
     latch and one NOR3 gate for ckpc set PCLK 0.85 ns after the edge in the first write at
     ss_cold and 1.18 ns in later ones, against 0.72 ns: each late back half delayed the
     start of the next access. Two set gates and six output gates now set each line about
     0.75 ns after the edge; eight output gates with two set gates set it 0.06 ns later than
     six, since they load their own line and the set pulse.
   - With the latches restored but one reset gate each and a smaller latch enable, DONE
     reached the latch's inner node in 0.72 ns and PCLK fell 0.86 ns later, against 0.52
     and 0.66 ns, and the accesses slipped until the write of cycle 19 did not start. Two
     reset gates each stay.
   - An x4 inverter in the middle of the SARST chain released SARST so late that SAE rose
     0.42 ns later at ss_cold. The middle stage stays x16, and two x16 inverters drive the
     line, as in the earlier control.
   - One NOR3 gate for ckpc driving three set gates, with the hold-off at the supply end of
     its PMOS stack, rose so late at ss_cold that PCLK came 1.34 ns after the edge from the
     15th cycle on. The hold-off now drives the PMOS at the output end, and ckpc drives only
     the precharge's set gate.
   - The replica bitline, restored from PRE_N, brought the detector low again only 0.5 ns
     before the next edge at ss_cold (short run of aac778b), so any slower back half ran
     into the next access. A 4 um PMOS on the replica wordline now restores it as soon as
     the replica stacks are off.
   - A copy of the SAE buffer at exactly a third of its size and load fired DONE in writes
     0.23 ns later than a lighter copy, and the latches reopened 7.14 ns after the edge at
     ss_cold. The copy keeps three quarters of a third of the SAE line's load and half of
     the real NAND stage; the write window row holds its margin (table below).
   - With an x4 inverter for sarst_n and three sense enable NAND gates, SAE at code 7 and
     ss_cold fell only once the replica bitline was restored, and DONE was still up 0.3 ns
     into the next period, so the control bench counted 3 missed reads. With an x16 inverter
     DONE_N rose 11.84 ns into the bench, and with four NAND gates as well 11.68 ns, against
     12.32 ns, each before the next period at 12 ns; the bench counts no miss.
   - With these changes the probe drew 179.1 uA, and the whole macro at tt (``signoff sim
     ... macro --corner tt`` on a copy of that tree) read back with 0 errors at 1.897 ns but
     took 307.6 uW, over the power row. The macro's VDDL rose 1.5 times as much as the
     probe's. The PCLK latch, which drove a copy of the RDEN line's load to start the
     replica, was then removed: the replica wordline driver takes a NOR of RDEN and WREN at
     the far ends of the lines (``sram_wldrvr``), the reset gates take DONE_N alone, the
     precharge and the hold-off take a NOR of the two lines, and the copy of the SAE buffer
     is enabled by WREN. The probe fell to 155.9 uA.
   - With 0.6 um NMOS on both NOR inputs the replica wordline rose 0.26 ns after the write
     wordline in writes, because the node between the PMOS discharges through the WREN
     NMOS, and up to 0.13 ns after the read wordline in reads (0.16 ns with the WREN NMOS at
     1.2 um). At 0.9 um it led the read
     wordline by 0.14 ns and the split at ss_cold fell to 122 mV. The RDEN NMOS is 0.75 um
     and the WREN NMOS 0.9 um: the replica wordline then lies within 0.05 ns of the real
     one in reads and writes at ss_cold on the short run.

   - With four sense enable NAND gates the whole column bench gave clock to Q 0.084 ns
     sooner at ss_cold than with three, and the split at the default code fell to
     124.22 mV at ss_cold and 103.86 mV at sf_cold, against 129.92 and 108.93 mV. Three
     NAND gates and the x16 inverter for sarst_n stay; the control bench then counts no
     missed read at any corner.
   - At the fast_wcs crossing (``make crossings`` on commit f0c866f, note on the crossings)
     the write window was 0.319 ns, under the 0.4 ns row: worst-case wire slows the cell's
     flip while the fast control brought FOOT back on one stage after DONE_N. FOOT now
     returns three stages after DONE_N, through two inverters of DONE_N that no other gate
     sees, and still one stage before the write wordline falls. On the column bench
     (``signoff sim`` on the tree of commit f0c866f with that change, 2026-12-25) the write
     window became 0.443 ns at fast_wcs, 2.497 ns at slow_bcs and 0.734 to 2.540 ns at the
     five corners, with 0 errors and the other figures within 0.03 ns and 0.1 mV of the
     table below, which was run before the change.

   Other sizes tried, each on the column bench's VDDL probe at tt and 0.72 V or on the
   short run at ss_cold above, that the netlists no longer describe:

   - Latch enable: a chain of five stages from the last low reopened the latches 7.5 to
     8 ns after the edge at ss_cold, and two ENB NAND gates in place of three 0.1 ns later.
     Three NOR gates, three NAND gates and two inverters drew 18 uA against 15 uA now.
   - Precharge: a chain of four stages from the last low took 2 ns at ss_cold. Eight NAND3
     gates with three idle gates drew 23 uA against 16 uA now.
   - SARST: four x16 inverters on the line drew 4 uA more than two.
   - WE: four x16 inverters from three NAND gates drew 2.4 uA more than two from two.
   - Enable latches: four output gates set the line 0.14 ns later at ss_cold than six.
   - Sense enable copy: enabled from SARST, which is released 2.2 ns after RDEN at ss_cold,
     it fired DONE before SAE at code 0, so WREN enables it now.

   The adopted circuit, run with ``signoff sim`` on the tree of this rebuild (column bench
   ``trim`` on the drawn column and control bench ``ctrl``, every corner, 2026-12-25, with
   up to eleven runs sharing the 8 cores), drew 154.4 uA on the probe at tt:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Clock to Q
        - Split
        - Replica lead
        - Precharge wait
        - Latches open
        - Write margin
        - Power-up PRE_N
        - SAE to DONE
      * - ss_cold
        - 4.739 ns
        - 129.92 mV
        - 0.025 ns
        - 0.906 ns
        - 6.575 ns
        - 1.777 ns
        - 0.409 mV
        - at least 0.52 ns
      * - sf_cold
        - 3.048 ns
        - 108.93 mV
        - 0.012 ns
        - 0.474 ns
        - 4.158 ns
        - 0.990 ns
        - 0.308 mV
        - at least 0.32 ns
      * - tt
        - 2.569 ns
        - 135.65 mV
        - 0.003 ns
        - 0.438 ns
        - 3.625 ns
        - 0.906 ns
        - 0.151 mV
        - at least 0.18 ns
      * - ff_hot
        - 1.521 ns
        - 139.74 mV
        - 0.000 ns
        - 0.237 ns
        - 3.378 ns
        - 0.518 ns
        - 0.181 mV
        - at least 0.10 ns
      * - fs_hot
        - 2.287 ns
        - 169.28 mV
        - 0.003 ns
        - 0.402 ns
        - 3.562 ns
        - 0.838 ns
        - 0.141 mV
        - at least 0.22 ns

   Every corner read back with 0 errors on the column bench, and SAE rose in every read at
   codes 0 and 7 on the control bench. Clock to Q at ss_cold stays over the 4.2 ns target
   and under the specification's 5 ns. The split at sf_cold at the default code stays under
   120 mV, as in the second attempt (110.42 mV): the NAND detector trips higher with fast
   PMOS, and the trim procedure, not built yet, picks the code per process. The whole
   macro's figures come from the CI run of commit 30faf37 (note on the CI's CPU time): 0
   errors at every corner and at tt with VDDL 0.65 V, clock to Q 1.815 ns at tt, 4.871 ns
   at ss_cold and 0.976 ns at ff_hot, and 275.89 uW at tt, under the power row's 300 uW
   (214.5 uW with the control before the rebuild, CI of 0faf113).
   With FOOT's later return (commit 1295fe1, CI of that commit) the macro read back with
   0 errors at every corner and at 0.65 V, with 276.64 uW at tt and clock to Q 4.865 ns at
   ss_cold, and the column bench's write window was 0.734 ns at its smallest (ff_hot).

Timing order with mismatch, run by ``make mismatch-order`` and never by CI
   The replica path and the real path are separate devices, so mismatch moves the margins of
   the timing-order rows, which the corners alone do not show. ``make mismatch-order`` runs
   the control bench and a short column bench at ss_cold and ff_hot with 20 mismatch samples
   each, fixed seeds, and the bounds of the project rows, which signoff judges sample by
   sample. The short column bench is the column bench over the first 22 cycles of the
   pattern, stopped at 240 ns: the fill, a read of word 0 right after the write of word 15
   (every address bit changes), a write that flips word 0, a read of word 1 after that write
   and a write that flips word 1. Without mismatch its worst figures equal, to 0.001 ns,
   those of the whole pattern in the CI of commit 1295fe1 (replica wordline 0.023 ns,
   precharge wait 0.237 ns, latches open 6.545 ns, write window 0.734 ns). As in the
   project rows, the column figures are taken at VDDL 0.72 V, so ff_hot runs the column at
   0.72 V and the control bench at 0.88 V. The column bench holds the drawn, extracted
   column.

   The run was ``make mismatch-order`` (``signoff run -j 3``) on commit d862019, 2026-12-25,
   with other work sharing the 8 cores. It took 70 minutes of wall time and 204 CPU minutes
   (12,254 s), 137 to 209 s a control-bench sample and 122 to 166 s a column sample. The
   nominal figures come from ``signoff sim`` with ``--samples 0`` on the same commit and day.
   The verdict was SIGNOFF FAIL, with 5 of 6 spec items passed. replica_wordline misses at
   ss_cold in 11 of 20 samples, 0.446 ns at worst (sample 18). Every other row holds in every
   sample.

   .. list-table::
      :header-rows: 1

      * - Row
        - Limit
        - ss_cold, nominal
        - ss_cold, worst of 20
        - ff_hot, nominal
        - ff_hot, worst of 20
      * - ctrl_powerup (mV)
        - at most 50
        - 0.408
        - 0.454
        - 0.181
        - 0.202
      * - sae_every_read (missed reads), least SAE to DONE
        - 0
        - 0, 0.50 ns
        - 0, 0.48 ns
        - 0, 0.10 ns
        - 0, 0.08 ns
      * - replica_wordline (ns)
        - at most 0.1
        - 0.023
        - 0.446, missed
        - 0.0002
        - 0.028
      * - precharge_after_wordline (ns)
        - at least 0
        - 0.906
        - 0.739
        - 0.237
        - 0.208
      * - latch_reopen (ns)
        - at most 7
        - 6.545
        - 6.907
        - 3.378
        - 3.384
      * - write_window (ns)
        - at least 0.4
        - 2.545
        - 2.131
        - 0.734
        - 0.677
      * - readback_0v72_default (bits, stretch)
        - 0
        - 0
        - 0
        - 0
        - 0
      * - split at the default code (mV, no row here)
        - at least 120 (stretch)
        - 130.74
        - 90.94
        - 140.34
        - 120.18

   SAE to DONE is read on the control bench's 20 ps grid. The replica misses for two causes,
   both seen in the wordline crossings of the 20 ss_cold samples:

   - The replica wordline driver and each row's driver differ by their own mismatch. In the
     read of word 1 (one address bit changes) the real wordline minus the replica one had a
     mean of 0.037 ns and a standard deviation of 0.076 ns, and 6 samples lay over 0.1 ns,
     4 with the real wordline late and 2 with it early. The replica wordline alone spread by
     0.069 ns and the real one by 0.044 ns (standard deviations). At ff_hot the difference
     spread by 0.013 ns.
   - In the read of word 0 after the write of word 15 the row select settles after RDEN in
     some samples, and the real wordline waits for it while the replica does not. The mean
     lag was 0.109 ns and the standard deviation 0.131 ns. A rerun of sample 18 with the
     decoder's nodes saved (ngspice on a copy of its deck) showed the latches reopening
     6.6 ns after the write's edge, A_N1 settling 1.48 ns before the read's edge, the
     predecode line 0.23 ns before it and the row select 1.07 ns after it, 0.32 ns after RDEN.
     The nominal deck rerun the same way gave the row select 0.51 ns after the edge, only
     0.22 ns ahead of RDEN. From the latches reopening to the row select the decode took
     3.9 ns in the nominal run and 4.3 ns in sample 18, and the latches reopen 6.4 to 6.9 ns
     after the edge, so the decode ends close to the next RDEN.

   No read failed, but the late wordline costs split. The read of word 0 in sample 12,
   with the real wordline 0.41 ns behind the replica, had 90.9 mV at SAE against 141.5 mV
   in the same sample's read of word 1. The circuits are unchanged. A fix has to cover
   both causes. The replica driver could take the row-select delay too (a replica row
   select in the decoder), or the address could settle earlier (latches reopened sooner or
   a shorter decode), and the replica and wordline drivers need larger devices to bring
   their spread well under 0.1 ns. latch_reopen at ss_cold came within 0.093 ns of its
   7 ns bound (sample 2) and the write window at ff_hot lost 0.057 ns, so neither can give
   up much for such a fix.

   The first run of this configuration (commit 48a21d5) ran only ss_cold, because a sampled
   row runs at the typical corner alone unless it names its corners. Each row now names
   both. The other three corners, the crossings and more than 20 samples were not
   run, so no yield is claimed, and the short pattern holds only two reads, of rows 0 and 1.

Replica wordline under mismatch, fix attempts
   The short column bench with mismatch was run again on commit 533f549, after the timer
   rework (``signoff sim -j 3 --samples 20 --corner ss_cold --out build/replica/base
   mismatch/sram16x16_order.toml column_short``, 2026-12-25, 12.6 minutes of wall time and
   2,133 CPU seconds, with other work sharing the 8 cores). replica_wordline missed in 8 of
   20 samples, 0.338 ns at worst (sample 12). In the read of word 1 the real wordline minus
   the replica one had a mean of +0.029 ns and a standard deviation of 0.074 ns. In the read
   of word 0 after the write of word 15 samples 12 and 18 lagged by 0.338 and 0.254 ns,
   because the row select settled after RDEN.

   Both causes come from NMOS that switch with little overdrive at ss_cold. A driver bench
   (RDEN ramp into the timer and one row's read driver, 40 seeds, the kit's mismatch
   switched off device by device with ``mm_ok=0``) gave the difference a standard
   deviation of 0.086 ns, and 0.041 ns with the replica's 0.75 um RDEN NMOS alone left
   ideal. In the row driver the NAND NMOS on RDEN took most of the rest. The kit's lv NMOS
   also shows a strong reverse short-channel effect at ss_cold. At VGS = VDS = 0.72 V and
   -20 C a 1.2 um device carries 36 uA at 0.13 um, 62 uA at 0.26 um and 55 uA at 0.52 um,
   against 110, 114 and 77 uA at ff_hot (85 C). A longer NMOS is therefore faster and
   spreads less at ss_cold and costs little at ff_hot, while its gate area grows. The
   attempts below use that.

Attempt 1, longer NMOS in the wordline drivers (not kept)
   The NAND NMOS of ``sram_wldrv`` went from 1.2/0.13 um to 1.2/0.26 um, and the replica
   driver's RDEN NMOS from 0.75/0.13 um to 0.9/0.52 um, which the driver bench put at the
   same delay. The run as above (``--out build/replica/a1``, uncommitted tree on 533f549,
   ``-j 2``, 19.1 minutes, 2,247 CPU seconds) took the spread of the read of word 1 from
   0.074 to 0.017 ns, but left its mean at +0.049 ns, and the late row select stayed
   (0.333 ns in sample 12, 0.226 ns in sample 18). replica_wordline missed in 2 of 20
   samples. Clock to Q at the default code fell by about 0.25 ns (4.36 to 4.53 ns).

Attempt 2, longer NMOS in the decode as well (adopted)
   On top of attempt 1, the stacked NMOS of ``sram_nand2`` (predecode and row select) and
   the data and output NMOS of ``sram_latch`` went to 0.26 um, and the replica driver's
   RDEN NMOS to 0.8/0.52 um to take up the mean. The latch's enable devices keep their size,
   so EN and ENB carry the same load. In the read of word 0 of the nominal deck at ss_cold
   (ngspice on a copy with the decoder's nodes saved) the row select now settles 1.55 ns
   before RDEN, against 0.43 ns on 533f549, and in sample 12 1.31 ns before it, against
   0.22 ns after it. The old row select in the read of word 1 falls 0.54 ns before RDEN,
   against 0.37 ns, and in sample 12 0.27 ns against 0.01 ns.

   The same run (``--out build/replica/a2``, ``-j 2``, 19.2 minutes, 2,285 CPU seconds) and
   the same at ff_hot (``--out build/replica/a2ff``, 20.2 minutes, 2,410 CPU seconds) were
   made on the circuits of commit 1daaee7 before it was committed:

   .. list-table::
      :header-rows: 1

      * - Figure, 20 samples
        - Bound
        - ss_cold, 533f549
        - ss_cold, attempt 1
        - ss_cold, attempt 2
        - ff_hot, attempt 2
      * - replica_wordline (ns)
        - at most 0.1
        - 0.035 to 0.338, 8 missed
        - 0.041 to 0.334, 2 missed
        - 0.010 to 0.042
        - 0.045 to 0.066
      * - precharge_after_wordline (ns)
        - at least 0
        - 0.730
        - 0.736
        - 0.733
        - 0.214
      * - latch_reopen (ns)
        - at most 7
        - 6.800
        - 6.614
        - 6.430
        - 3.385
      * - write_window (ns)
        - at least 0.4
        - 1.830
        - 1.855
        - 1.755
        - 0.600
      * - split at the default code (mV)
        - no row here
        - 103.39
        - 111.16
        - 113.59
        - 122.82
      * - clock to Q at the default code (ns)
        - no row here
        - 4.600 to 4.927
        - 4.361 to 4.528
        - 4.392 to 4.569
        - 1.422 to 1.458

   Each cell gives the worst of 20 samples or their range, and every sample read back with 0 errors. At
   ss_cold the read of word 1 had the real wordline minus the replica one at a mean of
   +0.010 ns and a standard deviation of 0.017 ns, and the read of word 0 +0.008 and
   0.018 ns. At ff_hot the replica is now the later one, by 0.041 to 0.066 ns, because the
   0.52 um device gains less than the 0.26 um pair from ss_cold to ff_hot.

   The trim bench (``signoff sim -j 1 --corner ss_cold,ff_hot --out build/replica/trim
   signoff/sram16x16.toml trim``) and the control bench (``signoff sim -j 2 --corner
   ss_cold,ff_hot --out build/replica/ctrl signoff/sram16x16.toml ctrl``) ran on the same
   tree without mismatch:

   .. list-table::
      :header-rows: 1

      * - Figure
        - ss_cold, 533f549
        - ss_cold, attempt 2
        - ff_hot, 533f549
        - ff_hot, attempt 2
      * - picked code
        - 3
        - 0
        - 3
        - 0
      * - clock to Q at the picked code (ns)
        - 4.7685
        - 4.4039
        - 1.477
        - 1.4821
      * - split at the picked code (mV)
        - 128.86
        - 131.38
        - 121.69
        - 125.91
      * - replica skew (ns)
        - 0.0085
        - 0.0025
        - 0.0023
        - 0.0558
      * - precharge wait (ns)
        - 0.8947
        - 0.9023
        - 0.2336
        - 0.2423
      * - latches open (ns)
        - 6.4844
        - 6.2141
        - not quoted
        - 3.3776
      * - write margin (ns)
        - 2.2965
        - 2.1819
        - 0.6642
        - 0.6599

   At ss_cold both codes read the pattern back with 0 errors, code 0's calibration run read
   123.20 mV at 85 C, and the default code gave 4.5548 ns and 141.79 mV. At ff_hot code 0's
   calibration run read 126.15 mV and the default code gave 1.5218 ns and 136.22 mV. The
   replica skew at ff_hot rose from 0.0023 to 0.0558 ns, which is the cost of the longer
   replica device. The same trim run simulated VDDL 0.65 V at both processes, where no row
   of this run is judged: ff_hot read back with 0 errors, and at ss_cold SAE never rose in
   cycle 18 (22 errors), as it failed at that point after the timer rework (19 errors on
   c756e1d). The trim run took 42.5 minutes on one core (2,547 CPU seconds). The control
   bench (2.8 minutes, 285 CPU seconds) missed no read at codes 0 and 7, left PRE_N at
   0.409 mV (ss_cold) and 0.182 mV (ff_hot) one period after power-up, and kept SAE to DONE
   at 480 ps (ss_cold) and 80 ps (ff_hot) at its smallest.

   The longer gates add about 2.5 um2 to each of RDEN and WREN and 0.3 um2 to each row
   select, some 40 fF switched in an access. At tt and 0.8 V and 100 MHz that is about
   3 uW on the 288.6 uW of the CI of d09bb8d, an estimate, since the macro bench was not
   run. Not run: the macro, the crossings, the corners tt, sf_cold and fs_hot, the
   control bench with mismatch, the input timing runs (the latch's data NMOS is now
   stronger, which may move hold) or more than 20 samples.

Trim range and the replica fault after the replica wordline fix
   The CI of commit cde7ce2 (2026-12-25, clean clone, empty HOME, 8 cores, nothing else
   running) ran the adopted fix at every corner. Every judged row was met: 0 errors in the
   whole macro at all five corners (clock to Q 0.998 ns at ff_hot to 4.754 ns at ss_cold),
   clock to Q 1.802 ns and power 290.8 uW at tt, and on the column bench at the picked code
   clock to Q 4.404 ns at ss_cold (4.769 ns in the CI of d09bb8d) with splits of 125.91 to
   148.13 mV. The replica wordline led the real one by 0.0025 to 0.0669 ns, most at fs_hot
   and ff_hot, where the 0.52 um replica device gains less than the real drivers' 0.26 um
   ones.

   Two things changed that the fix did not aim at:

   - The trim procedure picked code 0 for the tt, ss, ff and fs processes, where it picked 3
     (0 for fs) before, and code 4 for sf, where it picked 7. At code 0 the model's splits at
     those four processes are 126.6 to 148.6 mV at the corner's own point, so they would take
     an earlier code if the timer had one. The sf process is held by its point at 0.72 V and
     85 C, where the extracted worst cell read 120.49 mV at code 4. The spread between the
     processes is now over the eight codes that the timer offers.
   - The model's split at the default code at tt rose from 143.85 to 155.44 mV, and the
     replica strength fault (every replica stack twice as strong) brought it to 131.91 mV,
     over the 120 mV of ``model_split_default``, so the fault check failed and the CI ended
     in SIGNOFF FAIL (exit 2). The fault moves the split by 23.5 mV, so the row catches it
     only while the default code holds less than that over 120 mV at tt. Four more replica
     stacks would bring it there, but sf would then need a code beyond 7. The fault stays
     planted and was listed in ``signoff/pending``, since the design is not made weaker to
     catch it, until the row was judged at every corner (note below).

   A timer that tracks the sf process better would let the range move toward the faster
   processes. None has been tried.

The replica fault judged at every corner (design review DR34)
   The default code must read untrimmed at every corner, so ``model_split_default`` is now
   judged at all five corners rather than at tt alone. No circuit changed. The model bench
   was run at the five corners (``signoff sim signoff/sram16x16.toml model --corner
   tt,ss_cold,ff_hot,sf_cold,fs_hot``, 2026-12-26) on the tree of commit 72fc38c, and again
   on a copy with ``tests/faults/replica_strength.patch`` applied and rebuilt.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Split, mV
        - Split with the fault, mV
        - Timer at code 4, ns
        - Timer with the fault, ns
      * - tt
        - 155.44
        - 131.91
        - 0.6382
        - 0.5353
      * - ss_cold
        - 143.23
        - 122.97
        - 1.9862
        - 1.6409
      * - ff_hot
        - 174.18
        - 150.31
        - 0.3340
        - 0.2905
      * - sf_cold
        - 131.61
        - 103.04
        - 1.4848
        - 1.0727
      * - fs_hot
        - 159.36
        - 141.95
        - 0.7763
        - 0.6963

   The fault moves the split most at sf_cold, where the replica stacks' slow NMOS set most
   of the timer's delay, and there it falls 17 mV under the row. The nominal model keeps
   11.6 mV over the row at that corner. The fault is caught again, so no second slip was
   planted. The faults check of the CI of commit 6a33f9e gave the same: the fault caught by
   ``model_split_default`` with 103.04 mV at sf_cold, the five corners' figures spanning 103.04
   to 150.31 mV.

Timing order with mismatch on the adopted circuit
   ``make mismatch-order MISMATCH_JOBS=4`` on a clean clone of commit 1e4c5e0 ran at nice 19
   beside that commit's CI and three other runs on 2026-12-25 and took 4,041 s of wall time
   and 9,825 s of user time. It ended in SIGNOFF PASS, every row met in all 20 samples at
   both corners. Worst figures, ss_cold then ff_hot: replica wordline 0.0424 and 0.0661 ns
   (0.446 ns at ss_cold on commit d862019), precharge wait 0.7328 and 0.2141 ns, latches
   reopened 6.43 and 3.3846 ns after the edge, write window 1.7551 and 0.6003 ns, PRE_N after
   power-up 0.4466 and 0.1956 mV, no read without SAE or DONE, and 0 bit errors at the
   default code. The other three corners and more than 20 samples were not run.

Trim model
----------

Timer delay by code (design review DR30)
   On the column bench at ss_cold (runs at codes 0, 4 and 7 on the tree of commit 5df8ad1,
   read for the design review), codes 0, 4 and 7 raise SAE 3.60 to 3.67, 3.69 to 3.72 and
   4.19 to 4.28 ns after the edge, with splits of 123.5, 129.9 and 136.5 mV and clock to Q
   4.648, 4.739 and 5.229 ns. Codes 0 to 4 move SAE by only 0.07 ns and codes 4 to 7 by
   0.5 ns. The replica with 21 stacks crosses the detector's threshold, near 0.15 V, in
   about 0.2 ns, so the time from RWL to SAE is mostly the detector's slow trip and the SAE
   buffer, which follow the gates rather than the cell current.

   The model will therefore take the timer delay of every code from a timer simulation at
   that code, at the corner being run, and never interpolate between codes. The datasheet's
   trim table will show the delay against the code. Where the picked code misses clock to Q
   or the split, the timer is to be changed so that the replica discharge is most of the
   delay (fewer stacks against a detector nearer VDDL/2), which is what lets it track the
   cell.

Model parameters from block simulations
   The model bench and the trim bench take every parameter of ``rtl/sram16x16_model.sv`` from
   three block simulations at the point being modelled (process, VDDL, temperature), all
   through the sign-off header and netlist, so the column is the extracted one.

   - A short run of the column bench (``benches/model_column.sp``, 25 ns) reads row 0
     holding 0 and then row 15, the worst cell, holding 1, with every cell of column 15
     preset by ``.ic``. The worst cell is thus read right after the other bitline was
     discharged, as in the pattern's read-all phase. The read of row 15 gives the stage
     delays: CLK to RDEN, RDEN to the read
     wordline, the wordline to SAE at the default code, SAE to the amplifier's output, the
     output to the level converter's flip and the flip to Q. Their sum is the run's clock to
     Q. Each read gives the split at SAE and its slope, fitted from 30% of that split up to
     SAE, and the start is the time at which the fitted line crosses zero. The model's split
     at the default code is therefore the transistor split of the worst cell at that point.
   - A timer run (``benches/model_timer.sp``) fires the replica at each of the eight codes,
     with RDEN, PRE_N and SARST driven as the control block drives them and the SAE line
     loaded by one column periphery and ``sram_colload``. The model's wordline-to-SAE delay at
     code c is the column run's delay at the default code plus the timer run's delay at c less
     its delay at the default code. No delay is interpolated between codes.
   - Sixteen runs of the offset deck, one for each column, each with the kit's mismatch
     sections and a seed of its own (7100 to 7115), give the signed offset of every column's
     amplifier. They run once at the corner's own point and serve every point of its process.

   Every column uses the figures of column 15, the drawn critical column farthest from the
   wordline drivers, and rows between 0 and 15 take their slope and start on a straight line.
   A nearer column fires its stack earlier, so this can only understate its split.

Model against the transistors
   The first timer run drove SARST and PRE_N from a single kit buffer each. SARST then fell
   over 4 ns into the load of 16 amplifiers, and SAE, which waits for SARST low, came at the
   same time at every code (1.99 to 2.00 ns after the replica wordline at ss_cold). The
   control block drives both lines through two x16 inverters, so the bench now does the same,
   and the codes then span 1.68 to 2.50 ns at ss_cold.

   On the short column run at ss_cold (commit 7d2d843, with the timer before its rework and
   row 15 read first), the worst cell's split at codes 0, 4 and 7 was 124.8, 134.8 and 176.8 mV on the transistors against 117.4, 134.8 and 169.1 mV
   in the model. The model is exact at the default code by construction and understates at
   the others, because the timer bench gives code 0 a delay 0.14 ns shorter than the column
   does.

Timer rework for tracking (design review DR30)
   The timer was reworked so that the replica's discharge sets most of the time from RWLR
   to SAE. Before, the worst cell's split at the default code spread from 111.1 mV
   (sf_cold) to 170.9 mV (fs_hot) at VDDL 0.72 V, and the replica fault moved the model's
   split at tt by only 2.1 mV. The figures below come from the model bench's two decks
   (``benches/model_column.sp`` and ``benches/model_timer.sp``), run through the functions
   of ``sram_meas.model_blocks`` on copies of the timer netlist at VDDL 0.72 V and each
   corner's process and temperature, on the tree of commit 7d2d843 on 2026-12-25. Only the
   adopted netlist was committed (commit c756e1d). The split is the worst cell's at code
   4, and the last column gives the split at tt and VDDL 0.8 V, clean and with both
   devices of ``sram_rstack`` 1 um wide. Its last pair comes from ``signoff sim
   signoff/sram16x16.toml model --corner tt`` on commit c756e1d and on a copy with
   ``tests/faults/replica_strength.patch`` applied (46 s each), the others from the short
   run alone.

   .. list-table::
      :header-rows: 1

      * - Timer
        - tt
        - ss_cold
        - ff_hot
        - sf_cold
        - fs_hot
        - tt at 0.8 V, clean and fault
      * - before: 21 stacks at code 4, tied NAND detector, NAND and x16 SAE buffer
        - 137.7 mV
        - 134.8 mV
        - 139.5 mV
        - 111.1 mV
        - 170.9 mV
        - 159.7, 157.6 mV
      * - 30 stacks, 3.5 um PMOS bleeder, eight NAND2x4 and seven x16 in the SAE buffer
        - 140.4 mV
        - 144.4 mV
        - 139.4 mV
        - 141.1 mV
        - 163.8 mV
        - 159.3, 153.1 mV
      * - 20 stacks, NOR of the replica bitline and SARST driving SAE
        - 114.9 mV
        - 112.9 mV
        - 116.1 mV
        - 91.3 mV
        - 142.5 mV
        - 133.7, 118.3 mV
      * - adopted: 26 stacks, 96 um NOR, 2.6 um bleeder, 2 um write pull-down
        - 131.3 mV
        - 141.8 mV
        - 124.2 mV
        - 137.9 mV
        - 146.3 mV
        - 146.24, 119.31 mV

   In the adopted timer the replica bitline reaches VDDL/2 after 46% (ss_cold) to 55%
   (ff_hot) of the time from RWLR to SAE, against 29% to 33% before, and the NOR's PMOS
   keeps switching as the bitline falls further. Each code step adds or removes one stack
   and moves the split by 2.2 to 6.2 mV (the model's slope times each code's delay), with
   code 0 the fastest. Failures met on the way:

   - A single x16 inverter as the detector, into the four gating NAND gates, only rose
     once the replica bitline was near 0.1 V at ss_cold. RWLR to SAE took 3.1 ns and the
     split reached 230 mV with 16 stacks and 150 fF added. At 0.72 V and -20 C the
     detector's PMOS is barely on until the input falls well past its DC threshold
     (0.37 V).
   - The replica bitline's wire is a cparasitic, which the kit scales by 1.1 at the
     ss_cold capacitance corner and by 0.9 at ff_hot, while the extracted bitline's wire
     is plain capacitance. A plain capacitor fails the netlist test, which admits only
     kit devices, so the wire stays a cparasitic. Beside the NOR's 96 um and the
     detector's 38 um of gate on the line, the change back to it, together with the write
     pull-down below, moved the split by at most 1.5 mV.
   - With the buffer chain, the detector and the SAE buffer still took about 60% of the
     split at every corner (the SAE buffer alone 50 mV at tt and 63 mV at fs_hot). They
     follow the PMOS, so fs_hot stayed 19 to 24 mV above the rest, and the fault moved the
     split at tt by only 6.2 mV, because it leaves every gate stage as it was. Three gate
     stages take about 1.4 ns at ss_cold, against the 2.0 ns that clock to Q leaves for
     RWLR to SAE, so no chain of three stages lets the replica dominate.
   - The one-stage NOR's switching point follows the PMOS's strength, so sf_cold fell to
     91.3 mV. A PMOS bleeder from VDDL to the replica bitline slows the discharge most
     where PMOS is strong. A 3 um bleeder against 20 stacks raised sf_cold to 259.7 mV
     and stalled code 7 there, so the bleeder stays at 2.6 um against 26 stacks.
   - At fs_hot the split stays highest and at ff_hot lowest, both hot, about 22 mV apart.
     A 3.2 um bleeder against 26 stacks, in place of 2.6 um against 24, lifted sf_cold by
     11.6 mV and moved fs_hot and ff_hot by under 3 mV, so that gap was not closed.
   - The slower replica fired the detector, and so the DONE that ends a write, 0.56 ns
     later at ss_cold (1.61 against 1.06 ns after RWLR at code 4, timer bench with WREN
     in place of RDEN), where the latches already reopened 6.545 ns after the edge. A
     2 um NMOS on WREN now pulls the replica bitline down beside the stacks in a write.
     The detector then fires 1.06 ns after RWLR at ss_cold, 0.48 ns at tt, 0.25 ns at
     ff_hot, 0.76 ns at sf_cold and 0.35 ns at fs_hot, against 1.06, 0.50, 0.27, 0.65 and
     0.40 ns before the rework.

   The trim command bench (``signoff sim signoff/sram16x16.toml trim --corner C``, commit
   c756e1d, 2026-12-25, two runs at once) met every row it judges at VDDL 0.72 V:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Picked code
        - Clock to Q, picked and code 4
        - Split, picked and code 4
        - Replica lead
        - Precharge wait
        - Latches open
        - Write margin
      * - ss_cold
        - 2
        - 4.752, 4.892 ns
        - 122.43, 131.00 mV
        - 0.0138 ns
        - 0.925 ns
        - 6.463 ns
        - 2.443 ns
      * - sf_cold
        - 6
        - 3.653, 3.444 ns
        - 145.64, 128.82 mV
        - 0.0099 ns
        - 0.484 ns
        - 4.744 ns
        - 1.531 ns

   Both read the pattern back with 0 errors at both codes and took 1,286 and 1,416 CPU
   seconds. The same runs also simulated VDDL 0.65 V at their own process, where no row is
   judged, and there SAE never rose in cycle 20 (19 errors at ss_cold and at sf_cold). The
   bleeder holds the weak stacks back at 0.65 V and -20 C, and on the timer bench at
   ss_cold and 0.65 V the replica bitline reached VDDL/2 within the 8 ns window only at
   codes 0 and 1, against codes 0 to 6 before the rework. At tt and 0.65 V, where the
   stretch row function_0v65 is judged, the trim bench (``--corner tt --at vdd=0.65``,
   333 CPU seconds) read the pattern back with 0 errors at code 4, with clock to Q
   4.069 ns and a split of 113.7 mV, against 3.981 ns and 116.8 mV in the CI of c2c5799.

   The control bench (``signoff sim signoff/sram16x16.toml ctrl --corner C``, commit
   c756e1d) missed no read at codes 0 and 7 and left PRE_N at 0.409 mV (ss_cold) and
   0.182 mV (ff_hot) one period after power-up. Its smallest time from SAE to DONE fell
   from 100 to 80 ps at ff_hot and stayed 540 ps at ss_cold. Not run: the control
   bench at the other three corners, the trim bench at tt, ff_hot and fs_hot, the macro,
   the crossings or the mismatch run.

   Known weaknesses of the adopted timer, to be weighed before it is built:

   - SAE rises more slowly, because one stage drives the line as the replica bitline
     falls. It takes 0.79 ns from 10% to 90% at ss_cold against 0.52 ns before, and 0.26
     to 0.70 ns at the other corners. The split is taken at SAE's midpoint, and the
     amplifier's offset was characterised with a sharper enable.
   - At ss_cold the short run reads 141.8 mV at row 15 and 130.1 mV at row 0, a gap of
     11.7 mV against 2.8 mV before.
   - ff_hot sits 0.8 mV under 125 mV and the fault's split 0.69 mV under 120 mV, so one
     stack more or less moves one of them across.

The worst read of the pattern
   With the reworked timer the trim bench (commit 3e4c8d8, 2026-12-25) picked code 3 at
   ff_hot, where the model gave 121.55 mV at VDDL 0.72 V and 85 C, and the column bench
   then read 119.8 mV at that code, under the split row. The short run had read row 15
   first, after an idle cycle, and row 0 second. Over the pattern at ff_hot and tt the
   smallest splits came from reads in the read-all phase and the tail, each right after a
   read of a row holding the opposite value (row 6 after row 3: 119.80 mV at ff_hot and
   121.13 mV at tt), 2 to 6 mV under the first read of row 15. The short run now reads row 0
   first and row 15 after it. At ff_hot, codes 3 and 4, row 15 then reads 119.81 and
   122.61 mV, against 119.80 and 122.54 mV for the whole pattern, so the model no longer
   overstates the worst read there.

Bleeder current and the power row
   The timer as first reworked (commit c756e1d) raised the macro's power at tt from 279.84
   to 299.83 uW against the 300 uW row (macro deck with ``uic``, 2026-12-25). Its bleeder, a
   2.6 um PMOS always on from VDDL to the replica bitline, fought the stacks from the
   discharge until the replica wordline fell, in reads and in writes. On the timer bench at
   tt and VDDL 0.8 V, with RDEN held for the whole 8 ns run, one access drew 1.96 pC from
   VDDL with the bleeder and 1.32 pC without it.

   The bleeder is now two 5.6 um PMOS in series, one gated by SAE and one by WREN (commit
   9784210), so it stops once a read has fired and stays off in a write, while it still holds
   the discharge back until SAE. A single device gated by the detector output changed the
   timing at ss_cold (167.9 mV at code 4 against 133.3 mV), because the detector trips before
   the NOR there. Two 5.2 um devices left sf_cold 6 mV low and two 6.4 um devices raised
   every corner by 4 to 15 mV. With two 5.6 um devices the short column run at VDDL 0.72 V
   and code 4 reads 128.35 mV at tt, 136.09 mV at ss_cold, 124.35 mV at ff_hot, 131.07 mV at
   sf_cold and 145.50 mV at fs_hot, against 125.85, 133.26, 122.61, 130.09 and 142.39 mV with
   the ungated 2.6 um device. The model bench at tt and 0.8 V reads 143.85 mV, and 118.93 mV
   with the replica strength fault planted, which the row at 120 mV catches.

Power at the macro's own pins
   The specification's power row is the power that the macro draws from its own VDDL and VDD
   pins. Until commit a41d502 the macro bench's input buffers (CLK, CEN, WEN, A, D and TRIM)
   and the kit buffers that load Q ran from the same VDD source as the macro, so their
   internal power counted as the macro's: 290.8 uW at tt in the macro bench of the CI of
   commit cde7ce2 (the circuits of 72fc38c). They now run from a bench supply of their own at
   VDD. The Q nets are still charged through the macro's VDD pin, since the Q drivers are the
   macro's, and the bench prints the power of each pin and the drivers' power, which has no
   limit.

   ``signoff sim signoff/sram16x16.toml macro --corner tt`` on the tree of commit a41d502
   (2026-12-26) read 248.66 uW from VDDL and 18.22 uW from VDD, 266.88 uW at the pins, with
   23.72 uW in the bench's drivers, no bit errors and clock to Q 1.800 ns. The pins and the
   drivers add up to 290.60 uW, 0.2 uW under the earlier figure. The row's 300 uW is
   unchanged: this moves the measure to where the specification puts it and eases nothing.

Calibration that refuses a code
   With the gated bleeder the trim bench at ss_cold (commit 9784210, before this change)
   picked code 2, where the model's smallest split lay at VDDL 0.72 V and 85 C. The worst
   cell read 118.85 mV there on the extracted column against the model's 120.75 mV. The
   column bench at ss_cold itself (-20 C) read 124.66 mV and met the row, but the chip would
   have kept a code that misses the threshold at the hot end of its range. The trim bench
   now refuses a code whose calibration run reads under the threshold and lets the
   procedure pick again without it. At ss_cold it then refuses code 2 and keeps code 3,
   whose worst cell reads 122.05 mV at 85 C against the model's 123.36 mV. The refusal is
   tested on the synthetic pass maps with a stand-in for the calibration run
   (``tests/test_trim_bench.py``).

Trim procedure
--------------

Picking one code per process
   ``python3 -m sram_trim.procedure --sigma-mv 10 FILE...`` reads the march bench's pass
   maps, one for each trim code at each process, VDDL and temperature point, and picks one
   code for each process. A code qualifies when every cell passes at every point of the
   process and its smallest split over every point and cell is at least twice 6 sigma of
   the sense offset (120 mV at 10 mV). Among the qualifying codes, the one with the smallest
   access time wins, where the access time is the largest clock to Q over the points.
   Access times within 0.5 ps of the fastest count as equal and go to the lowest code. The
   maps are sorted before they are grouped, so the order of the files does not matter.
   When no code qualifies, the procedure raises NoCodeError and the part is rejected.

   .. list-table::
      :header-rows: 1

      * - Printed name
        - Meaning
      * - ``code``
        - picked code, 0 to 7
      * - ``access_ns``
        - largest clock to Q over the process's points at that code
      * - ``smallest_split_mv``
        - smallest split at that code over every point and cell
      * - ``smallest_split_vddl_v``, ``smallest_split_temp_c``
        - the point where that split lies (on a tie, the lowest VDDL, then the lowest
          temperature)

   With more than one process each name starts with the process and a dot (``ss.code``).

Strict reading of the pass maps
   A garbled map raises PassMapError with the file and line, and the command exits 1
   without printing a code. Garbled means a missing, repeated, unknown or misordered header
   key, a missing, repeated or out-of-range cell, a field that is not a number, a pass
   other than 0 or 1, a negative split, no end line, or any line after it. The file name
   must agree with the header, so a map copied under the wrong name is caught. Every point
   of a process must hold all eight codes, and two maps of the same process, point and code
   are refused. The tests run on synthetic maps in ``tests/cases/passmaps/``, which its
   ``generate.py`` writes, with known answers, ties and worst values in both orders, a
   failing cell under a large split, and each kind of garbled map.

Digital flow
------------

March engine through the stock OpenROAD flow
   ``python3 -m sram_meas.flow`` runs OpenROAD-flow-scripts from ``$FLOW_HOME`` with
   ``flow/config.mk`` in a run folder under ``build/`` (the ``flow`` bench passes
   ``$SIGNOFF_DIR/orfs``), which it empties first so that no earlier report can pass for
   the run. It stops after the flow's final report, and prints the router violations of
   the final route from the flow's metrics, checked against the last count in the router's
   log. The slack comes from ``flow/slack.tcl``, an OpenROAD session on the final database
   and the flow's extracted SPEF that loads both corners and reads ``flow/constraint.sdc``.
   The worst of the two corners is printed. Any failed step, missing report or line that
   does not parse ends the command with status 1 and no figure.

   .. list-table::
      :header-rows: 1

      * - Setting
        - Value
      * - platform, cells
        - ihp-sg13g2, sg13g2_stdcell, Yosys with read_slang
      * - clock
        - 10 ns (100 MHz) on ``clk``
      * - corners
        - ``CORNERS = slow fast``, sg13g2_stdcell_slow_1p08V_125C and
          sg13g2_stdcell_fast_1p32V_m40C
      * - derate
        - ``set_timing_derate -early 0.95`` and ``-late 1.05`` in the SDC, on cells and nets
      * - port budgets
        - from the mean clock arrival (``at_mean_arrival``), Q at most 5 ns after the edge,
          rst_n 2 ns, every output 2 ns, every minimum 0
      * - ports
        - driven by sg13g2_buf_4, outputs loaded with 10 fF
      * - floorplan
        - ``CORE_UTILIZATION = 35``, ``PLACE_DENSITY = 0.6``
      * - clock tree
        - ``CTS_CLUSTER_SIZE = 8``, ``CTS_BUF_DISTANCE = 50``, timing repair after the
          tree with the SDC read again (``POST_CTS_TCL``), ``HOLD_SLACK_MARGIN = 0.1``
      * - routing
        - tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3,
          sg13g2_fill_1 and sg13g2_fill_2 placed before detailed routing, ``OR_SEED = 1``
      * - cores
        - ``NUM_CORES`` from the environment, 2 by default

   ``signoff sim signoff/sram16x16.toml flow --corner tt`` on commit 037f00c, run on
   2026-12-26 with ``NUM_CORES=2``, took 94 s of wall time and 117 s of CPU time as
   ``sram_meas.flow`` printed them, on the 8-core machine with no other run sharing it. The
   three rows were met.

   .. list-table::
      :header-rows: 1

      * - Figure
        - slow
        - fast
        - Printed
      * - setup slack (ns)
        - 3.8761
        - 4.5610
        - 3.8761
      * - hold slack (ns)
        - 0.2794
        - 0.1130
        - 0.1130
      * - router violations
        -
        -
        - 0

   The flow's own final report gave 3.88 and 0.11 ns. The block holds 60 flip-flops,
   222 multi-input cells, 21 clock buffers and 82 buffers from timing repair on a die of
   152.98 x 152.98 um (46% of the core used). The global router found no antenna violation,
   and ``report_check_types`` found no slew, capacitance or fanout violation on the final
   database. The GDS was not streamed or checked, the flow's LVS not run and the block
   not judged by signoff's own timing checks, because the logic has no configuration of kind block.

Clock root over the fanout limit
   With ``CTS_BUF_DISTANCE = 100`` the tree's root buffer drove all 16 leaf buffers, twice
   the Liberty's fanout limit of 8, although the flow reported no error. The block is only
   about 120 um across, so the builder added no level between the root and the leaves. At
   50 um the tree has three levels of buffers and no net of it drives more than 4. The
   slack moved by under 14 ps.

March engine
------------

The engine (``rtl/sram_march.sv``, top module ``sram_march``) runs March C- in its
word-oriented form at every trim code from 0 to 7. At each code it runs the march first on a
solid background (0x0000) and then on a checkerboard (0x5555 on even rows, 0xAAAA on odd
rows). Each element visits all 16 words:

- up (w0)
- up (r0, w1)
- up (r1, w0)
- down (r0, w1)
- down (r1, w0)
- up (r0)

A 0 is the row's background word and a 1 its inverse, so every cell is read five times per
background and holds both values. One march takes 160 accesses and the whole test 2,560.

TRIM must not move during an access, because the replica stack takes it while the timer
senses. The edge that captures the last read of a code therefore launches a deselected cycle
with TRIM unchanged, and TRIM moves to the next code one cycle later, together with the first
write of that code's march. The timer then has 16 cycles to settle before the first read. The
seven deselected cycles make the test 2,567 cycles long, or 25.67 us at 100 MHz.

Every pin is a register. An access is set up on the pins in one cycle, the macro latches it at
the next edge, and Q is sampled at the edge after that, one period after the access began.
During a read D carries the expected word, which the macro ignores, so the pin registers are
also the first stage of the compare. Each read with a wrong bit gives one report, with
``fail_valid`` high for one cycle. ``done`` rises one cycle after the last report and stays
high until reset. Reset is synchronous and active low, and the march starts on the first edge
after it is released.

=============  =========  =====  =====================================================
Port           Direction  Width  Function
=============  =========  =====  =====================================================
clk            input      1      clock, 100 MHz, also the macro's CLK
rst_n          input      1      synchronous reset, active low
q              input      16     the macro's Q
cen            output     1      the macro's CEN, high while idle and after the test
wen            output     1      the macro's WEN, high for a read
a              output     4      word address
d              output     16     write data, and the expected word during a read
trim           output     3      the macro's TRIM, the code under test
fail_valid     output     1      one cycle per failing read
fail_code      output     3      code of the failing read
fail_row       output     4      row of the failing read
fail_mask      output     16     bits of that read that differ from the expected word
done           output     1      the test is over
=============  =========  =====  =====================================================

Yosys (``read_slang``, ``synth -top sram_march``) maps it to 149 cells, 60 of them
flip-flops with synchronous reset, and no latch. A test in ``tests/test_logic.py`` repeats
that synthesis.

The march bench (``tb/march_tb.sv``) runs the engine on the real-number model and judges it
against the model's own failure function. It makes these checks:

- At each code, a cell must be reported failing exactly when the model fails a read of it
  holding 0 or holding 1.
- At each code whose clock to Q fits the period, every report must match the next read with
  failing bits, in order, with the same code, row and mask.
- Every cell must be read holding both values at every code.
- TRIM must keep its value from the edge that captures a read until the model's Q is
  valid. The model takes TRIM at the edge, so only this check sees TRIM move during a read.
  ``trim_moves`` is the most such reads of one run over the parameter files.
- ``done`` must rise within 2,600 cycles of reset.

It then writes one pass map per code, with each cell's split from the model. The reset test
(``tb/reset_tb.sv``) holds reset for four clock edges with Q unknown, then keeps Q unknown
for 20 cycles, floating for 10 and random with x and z bits for 30 (fixed seed). It counts the
x and z bits of all 50 output bits at the falling edge of every cycle after the first rising
edge of reset, 64 cycles in all.

``signoff sim signoff/sram16x16.toml march --corner tt`` on commit 037f00c, run on
2026-12-26, met the three rows in 4 s of wall time. The three parameter files of
``tests/cases/model/`` gave 0 failed checks of 2,050 (every cell passes), 2,475 (columns 3 and
9 with offsets of 9.1 and -12.3 mV fail 20 to 14 cells at codes 0 to 4, and code 7 overruns
the period with 10.783 ns) and 2,290 (the split clamps to zero at codes 0 and 1, so all 256
cells fail there), and TRIM moved during no read. Each run took 2,571 cycles from reset to
``done``. The reset test counted 0 unknown bits. Signoff's fault check, run on the same
commit on a configuration that holds only the march bench, its two rows and the two planted
faults of the engine, caught both: with the compare inverted the bench counted 8,888 failed
checks, and without the deselected cycle TRIM moved during 7 reads.
The parameter files are written by hand to cover these cases, and none comes from a block
simulation yet.

Read that overruns the period
   A read whose clock to Q exceeds the period changes Q after the sampling edge, so the
   engine sees the word of the read before. At such a code every read returns the inverse of
   the stored word, and in the checkerboard the previous row holds the inverse of the current
   one, so the word seen is often exactly the expected one. At code 7 of the overrunning case
   only 3 of 80 checkerboard reads failed, against 76 of 80 on the solid background. The
   bench therefore judges such a code cell by cell over the whole march, and compares read by
   read only where clock to Q fits the period.

Unknown Q in the compare
   A compare written as an exclusive OR passes an x on Q into ``fail_mask`` and
   ``fail_valid``. With it the reset test counted 222 unknown output bits over 64 cycles. Each
   bit is compared by an if, which takes the mismatch branch for an unknown bit in
   simulation and synthesises to the same gate, so the reset test counts 0.

Write enable inverted
   The first engine drove WEN as the inverse of its read flag, so the first element read
   where it should write and every later element swapped reads and writes. Every cell was
   reported failing (5,600 failed checks on the passing case). WEN now follows the read flag.

TRIM moved under the last read of each code
   The first engine registered TRIM of the next code with the first write of that code's
   march. That write is launched at the edge that captures the last read of the code before
   (row 15 of up (r0) on the checkerboard), so the timer sensed that read at the next code
   while the compare filed it under the old one, at 7 of the 1,280 reads of a run. A failure
   that shows only in that read would be filed under the wrong code. The model takes TRIM at
   the edge, so the march bench passed. The bench now counts the reads during which TRIM
   moves before Q is valid, and on the first engine it counted 7 in each of the three
   parameter files (commit e94dcf7). The engine now launches a deselected cycle at each code
   change, and the count is 0. The planted fault ``tests/faults/march_trim_launch.patch``
   removes that cycle again.

Icarus 13
   ``$isunknown`` of a concatenation returns 1 even when every bit is known, so the bench
   counted every cycle as an unknown strobe. Each signal is now tested on its own. A method
   of an array element, such as ``texts[slot].atoreal()``, returned zero, which read every
   parameter as zero. The text is copied to a plain string first. An empty string in a
   conditional expression printed as a space, which put a space in the name of a pass map at
   a positive temperature, so that text is built in an if.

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

   ``.ci/run`` on a clean clone of commit f10d663 (the drawn column as the leaf of the macro,
   trapezoidal integration at 1e-4), with an empty HOME, on 2026-12-24, took 42 min 25 s of
   wall time and 323.2 min of user time (19,394 s, and 117 s of system time) on the
   machine's 8 cores, with nothing else running, and ended in SIGNOFF OPEN with exit 0 and
   201 tests passed. The six macro runs took about 35 to 41 minutes of wall time each, side
   by side, and the spec check 2,442 s in all. The CI is still about 1.6 times the 200 CPU
   minutes allowed and would need about 160 minutes on two cores. Most of the saving against
   the run of 2e2b844 comes from the idle machine, since no study ran beside it.

   ``.ci/run`` on a clean clone of commit 0faf113 (the earlier control, every bench with
   trapezoidal integration at 1e-4 and trtol=10), with an empty HOME, on 2026-12-24, took
   41 min 12 s of wall time and 289.9 min of user time (17,396 s, and 115 s of system time)
   on the machine's 8 cores (``nproc`` 8), and ended in SIGNOFF OPEN with exit 0 and 201
   tests passed. A study run of the whole macro shared the cores for its first 30 minutes.
   The six macro runs took 2,010 to 2,345 s of wall time each, side by side, and the column
   bench 516 to 642 s a corner. The CI is still about 1.45 times the 200 CPU minutes allowed
   and would need about 145 minutes on two cores.

   ``.ci/run`` on a clean clone of commit 30faf37 (the third timing rebuild), with an empty
   HOME, on 2026-12-25, took 36 min 53 s of wall time and 277.6 min of user time (16,657 s,
   and 102 s of system time) on the machine's 8 cores (``nproc`` 8), with nothing else
   running, and ended in SIGNOFF OPEN on both configurations with exit 0 and 239 tests
   passed. The six macro runs took 1,765 to 2,104 s of wall time each, side by side, the
   column bench 404 to 454 s a corner and the control bench, now ten copies of the control
   and timer, 136 to 168 s a corner. The rebuilt control has fewer devices than the one it
   replaces, which more than pays for the larger control bench. The CI is still about 1.39
   times the 200 CPU minutes allowed and would need about 139 minutes on two cores.

   ``.ci/run`` on a clean clone of commit 1295fe1 (FOOT's return delayed by two inverters),
   with an empty HOME, on 2026-12-25, took 41 min 43 s of wall time and 313.9 min of user
   time (18,832 s, and 118 s of system time) on the same 8 cores, with nothing else of ours
   running, and ended in SIGNOFF OPEN on both configurations with exit 0 and 239 tests
   passed. Each bench took 6 to 22% longer than in the run of 30faf37 (macro runs 1,969 to
   2,405 s, column bench 430 to 538 s, control bench 162 to 200 s), for a change of two
   inverters, so the machine's speed varies by that much between runs. The best CI stays
   the run of 30faf37.

   ``.ci/run`` on a clean clone of commit c2c5799 (the stretch row at 0.65 V on the column
   bench, the macro deck at reltol 7e-4, the secant offset search, the hold measure without
   numpy), with an empty HOME, on 2026-12-25, took 24 min 53 s of wall time and 175.5 min
   of user time (10,529 s, and 81 s of system time) on the machine's 8 cores (``nproc`` 8),
   with nothing else running, and ended with exit 0, 256 tests passed, SIGNOFF PASS on
   sram_array and SIGNOFF OPEN on sram16x16. From the times of the run folders, the five
   macro runs took 1,039 to 1,232 s each (93.1 min in all), the six column runs 454 to 526 s
   (48.7 min), the control bench 138 to 180 s a corner (13.2 min), the offset bench 12.1 min
   and the hold bench 7.1 min over their 1,000 samples each. The CI is within the 35 minutes
   but 5.5 CPU minutes over the 170 that this stage allows.

   ``.ci/run`` on a clean clone of commit d9c63d4, whose benches, circuits and measures are
   those of c2c5799 (the commits between them change the README, these notes, the review
   table and the reason texts of ``signoff/pending``), run the same way on 2026-12-25 with
   nothing else running, took 23 min 3 s of wall time and 163.1 min of user time (9,785 s,
   and 78 s of system time) on the same 8 cores, and ended with exit 0, 256 tests passed,
   SIGNOFF PASS on sram_array and SIGNOFF OPEN on sram16x16, with every figure equal to the
   run of c2c5799. The macro runs took 952 to 1,145 s each (86.4 min), the column runs
   43.7 min, the control bench 12.7 min, and the offset and hold benches 12.9 and 6.6 min.
   The same work thus took 163.1 and 175.5 CPU minutes in two runs, a spread of 7%, as in
   the runs of 30faf37 and 1295fe1. The run of d9c63d4 is within the 170 CPU minutes, and
   the trim command bench has about 37 CPU minutes left within the 200 of a two-core
   machine, or about 25 if the machine runs as in the run of c2c5799.

   ``.ci/run`` on a clean clone of commit cde7ce2 (the trim bench, the macro deck on gear at
   2e-3 and the replica wordline fix), with an empty HOME, on 2026-12-25, took 32 min 52 s of
   wall time and 202.1 min of user time (12,124 s, and 107 s of system time) on the
   machine's 8 cores (``nproc`` 8), with nothing else running. It ended with exit 2 and
   SIGNOFF FAIL on sram16x16 for the replica strength fault alone (note on the trim range
   after the replica wordline fix), SIGNOFF PASS on sram_array and 389 tests passed. From
   the times of the run folders, the five macro runs took 849 to 1,030 s each (79.2 min),
   the trim bench 588 to 1,093 s a corner and 387 s at 0.65 V (84.0 min), the control bench
   12.0 min and the model bench 3.4 min. The macro runs cost 0.69 of those in the CI of
   d09bb8d (114.7 min). The CI is 1% over the 200 CPU minutes.

   ``.ci/run`` on a clean clone of commit 1e4c5e0, whose benches and circuits are those of
   cde7ce2 (it adds the replica strength fault to ``signoff/pending`` and changes documents),
   run the same way on 2026-12-25, took 31 min 13 s of wall time and 193.0 min of user time
   (11,577 s, and 93 s of system time) on the same 8 cores. It shared them with four runs
   outside CI (crossings, timing-order mismatch, input timing and the macro at 0.65 V) at
   nice 19, which the user time of the CI does not count. It ended with exit 0, 389 tests
   passed, SIGNOFF PASS on sram_array and SIGNOFF OPEN on sram16x16 (spec 27 of 28 and
   faults 2 of 3, each open item pending). The same work thus took 202.1 and 193.0 CPU
   minutes, on either side of the bound.

   A CI run of commit 72fc38c, whose benches and circuits are those of cde7ce2, on a clean
   clone with an empty HOME, is recorded in the issue "Close the specification": exit 0, 389
   tests, SIGNOFF PASS on sram_array and SIGNOFF OPEN on sram16x16, 28.2 minutes of wall time
   and 174.4 CPU minutes on 8 cores (``nproc`` 8). Its run folders are not kept here, so its
   time by bench is not known. The same work has thus taken 174.4 to 202.1 CPU minutes.

   ``.ci/run`` on a clean clone of commit 6a33f9e (the macro bench's drivers on a supply of
   their own, the model's default-code split judged at every corner, and the input timing
   decks, which CI does not run), with an empty HOME, on 2026-12-26, took 28 min 49 s of
   wall time and 173.1 min of user time (10,388 s, and 100 s of system time) on the
   machine's 8 cores (``nproc`` 8), with nothing else running. It ended with exit 0, 405
   tests passed, SIGNOFF PASS on sram_array and SIGNOFF OPEN on sram16x16 (spec 27 of 28,
   the open item pending; faults 3 of 3, the replica strength fault caught at sf_cold with
   103.04 mV). From the times of its run folders (each run folder's first to last file, one
   core a run), the five macro runs took 757 to 905 s each (69.7 min), the trim bench 466 to
   859 s a corner and 331 s at 0.65 V (68.3 min), the offset bench 11.0 min, the control
   bench 10.4 min, the hold bench 6.4 min, the model bench 32 to 36 s a corner (2.9 min), the
   flow 0.9 min and the standby bench 0.3 min, 169.9 min in all; the faults check took 98 s
   of wall time. The recorded runs of nearly the same work now span 173.1 to 202.1 CPU
   minutes.

Integration settings against a tight reference (design review DR19)
   The column bench (``signoff sim ... trim``, whole pattern, VDDL 0.72 V, code 4,
   schematic of commit 2ac2410) ran at tt under five settings, and at ss_cold under two more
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
      * - gear, 1e-4 (the project's until commit 91dcd32)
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
      * - trapezoidal, 1e-4 (the project's now)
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

   Every bench now runs with trapezoidal integration at 1e-4. Before the change the whole
   macro, with the drawn and extracted column, ran at that setting (``signoff sim`` on a copy
   of the configuration of commit 91dcd32, with up to eight other runs sharing the cores). At
   ss_cold it read back with 0 errors (6.981 ns, 181.9 uW) in 33.7 CPU minutes, and at ff_hot
   with 0 errors (1.269 ns, 275.8 uW) in 37.4 CPU minutes.

Step control against the tight reference
   Starting from trapezoidal integration at 1e-4, the search was for settings with fewer time
   points or Newton iterations, judged by the column bench against the reference and bounds
   of the note above. Each run was ``signoff sim ... trim --corner tt`` (or ``ss_cold``) on a
   copy of the configuration of commit 2ac2410 in ``build/study/``, on 2026-12-24, with only
   ``[spice] options`` changed. For the largest step the deck was copied too, with only the
   last field of ``.tran`` (200 ps) changed. Copies of the deck that also print ngspice's
   counts after the run gave the same figures as the deck itself. Runs that started before
   22:40 UTC shared the 8 cores with two to four other ngspice runs, and later ones with up to
   eight. The CPU times (user seconds) therefore vary by about 15% for the same work, and the
   accepted time points are the steadier measure.

   .. list-table::
      :header-rows: 1

      * - Change from trapezoidal, 1e-4
        - tt: errors, clock to Q, split, CPU, time points
        - ss_cold: errors, clock to Q, split, CPU, time points
        - Within bounds
      * - none (the project's until this note)
        - 0, 3.5511 ns (+0.2%), 246.01 mV (+0.5 mV), 522 s, 12,836
        - 0, 6.8316 ns (+0.2%), 214.73 mV (-2.2 mV), 542 s, 11,883
        - both
      * - trtol=10
        - 0, 3.5579 ns (+0.4%), 246.97 mV (+1.4 mV), 594 s, 11,396
        - 0, 6.8487 ns (+0.5%), 214.44 mV (-2.5 mV), 489 s, 10,332
        - both
      * - trtol=14
        - not run
        - 0, 6.8492 ns (+0.5%), 212.06 mV (-4.9 mV), 459 s, 9,039
        - no
      * - trtol=20
        - 0, 3.5807 ns (+1.1%), 247.19 mV (+1.6 mV), about 430 s of wall time, 9,036
        - 0, 6.8564 ns (+0.6%), 213.46 mV (-3.5 mV), 384 s, 7,772
        - no
      * - largest step 1 ns
        - not run
        - 0, 6.8281 ns (+0.2%), 214.73 mV (-2.2 mV), 545 s, 11,793
        - ss_cold
      * - trtol=10, largest step 1 ns
        - not run
        - 0, 6.8442 ns (+0.4%), 212.73 mV (-4.2 mV), 520 s, 10,152
        - no
      * - chgtol=1e-13
        - not run
        - 0, 6.9240 ns (+1.6%), 214.92 mV (-2.0 mV), 290 s, 6,561
        - no
      * - abstol=1e-10 vntol=1e-5
        - not run
        - 0, 6.8311 ns (+0.2%), 215.14 mV (-1.8 mV), 500 s, 11,941
        - ss_cold
      * - abstol=1e-9 vntol=1e-4
        - not run
        - aborted at 366 ns with a time step too small, 222 s
        - no
      * - reltol=3e-5 trtol=23
        - not run
        - 0, 6.8305 ns (+0.2%), 215.16 mV (-1.8 mV), 588 s, 12,007
        - ss_cold
      * - reltol=2e-4 trtol=3.5
        - not run
        - 0, 6.8306 ns (+0.2%), 215.07 mV (-1.8 mV), 550 s, 11,911
        - ss_cold
      * - itl4=30
        - not run
        - the same figures and time points as none, 557 s
        - ss_cold
      * - xmu=0.4
        - not run
        - 0, 6.8213 ns (+0.1%), 214.13 mV (-2.8 mV), 492 s, 11,612
        - ss_cold

   At every setting that ran through, ngspice took 5.2 to 5.9 Newton iterations per accepted
   time point. At the default it rejected a quarter of its steps (4,254 of 16,137 at
   ss_cold), none of them for Newton failing to converge, since itl4=30 changed nothing.
   Tolerances that act on Newton alone (abstol and vntol, or reltol with trtol scaled to keep
   the truncation error limit) left the time points within 1%. A third of the accepted points
   lie within 100 ps after a corner of the pattern's sources (3,932 of 11,883 at ss_cold),
   where ngspice restarts at first order with a tenth of the 100 ps edge. The 200 ps limit
   held about 11% of the steps at tt, and a 1 ns limit removed under 1% of them at ss_cold.

   The truncation error limit is what sets the time points, and the split at ss_cold is what
   bounds it. Note that the split does not move steadily with the limit. It was 2.5 mV under
   the reference at trtol=10, 4.9 mV at 14 and 3.5 mV at 20, and a 1 ns largest step took
   1.7 mV more at trtol=10 while it took nothing at the default. The charge tolerance enters
   the same limit as trtol, and at 1e-13 it moved clock to Q by 1.6%.

   Only trtol=10 cuts the time points and stays within bounds at both corners, with 11% fewer
   points at tt and 13% fewer at ss_cold. The whole macro was run with it at ss_cold on the
   design of commit c669c20 (``signoff sim`` on a copy of ``signoff/sram16x16.toml``, the run
   at VDDL 0.65 V stopped), side by side with the same run at the project's setting and the
   run at tt below, with up to six other ngspice runs sharing the cores.

   .. list-table::
      :header-rows: 1

      * - Setting
        - Errors
        - Clock to Q
        - Power
        - ngspice CPU
      * - trapezoidal, 1e-4
        - 0
        - 6.9813 ns
        - 181.9 uW
        - 31.8 min
      * - trapezoidal, 1e-4, trtol=10
        - 0
        - 6.9815 ns
        - 182.0 uW
        - 30.2 min

   At tt the macro with trtol=10 read back with 0 errors (2.4432 ns, 214.5 uW) in 31.3 CPU
   minutes, beside the two runs above and later up to twelve other ngspice runs. No run at
   the project's setting was made beside it, and a macro run took about 37 CPU minutes in
   the CI of f10d663.

   The saving on the macro is about 5%, within the spread of CPU time between runs, against
   the half that the CI needs. No setting tried comes near it while keeping the bounds, so
   the CPU time of the CI has to come from the benches or the pattern rather than from
   integration settings. Every bench of sram16x16 and its crossings now run with trtol=10,
   since it is within bounds at both corners. In the CI of commit 0faf113, the first with it,
   the column bench with the drawn column gave clock to Q 6.8523 ns and a split of
   174.09 mV at ss_cold and 3.5645 ns and 200.20 mV at tt, against 6.8434 ns, 175.22 mV,
   3.5609 ns and 199.83 mV in the CI of f10d663, and the macro 214.5 uW at tt against
   214.1 uW. The crossings were not rerun with it.

Whole macro at VDDL 0.65 V, run by ``make macro-0v65`` and never by CI
   The stretch row at VDDL 0.65 V is judged on the column bench, so the whole macro at that
   supply runs outside CI. ``make macro-0v65`` (``signoff sim ... macro --corner tt --at
   vdd=0.65``) on the tree of commit c2c5799, with the macro deck at reltol 7e-4, on
   2026-12-25, read the pattern back with 0 errors, clock to Q 4.0922 ns and 196.28 uW, in
   1,034 CPU seconds with one other run sharing the cores. The CI of commit 1295fe1 gave 0
   errors and 4.085 ns at the project's setting.

   On the current circuits, ``make macro-0v65`` on a clean clone of commit 1e4c5e0 (the
   reworked timer, the replica wordline fix, the macro deck on gear at 2e-3), run at nice 19
   beside its CI and other runs on 2026-12-25, read the pattern back with 0 errors, clock to
   Q 4.0227 ns and 201.61 uW, in 789 CPU seconds. The column bench of the CI of cde7ce2 gave
   0 errors and 3.879 ns at the same point.

CPU time of the hold bench
   Each hold sample runs two short DC sweeps and then the Python measure of the margin,
   which took about 0.35 CPU seconds, most of it importing numpy. The measure now uses
   plain Python and takes about 0.06 CPU seconds. On the 200 transfer curves of a run at tt
   it gave the same margins as before to the printed 0.01 mV. ``signoff sim ... hold
   --corner tt -j 2`` on an otherwise idle machine (2026-12-25, commit 16fdb47 with a copy
   of the earlier measure for the comparison) took 126.7 CPU seconds for 200 samples with
   the earlier measure and 95.3 s with the new one, so the CI saves about 2.6 CPU minutes
   over five corners. A DC step of 2 mV in place of 1 mV saved nothing measurable (97.0 s).

Integration settings of the macro deck (design review DR29)
   The macro carries no row at 0.72 V that the column bench does not also carry, so its deck
   may loosen the project's settings where the macro reads back the same and its clock to Q
   and power stay within 2%. ``signoff sim ... macro --corner tt`` and ``ss_cold`` ran on
   copies of ``signoff/sram16x16.toml`` of commit 2a8f5bf in ``build/study/``, each pointing
   at a copy of the macro deck that differs only in an ``.options`` line after the
   project's and, where named, the largest step of ``.tran``, on 2026-12-25, with 8 to 12
   runs sharing the 8 cores. The CPU times are user seconds of the whole command, and the
   iteration and time point counts come from ``rusage all`` after the run.

   .. list-table::
      :header-rows: 1

      * - Setting (trapezoidal, trtol=10)
        - tt: errors, clock to Q, power, CPU, iterations, accepted points
        - ss_cold: errors, clock to Q, power, CPU, iterations, accepted points
      * - reltol 1e-4, largest step 200 ps (the project's)
        - 0, 1.8150 ns, 276.64 uW, 2,029 s, 71,845, 13,398
        - 0, 4.8650 ns, 230.12 uW, 1,745 s, 62,668, 10,789
      * - reltol 5e-4, 200 ps
        - 0, 1.8485 ns (+1.8%), 279.01 uW (+0.9%), 1,136 s, 40,498, 7,734
        - 0, 4.8577 ns (-0.2%), 231.91 uW (+0.8%), 995 s, 35,218, 6,689
      * - reltol 5e-4, 1 ns
        - 0, 1.8488 ns (+1.9%), 279.02 uW (+0.9%), 1,155 s, 36,298, 6,290
        - 0, 4.8921 ns (+0.6%), 233.68 uW (+1.5%), 1,202 s, 38,380, 5,836
      * - reltol 5e-4, abstol 1e-10, vntol 1e-5, 200 ps
        - 0, 1.8499 ns (+1.9%), 279.07 uW (+0.9%), 1,380 s, 39,723, 7,733
        - 0, 4.8786 ns (+0.3%), 231.90 uW (+0.8%), 1,212 s, 34,437, 6,691
      * - reltol 7e-4, 200 ps (adopted)
        - 0, 1.8414 ns (+1.5%), 279.81 uW (+1.1%), 1,206 s, 37,732, 7,051
        - 0, 4.8838 ns (+0.4%), 232.15 uW (+0.9%), 1,074 s, 31,689, 6,273
      * - reltol 7e-4, abstol 1e-10, vntol 1e-5, 200 ps
        - 0, 1.8414 ns (+1.5%), 279.80 uW (+1.1%), 1,302 s, 37,086, 7,051
        - 0, 4.8838 ns (+0.4%), 232.15 uW (+0.9%), 1,054 s, 31,115, 6,273
      * - reltol 1e-3, 200 ps
        - aborted at 521 ns, time step too small in a bench input buffer (CLK)
        - aborted at 624 ns, the same
      * - reltol 1e-3, 1 ns
        - 0, 1.8649 ns (+2.8%), 280.05 uW (+1.2%), 864 s, 30,289, 4,922
        - aborted at 594 ns, the same

   The CPU seconds vary by up to a third with the number of runs sharing the cores, so the
   iterations are the measure of cost. At reltol 1e-3 ngspice stops at a clock edge in the
   kit buffer that drives CLK, so that setting cannot serve. At 5e-4 the iterations fall to
   0.56 of the project's at both corners, and at 7e-4 to 0.53 and 0.51, with every figure
   within 2%. A largest step of 1 ns saves fewer iterations than the time points suggest,
   because more steps are rejected, and moves clock to Q at ss_cold further, so the deck
   keeps 200 ps. Looser abstol and vntol change the iterations by 2% at most. The macro
   deck now sets reltol 7e-4. With it the macro also read back with 0 errors at ff_hot
   (1.0051 ns, 366.34 uW, 37,662 iterations), sf_cold (3.1907 ns, 235.98 uW, 32,427) and
   fs_hot (2.3850 ns, 227.53 uW, 31,473), in runs made the same way, and so did the
   setting of 5e-4 (0.9872 ns, 3.1514 ns and 2.3727 ns, 43,408, 36,406 and 34,888
   iterations). Over the five corners 7e-4 takes 0.90 of the iterations of 5e-4.

   Later runs on the same copies (2026-12-25) tried more. A largest step of 400 ps at 7e-4
   aborted at sf_cold at 326 ns, again at the CLK buffer, and 300 ps gave clock to Q
   4.9831 ns at ss_cold (+2.4%), so neither is taken. Over the first 150 ns at ss_cold
   (5,297 iterations and 1,141 accepted points at 7e-4), rshunt=1e12, newtrunc and itl4=6
   left the iterations the same, xmu=0.3 added 2% and gear 17%.

   The operating point is a lever not yet taken. The 150 ns run at 7e-4 and ss_cold, alone
   on the machine, spent 56 of its 199 s of analysis in the operating point, where ngspice
   falls back to dynamic gmin stepping, against 27 ms an iteration in the transient (143 s
   for 5,297 iterations). That is about 5 CPU minutes over the CI's five macro runs. A
   start from the presets alone (``uic``) ran the same 150 ns in 163 CPU seconds against
   209 s, with 5,491 transient iterations against 5,297. With itl1 at
   400 or 1,000 the first Newton attempt still failed and gmin stepping followed, and with
   gminsteps=0 source stepping failed, so the solver's own options do not shorten it. More
   preset nodes were not tried.

   The start from the presets was then run over the whole pattern (``signoff sim`` of the
   macro deck with ``uic`` added, on the tree of commit 9899329, 2026-12-25, beside four
   other simulations). At tt it read back with 0 errors, clock to Q 1.8411 ns and 279.84 uW
   in 986 CPU seconds. At ss_cold it read back with 0 errors, 4.8780 ns and 232.02 uW in
   832 s. Against the same deck without ``uic`` (1.8414 ns and 279.81 uW at tt, 4.8838 ns and
   232.15 uW at ss_cold, in the CI of commit c2c5799) clock to Q moved by 0.02% and 0.12% and
   power by 0.01% and 0.06%, so the macro deck now starts from its presets.

   After the timer rework (ungated bleeder, commit c756e1d) the macro deck at 7e-4 with
   ``uic`` stopped at tt at 481 ns, time step too small at the CLK input buffer, the trouble
   that 1e-3 had met before. With the gated bleeder (commit 9784210, copies of the deck run
   with ``signoff sim`` on 2026-12-25, six runs sharing the cores) 7e-4 without ``uic`` read
   back at tt with 0 errors, 1.8275 ns and 291.56 uW in 1,109 CPU seconds, and 5e-4 with
   ``uic`` read back with 0 errors at tt (1.8004 ns, 290.06 uW, 1,134 s), ss_cold (4.9806 ns,
   962 s), sf_cold (3.4360 ns, 1,001 s) and ff_hot (0.9498 ns). fs_hot was not run before
   the CI. The deck now runs at 5e-4 with ``uic``, the setting tried at the most corners,
   which the table above puts within 2% of the project's setting at tt and ss_cold. Gear at
   7e-4 with ``uic`` had not finished when the setting was chosen.

   The CI of commit fd60d05 (2026-12-25, clean clone, empty HOME, 8 cores) then stopped the
   macro at fs_hot at 502 ns with the same time step failure at the CLK input buffer, and
   every other row it judged was met. The macro deck now integrates with gear at 5e-4, the
   remedy that the kit's transistors have needed elsewhere in this project. Its figures
   against the project's setting were not compared again before the CI of commit d09bb8d.
   The same CI also found that the cell pull-up fault patch no longer applied to the
   redrawn cell schematic, so the patch was written again against it with the same change.

   Less idle time before the first edge was weighed and not taken. Of the 7,734 accepted
   points of the run at 5e-4 and tt, 112 lie before the first edge at 20 ns and 59 before
   10 ns, so moving the edge to 10 ns would save under 1% of the run while it would shift
   every bench's pattern.

   The control bench also carries a timing row, so a looser setting was compared with a
   reltol 1e-5 reference (``signoff sim ... ctrl`` on copies of the configuration, all
   five corners, 2026-12-25). At 5e-4 and 7e-4 every row figure stayed within 2% of the
   project's setting except PRE_N at tt at 7e-4 (+5%), and the bench took 0.65 and 0.60 of
   the CPU, but the least time from SAE to DONE at ff_hot read 80 ps where the project's
   setting and the reference both read 100 ps. The control bench keeps the project's
   setting. A largest step of 200 or 400 ps in place of 100 ps saved 4% of its CPU and was
   not taken either.

   After the timer rework the macro deck was compared again with the project's setting
   (trapezoidal, reltol 1e-4, trtol=10, no ``uic``), because gear at 5e-4 had been adopted
   for the CI of commit d09bb8d without that comparison, and that CI took 233.0 CPU minutes.
   ``signoff sim`` ran on copies of ``signoff/sram16x16.toml`` of commit 533f549 (the
   circuits of d09bb8d) in ``build/study/``, each pointing at a copy of the macro deck that
   differs only in its ``.options`` line and, where named, the largest step, and prints
   ngspice's counts after the run, on 2026-12-25, with six to ten runs sharing the 8 cores.
   The CPU seconds are user time of the whole command, and the transient iterations are the
   steadier measure of cost.

   .. list-table::
      :header-rows: 1

      * - Setting
        - tt: errors, clock to Q, power, CPU, iterations
        - ss_cold: errors, clock to Q, power, CPU, iterations
      * - project's setting (reference)
        - 0, 1.7744 ns, 289.24 uW, 1,881 s, 73,246
        - 0, 4.9713 ns, 237.63 uW, 1,668 s, 64,518
      * - gear 5e-4, ``uic`` (CI of d09bb8d, wall time of its run folder)
        - 0, 1.7755 ns (+0.1%), 288.56 uW (-0.2%), about 1,449 s, not counted
        - 0, 4.9589 ns (-0.2%), 237.69 uW (0.0%), about 1,258 s, not counted
      * - gear 1e-3, ``uic``
        - 0, 1.7868 ns (+0.7%), 288.22 uW (-0.4%), 1,093 s, 42,990
        - 0, 4.9779 ns (+0.1%), 237.58 uW (0.0%), 938 s, 36,526
      * - gear 1e-3, ``uic``, largest step 400 ps
        - 0, 1.7721 ns (-0.1%), 288.23 uW (-0.4%), 1,087 s, 41,680
        - 0, 4.9928 ns (+0.4%), 236.92 uW (-0.3%), 1,096 s, 42,134
      * - gear 2e-3, ``uic`` (adopted)
        - 0, 1.7750 ns (0.0%), 288.51 uW (-0.3%), 913 s, 34,962
        - 0, 4.9733 ns (0.0%), 238.66 uW (+0.4%), 815 s, 31,200
      * - gear 5e-3, ``uic``
        - 288 errors, 1.9438 ns, 290.93 uW, 806 s, 30,255
        - 0, 4.9814 ns (+0.2%), 237.30 uW (-0.1%), 759 s, 28,437

   Gear at 5e-3 read the 16 words of the read-all phase and three reads of the tail at tt
   with the data of the other background, so the simulation, not the circuit, failed there,
   and that setting cannot serve. A largest step of 400 ps saved no iterations. Gear at
   2e-3 takes 0.48 of the reference's iterations at both corners and 0.81 and 0.85 of gear
   at 1e-3, and it keeps every figure within 0.5% of the reference. It also read back with
   0 errors at ff_hot (0.9513 ns, 379.27 uW, 933 s, 34,571 iterations), sf_cold (3.4287 ns,
   246.66 uW, 869 s, 31,976) and fs_hot (2.2588 ns, 234.93 uW, 793 s, 29,200), within 0.8%
   of gear at 5e-4 in the CI of d09bb8d (0.9458, 3.4113 and 2.2400 ns). Gear at 1e-3 read
   back with 0 errors at those corners too (0.9452, 3.4160 and 2.2453 ns, 42,068, 37,381 and
   36,027 iterations). The macro deck now runs gear at 2e-3 with ``uic``. The margin to
   the failing setting is a factor of 2.5 in tolerance. Besides the five corners above, only
   the whole macro at VDDL 0.65 V has run with it (note on the whole macro at 0.65 V).

CPU time of the offset bench
   The offset bench searched -60 to +60 mV in 9 halvings, and at 200 samples a corner it
   cost about 14 CPU minutes at tt (``signoff sim ... sa_offset --corner tt``), about 70 over
   the five corners, the largest part of the CI after the macro and column runs. Nearly all
   of it is the nine transients, not loading. The search now covers -32 to +32 mV, about six
   sigma, in 7 halvings (0.5 mV), and a sample whose offset lies outside the bracket prints
   no figure, so its run fails instead of reporting the bracket's edge. At ss_cold, 200
   samples gave a sigma of 5.34 mV (-15.25 to 15.75 mV) in 623 CPU seconds, a run made with
   trapezoidal integration at 3e-4 during the study above.

   The 7 halvings still cost about 1.6 CPU seconds a sample, and each transient paid for an
   alterparam and reset as well, about half a transient more. The search now alters the
   bitline sources in place and ends on a bracket instead of a count. The first transient
   runs at a split of 0 and the second 5 mV towards the side its decision points to. Each
   later split is a secant estimate from two earlier runs, moved half a millivolt past it so
   that the next run can close the bracket, and the search stops when two opposite decisions
   lie at most 1 mV apart. The offset printed is the estimate from those two runs. The
   decision is still OUT against OUTB at 4.5 ns, and an offset beyond +-32 mV prints no
   figure. The bench also prints the number of transients of each sample.

   The estimate reads the latch differential (SENSE - SENSEB) of the two runs at the last
   point of a 50 ps grid at which both are under a quarter of VDDL, so the pair is compared
   as late as it is still linear. Inside a bracket whose two decisions are both under 0.3
   VDDL it interpolates the decisions instead. Neither measure is enough alone. At tt the
   decision at 4.5 ns is near full swing 0.5 mV from the offset, so it gives no secant,
   while at ss_cold OUT and OUTB are both still near ground (about -0.08 V) for splits
   within a few mV of the offset. There the decision is a small difference that the output
   inverters help set, and the latch differential at 4.5 ns crossed zero up to 2 mV away
   from the split at which the decision flips. This was seen in the first 12 samples of
   ``signoff sim ... --samples 12`` at ss_cold, whose decks were run by hand around the offset.

   The old and new searches ran on the same 200 samples (fixed seeds) at tt and ss_cold,
   with ``/usr/bin/time -v signoff sim signoff/sram16x16.toml sa_offset --corner tt -j 2
   --out build/offset/new_tt`` on commit cec5164 (and ``--corner ss_cold``), and the same
   commands on a copy of the configuration in ``build/offset/old/`` that names the deck of
   commit 2a8f5bf, on 2026-12-25, one after the other. The largest difference
   is the largest of the 200 per-sample differences, read from the run logs. The old figure
   is the middle of a 0.5 mV interval, so up to 0.25 mV of it is the old search's own
   resolution.

   .. list-table::
      :header-rows: 1

      * - Setting
        - Sigma
        - Mean
        - Largest difference
        - Transients a sample
        - User CPU (time -v)
      * - 7 halvings, tt
        - 5.398 mV
        - -0.203 mV
        -
        - 7
        - 325.3 s
      * - secant search, tt
        - 5.410 mV
        - -0.199 mV
        - 0.341 mV
        - 3.85 (3 to 6)
        - 149.6 s
      * - 7 halvings, ss_cold
        - 5.337 mV
        - -0.055 mV
        -
        - 7
        - 322.4 s
      * - secant search, ss_cold
        - 5.321 mV
        - -0.071 mV
        - 0.457 mV
        - 4.49 (3 to 11)
        - 148.5 s

   The search takes 54% less CPU at both corners but does not reach three transients a
   sample. Two runs are needed for the first secant and two more on either side of the
   offset to close a 1 mV bracket, unless an earlier run already lies within it. At ss_cold
   the decisions are flat on one side of the offset, so 40% of the samples need five or more
   runs, and the bracket falls back to halving from the eighth run. The largest difference at
   ss_cold is sample 129, whose decision stays within 2 mV of zero for splits from 6.4 to
   8.6 mV.

   The old search was not run at the other three corners. The new one, with the same
   command and ``--corner ff_hot,sf_cold,fs_hot``, gave sigmas of 5.140, 5.270 and 5.448 mV
   with 3.81, 3.83 and 4.01 transients a sample, in 453.4 CPU seconds for all three. Over
   the five corners the bench now takes about 12.5 CPU minutes, against about 27 at the old
   search's rate at tt and ss_cold. At fs_hot the decision at 4.5 ns changed sign more than
   once within 0.5 mV of the offset in 10 of the 12 samples run by hand, so there the two
   searches can differ by about that much whichever is right.

   A test runs the bench at tt without mismatch with a ramp of +4 and -4 mV on BLB, timed
   like the split, and checks that the printed offset moves by the same amount within
   0.5 mV (``tests/test_sa_offset.py``). It moved by 3.999 and -4.005 mV. Skews of +-40 mV
   print no figure.

Layout
------

Drawn cell shape differs from the wire estimates
   The drawn cell is 2.74 um along the wordline and 3.965 um along the bitline (about the
   10.9 um2 that the estimates assumed, but turned by 90 degrees). The wordlines are 43.8 um
   long rather than 67.2 um, and each column holds 63.4 um of cells rather than 41.6 um, so
   the bitline and VGND wires carry about half again the estimated length.

Bitlines of neighbouring columns side by side
   In the extracted array of the CI run of commit 2e2b844 (``build/signoff/sram_array``),
   BL15 carried 23.9 fF of wiring capacitance and BLB15 14.9 fF, of which 11.2 fF lay
   between BL15 and BLB14 of the next column, because the slices abutted with BL of one
   column beside BLB of the other on Metal2. In a read the neighbour's falling bitline pulls
   BL15 down through that coupling, by roughly a third of the neighbour's swing, which can
   cancel much of a 120 mV split. A VSS line on Metal2 now runs along each side of the
   cell, shared with the next column, which widens the cell from 2.74 to 3.25 um and the
   array from 2881 to 3418.5 um2. In the extracted array of the CI run of commit f10d663
   (``build/signoff/sram_array`` of the clean clone), BL15 carries 22.45 fF, 10.54 fF of it to VSS,
   8.24 fF to VDDL and 0.41 fF to BLB14.

Split lost to the extracted bitline
   With the drawn column as the leaf of the macro, the column bench at tt (``signoff sim``
   on commit 5dd4a49, gear at 1e-4) read back with 0 errors, clock to
   Q 3.5629 ns against 3.5558 ns on the schematic, but the split fell from 245.78 to
   199.75 mV. The bitline carries 22.45 fF of wire where the schematic had 10.3 fF, while the
   replica bitline in the timer still carries the estimate, so the timer fires as early as
   before on a slower bitline. The replica bitline took the extracted bitline's wire load in
   the timing rebuilds.

Estimated wire loads in the LVS schematic
   LVS of the array failed while the schematic held the estimated ``cparasitic`` wire loads,
   which are ideal elements to the LVS. The layout target writes a copy of the cell, column
   and array netlists without them into ``build/layout/`` for the LVS.

Rule script as a sign-off bench
   The project's own LU.b and wide-line spacing script reads the drawn GDS. As a command
   bench of the array configuration it gives no figure, because ``signoff`` requires a
   command bench to read ``$SIGNOFF_NETLIST``. Its rows stood in ``signoff/pending`` with a
   ``tool:`` reason while ``make check`` ran the script with a gate of its own. A command
   bench with no cell is accepted in a configuration of kind models, so the script is now
   the ``rules`` bench of ``signoff/sram16x16.toml`` with no corners, signoff judges its
   rows, and the gate is gone (design review DR28). On the drawn array (``signoff sim ...
   rules`` on 2026-12-25) it printed lub_worst_um = 2.29 and lub_violations = 0, both met,
   and wide_lines = 0: no Metal1 line is wider than 0.3 um and no Metal2 line wider than
   0.39 um, so the wide-line row has nothing to measure and stands in pending with that
   reason.

Schematic plots with ImageMagick
   ImageMagick's own SVG reader stopped on the sense amplifier's SVG from ``xschem --svg``
   with "vector graphics nested too deeply". With the layer styles written into each element
   in place of the class style sheet it draws every sheet. The notes of the column periphery
   were cut at the lower edge, because xschem fits the sheet to a 1000 x 700 page with its
   own font sizes and DejaVu draws larger. ``scripts/plot_schematics.py`` grows the page by
   200 points before drawing and trims the white after.

Crossings
---------

Crossing rows without bounds
   The crossing configurations sat in ``signoff/`` beside the signed-off ones, but CI did not
   run them, and their rows carried no bounds. The script ``scripts/crossings.py`` ran
   ``signoff sim`` and judged each figure against the specification's row of the same name,
   so project code decided what the sign-off command should. The configurations now sit in
   ``crossings/``. Each row carries the bound, unit and statistic of the locked row or
   project row of the same name, and ``tests/test_crossings.py`` holds them equal, with the
   benches, cells and SPICE options of the main configurations. The script is removed.

   ``make crossings`` runs ``signoff run -v`` on each configuration (``-j`` from
   ``CROSSING_JOBS``, 2 by default) and writes signoff's output, its spec table, the commit
   and the times to ``build/crossings/NAME.txt`` and to the terminal. No crossing row is in
   ``signoff/pending``, so a missed row ends in SIGNOFF FAIL. The record keeps it and make
   goes on. A run that signoff cannot finish (SIGNOFF ERROR, any other exit status, or a
   missing ``report.json`` or spec table) stops make. The lock check passes on these
   configurations with a note that they include no locked limits.

   A crossing is defined by its supplies and temperature, so its rows carry no ``at`` and
   run where the crossing lies, as under the script (fast_wcs at VDDL 0.88 V). The hold
   margin and offset rows take 20 samples at each crossing, where the script ran the hold
   bench once without mismatch and the offset bench with 5 samples, and the hold margin's
   sigma row is added. They name the four crossings, because a sampled row without corners
   runs at tt alone. The array configuration keeps the tt corner that an analog
   configuration needs, and its row names the four crossings, so tt is not run.

Crossings judged by signoff, run of 2026-12-25
   ``make crossings CROSSING_JOBS=3`` on commit f1d4f95, started 10:37 UTC and ended
   11:00 UTC, took 23 minutes of wall time and 50.6 CPU minutes (3,034 s) with other runs
   sharing the 8 cores. The hold margin's measure was rewritten without numpy
   (commit 16fdb47) while the run went on; both versions give the same margins on 200
   samples. Both configurations ended in SIGNOFF PASS (sram16x16_crossings: spec 12 of 12
   items, with the three stretch rows met; sram_array_crossings: DRC, LVS, extraction and
   spec). The figures below are signoff's, from its values table; every row was met.

   .. list-table::
      :header-rows: 1

      * - Row
        - Limit
        - slow_cold
        - fast_hot_low
        - slow_bcs
        - fast_wcs
      * - hold_snm_mean, 20 samples (mV)
        - at least 40
        - 319.76
        - 269.96
        - 319.76
        - 316.38
      * - hold_snm_sigma, 20 samples (mV)
        - at most 53.3
        - 5.94
        - 7.76
        - 5.94
        - 8.59
      * - sa_offset_sigma, 20 samples (mV)
        - at most 10
        - 5.52
        - 5.50
        - 5.38
        - 5.53
      * - standby (uA)
        - at most 1
        - 0.00027
        - 0.821
        - 0.00027
        - 0.920
      * - array_standby, drawn array (uA)
        - at most 1
        - 0.000077
        - 0.414
        - 0.000077
        - 0.462
      * - ctrl_powerup (mV)
        - at most 50
        - 0.408
        - 0.181
        - 0.413
        - 0.180
      * - lc_hold (mV), lc_hold_flips
        - at most 50, 0
        - 0.0097, 0
        - 0.028, 0
        - 0.035, 0
        - 0.011, 0
      * - readback_0v72_default (bits, stretch)
        - 0
        - 0
        - 0
        - 0
        - 0
      * - clk_to_q_default (ns, stretch)
        - at most 5
        - 4.739
        - 1.589
        - 4.682
        - 0.966
      * - split_default (mV, stretch)
        - at least 120
        - 129.82
        - 139.68
        - 130.53
        - 178.35
      * - sae_every_read (missed reads)
        - 0
        - 0
        - 0
        - 0
        - 0
      * - replica_wordline (ns)
        - at most 0.1
        - 0.0234
        - 0.0003
        - 0.0057
        - 0.0021
      * - precharge_after_wordline (ns)
        - at least 0
        - 0.905
        - 0.237
        - 0.937
        - 0.129
      * - latch_reopen (ns)
        - at most 7
        - 6.545
        - 3.381
        - 6.482
        - 3.232
      * - write_window (ns)
        - at least 0.4
        - 2.540
        - 0.734
        - 2.497
        - 0.443

   The smallest margins are the write window at fast_wcs (0.043 ns over its row) and the
   latch reopening at slow_cold (0.455 ns under its row), as in the earlier runs. Each
   crossing runs at its own supplies, so the column figures at fast_wcs are at VDDL 0.88 V.

Crossings of the five corners, run by ``make crossings`` and never by CI
   Each block's shortest bench runs once at four crossings: ``slow_cold`` (ss, -20 C, VDDL
   0.72 V, VDD 1.32 V, worst-case passives), ``fast_hot_low`` (ff, 85 C, VDDL 0.72 V, VDD
   1.08 V, best-case passives), and passives against transistors, ``slow_bcs`` (ss_cold with
   best-case resistors and capacitors) and ``fast_wcs`` (ff_hot with worst-case ones). The
   run below was ``make crossings CROSSING_JOBS=2`` on commit dd8bdb9, whose only
   uncommitted change was to these notes, with gear integration at 1e-4 (before the change
   to trapezoidal integration). It took 24.3 minutes of wall time and 49 CPU minutes, with
   the drawn, extracted column in the column and standby benches.
   The rows had no bounds then, and the earlier script judged each figure against the limit
   shown (note on crossing rows without bounds).

   .. list-table::
      :header-rows: 1

      * - Row
        - Limit
        - slow_cold
        - fast_hot_low
        - slow_bcs
        - fast_wcs
      * - hold_snm_mean (mV)
        - at least 40
        - 327.48
        - 278.85
        - 327.48
        - 325.61
      * - sa_offset_sigma, 5 samples (mV)
        - at most 10
        - 6.32
        - 6.92
        - 6.32
        - 7.06
      * - standby (uA)
        - at most 1
        - 0.00027
        - 0.821
        - 0.00027
        - 0.920
      * - array_standby, drawn array (uA)
        - at most 1
        - 0.000077
        - 0.414
        - 0.000077
        - 0.462
      * - ctrl_powerup (mV)
        - at most 50
        - 0.049
        - 0.022
        - 0.053
        - 0.020
      * - lc_hold (mV), lc_hold_flips
        - at most 50, 0
        - 0.000011, 0
        - 0.0063, 0
        - 0.000011, 0
        - 0.0061, 0
      * - readback_0v72_default (bits)
        - 0
        - 0
        - 0
        - 0
        - 0
      * - clk_to_q_default (ns)
        - at most 5
        - 6.848, missed
        - 2.104
        - 6.741, missed
        - 1.272
      * - split_default (mV)
        - at least 120
        - 173.17
        - 194.67
        - 182.91
        - 249.47

   No block stopped working. Clock to Q at the default code misses 5 ns at both slow
   crossings, as it does at ss_cold, and stays in ``signoff/pending`` under
   ``clk_to_q_4v2_ss_cold`` until the timing rebuild. The script first printed no figure for
   the sampled offset row, because it read the crossing from a field that ends in a comma
   ("slow_cold, sigma of 5 samples"). The figures above are from the run's own
   ``values.csv``, and the script now splits that field on commas too. The script also took
   the commit for its record after the run rather than before it, so the record counted
   these notes among the uncommitted changes. It now reads the commit first.

Crossings after the third timing rebuild
   ``make crossings CROSSING_JOBS=4`` on a clean clone of commit f0c866f (the third timing
   rebuild, with the five timing-order rows added to the crossings), 2026-12-25, found one
   miss: the write window at fast_wcs was 0.319 ns against at least 0.4 ns. It was mended in
   commit 1295fe1 (design notes, third attempt), and the run below is ``make crossings
   CROSSING_JOBS=4`` on a clean clone of that commit, the same day, after its CI: 13.2 minutes
   of wall time and 48.2 CPU minutes, with the drawn, extracted column.
   As in the run of dd8bdb9, the earlier script judged the figures below.

   .. list-table::
      :header-rows: 1

      * - Row
        - Limit
        - slow_cold
        - fast_hot_low
        - slow_bcs
        - fast_wcs
      * - hold_snm_mean (mV)
        - at least 40
        - 327.48
        - 278.85
        - 327.48
        - 325.61
      * - sa_offset_sigma, 5 samples (mV)
        - at most 10
        - 6.32
        - 6.92
        - 6.32
        - 7.02
      * - standby (uA)
        - at most 1
        - 0.00027
        - 0.821
        - 0.00027
        - 0.920
      * - array_standby, drawn array (uA)
        - at most 1
        - 0.000077
        - 0.414
        - 0.000077
        - 0.462
      * - ctrl_powerup (mV)
        - at most 50
        - 0.408
        - 0.181
        - 0.413
        - 0.180
      * - lc_hold (mV), lc_hold_flips
        - at most 50, 0
        - 0.0097, 0
        - 0.028, 0
        - 0.035, 0
        - 0.011, 0
      * - readback_0v72_default (bits)
        - 0
        - 0
        - 0
        - 0
        - 0
      * - clk_to_q_default (ns)
        - at most 5
        - 4.739
        - 1.589
        - 4.682
        - 0.966
      * - split_default (mV)
        - at least 120
        - 129.82
        - 139.68
        - 130.53
        - 178.35
      * - sae_every_read (reads)
        - 0
        - 0
        - 0
        - 0
        - 0
      * - replica_wordline (ns)
        - at most 0.1
        - 0.023
        - 0.0003
        - 0.006
        - 0.002
      * - precharge_after_wordline (ns)
        - at least 0
        - 0.905
        - 0.237
        - 0.937
        - 0.129
      * - latch_reopen (ns)
        - at most 7
        - 6.545
        - 3.381
        - 6.482
        - 3.232
      * - write_window (ns)
        - at least 0.4
        - 2.540
        - 0.734
        - 2.497
        - 0.443 (0.319 on f0c866f)

   No block stopped working and every row is met at every crossing. Clock to Q at the default
   code now stays under 5 ns at both slow crossings (6.848 and 6.741 ns with the earlier
   control). The hold, standby and array figures equal those of the run of dd8bdb9. The
   offset at fast_wcs (7.02 against 7.06 mV) and the level converter hold (0.0097 to
   0.035 mV against 0.000011 to 0.0063 mV, all far inside the row) moved since that run,
   which used gear integration; the cause was not studied.


Crossings after the timer rework, before the replica wordline fix
   ``make crossings CROSSING_JOBS=2`` on a clean clone of commit 533f549 (the reworked timer,
   the trim command bench) ran from 19:48 to 20:28 UTC on 2026-12-25 beside up to nine other
   simulations and took 2,411 s of wall time and 4,190 s of user time. sram_array_crossings
   passed. sram16x16_crossings ended in SIGNOFF FAIL for two reasons:

   - At slow_bcs the trim bench's column run at the picked code (3) stopped at 753.9 ns
     with too small a time step at the internal node of the bench's CLK input buffer, the
     kit buffer that had stopped the macro deck under trapezoidal integration. Every
     column-bench row had no figure at that crossing.
   - At fast_wcs the write window was 0.3993 ns against at least 0.4 ns. The same row had
     missed there before the third timing rebuild (0.319 ns) and was mended by delaying
     FOOT's return.

   Every other row was met (hold margin, offset, standby, power-up, level converter hold and
   the column rows at slow_cold and fast_hot_low). The replica wordline fix changed the
   circuits after this run, so it was run again (next note).

Crossings after the replica wordline fix
   ``make crossings CROSSING_JOBS=2`` on a clean clone of commit 1e4c5e0 ran from 21:56 to
   23:01 UTC on 2026-12-25 at nice 19 beside that commit's CI and three other runs, and took
   3,850 s of wall time and 4,364 s of user time. Both configurations ended in SIGNOFF PASS.
   The trim bench picked code 0 at all four crossings, and the column run at slow_bcs
   finished this time. The tightest figures were the write window at fast_wcs, 0.4008 ns
   against at least 0.4 ns, and the precharge wait at fast_wcs, 0.1339 ns against at least
   0. The replica wordline led the real one by 0.0561 ns at most (fast_hot_low), the latches
   reopened 6.2141 ns after the edge at most (slow_cold), clock to Q at the default code was
   4.5548 ns at most and its split 136.17 mV at least. The hold margin's lowest mean was
   269.96 mV and its largest sigma 8.5863 mV, the offset sigma 5.5303 mV at most, PRE_N
   0.41231 mV at most, and the drawn array's standby 0.46222 uA at fast_wcs, all on 20
   samples where sampled. The write window at fast_wcs is within 0.001 ns of its bound. The
   time step failure at slow_bcs did not recur, but nothing in the deck prevents it, and
   neither has been mended.

Input timing
------------

Criteria of the input timing
   The datasheet's setup, hold and CLK phase figures come from five decks,
   ``benches/timing_address.sp``, ``timing_cen.sp``, ``timing_wen.sp``, ``timing_data.sp`` and
   ``timing_clock.sp``, each of which sets a range of searches and includes
   ``benches/timing_inputs.spice``. That file holds the circuit of the column bench (the drawn,
   extracted column 15, the load of the other 15, decoder, timer and control) at trim code 4
   and the searches. The five decks run side by side, one core each. Every input comes through
   a kit buffer from VDD, and every time is taken between the 50% points of 0.1 ns ramps at
   the buffer inputs, so the buffers' own delay largely cancels. Column 15 starts from the
   checkerboard, so row 0 holds 0 and row 15 (the worst cell) holds 1, and all four address
   bits switch together between the two rows. The runs are at VDDL 0.72 V with each corner's
   VDD and temperature.

   An access passes when both of these hold:

   - Q is within 10% of VDD of the value read, 10 ns after its CLK edge or at the next
     rising edge if that comes first. Where the second CLK edge must start no access, Q must
     keep the value of the first read.
   - At the end of the run every cell of column 15 keeps its data, with q - qb of the preset
     sign and at least VDDL/2. After a write the written cell must hold the new value.

   Each sequence has two CLK edges at 2 and 12 ns, each 5 ns high, and the first edge always
   reads. Setup is the time before the second edge at which the input moves to the level
   that the second access needs, and hold the time after it at which the input leaves that
   level (negative: before the edge). Rise and fall name the direction of that timed edge.
   Inputs that the figure does not time move at 4 ns, while the first access holds the
   latches closed.

   .. list-table::
      :header-rows: 1

      * - Figures
        - First edge
        - Second edge
      * - a_setup_rise_ns, a_hold_fall_ns
        - read row 0
        - read row 15, A rising to it, or leaving it by falling
      * - a_setup_fall_ns, a_hold_rise_ns
        - read row 15
        - read row 0, A falling to it, or leaving it by rising
      * - cen_setup_fall_ns, cen_hold_rise_ns
        - read row 15
        - read row 0, CEN falling to low before the edge, or rising after it
      * - cen_setup_rise_ns, cen_hold_fall_ns
        - read row 15
        - no access (CEN high), Q keeps 1 with A at row 0
      * - wen_setup_fall_ns, wen_hold_rise_ns
        - read row 0
        - write 0 into row 15
      * - wen_setup_rise_ns, wen_hold_fall_ns
        - read row 15
        - read row 0 with D at 1, so that a write would flip row 0
      * - d_setup_fall_ns, d_hold_rise_ns
        - read row 0
        - write 0 into row 15, which holds 1
      * - d_setup_rise_ns, d_hold_fall_ns
        - read row 15
        - write 1 into row 0, which holds 0
      * - clk_high_min_ns
        - read row 15
        - read row 0; both CLK high phases searched
      * - clk_low_min_ns
        - read row 15 with CLK high for 8 ns
        - read row 0; the CLK low phase before it searched

   The 8 ns high phase of the low-phase sequence outlasts the 7 ns of latch_reopen, so the
   first access has ended when CLK falls. The low phase then covers the latches reopening,
   the new address passing them and its decode. Each input's setup in one direction and its
   hold in the other time the same edge of its input path. The address reaches the worst
   cell's row 15 by rising and leaves it by falling; its falling setup and rising hold read
   row 0, reached from row 15. Single address bits, other codes and supplies, and mismatch
   are not run.

   Each search halves a bracket 7 or 8 times. After the halvings an end of the bracket that
   no run has confirmed is run as well. Without a failing and a passing run nothing is
   printed, so a figure outside its bracket shows as a missing figure. The search assumes
   one boundary inside the bracket and does not check it.

   .. list-table::
      :header-rows: 1

      * - Figures
        - Bracket (ns)
        - Halvings
        - Resolution (ps)
      * - every setup
        - -0.5 to 3.5
        - 8
        - 15.6
      * - every hold
        - -3.5 to 1.5
        - 8
        - 19.5
      * - clk_high_min_ns
        - 0.12 to 2.6
        - 7
        - 19.4
      * - clk_low_min_ns
        - 0.2 to 4.2
        - 8
        - 15.6

   ``tests/test_timing_inputs.py`` runs searches 1 to 16 around an ideal macro (a master and
   a slave stage for each input, with rows 0 and 15 writable) and checks that every setup and
   hold follows a known shift of the input edges in both directions, that a boundary outside
   every bracket and a cell that loses its data print no figure, and that a garbled figure is
   refused. The CLK phase searches do not move with the input edges and are not run there.

Input timing, run of 2026-12-25
   A first run on commit 62d091b was stopped after the hold search at ss_cold passed at its
   lower end of -1.5 ns. The hold bracket now starts at -3 ns, and the data setup bracket,
   which the same input delay moves, runs from -1 to 3 ns.

   ``make timing`` (``signoff sim -j 2 --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at
   vdd=0.72`` on ``timing/sram16x16_timing.toml``) on commit fbe49ae ran from 13:56 to
   14:22 UTC and took 1,567 s of wall time and 2,659 s of CPU time (44.3 minutes), with other
   work sharing the 8 cores. Its high-phase search at ff_hot passed at the bracket's lower
   end of 0.2 ns and printed nothing. The bracket now starts at 0.12 ns, the shortest pulse
   that the 0.1 ns ramps make, and ``make timing TIMING_CORNERS=ff_hot
   TIMING_OUT=build/timing_ff_hot`` on commit 2832579 (with only the README and these notes
   uncommitted) ran ff_hot again in 511 s of wall and 512 s of CPU time. It gave the same
   four other figures to the digit. The table holds the figures as printed, in ns, each the
   passing end of its last bracket.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Setup (A)
        - Hold (A)
        - CLK high min
        - CLK low min
        - Setup (D, write)
      * - tt
        - 0.844
        - -1.031
        - 0.331
        - 1.419
        - 0.859
      * - ss_cold
        - 1.859
        - -1.910
        - 0.650
        - 2.903
        - 1.953
      * - ff_hot
        - 0.469
        - -0.627
        - 0.198 (second run)
        - 0.825
        - 0.469
      * - sf_cold
        - 1.063
        - -1.084
        - 0.406
        - 1.809
        - 1.078
      * - fs_hot
        - 0.688
        - -0.996
        - 0.331
        - 1.122
        - 0.688

   The datasheet takes the largest of each column: an address setup of 1.86 ns, a hold of
   -0.63 ns, a CLK high phase of 0.65 ns, a CLK low phase of 2.90 ns and a D setup of
   1.95 ns, all at ss_cold except the hold (ff_hot). The hold is negative at every corner, so
   the address may leave 0.63 to 1.91 ns before the edge. The input inverters of each latch
   thus delay the address by more than the enable takes to close it, which suggests that
   much of the setup at ss_cold is that delay. The setup was not split into its parts. Setup
   and hold add up to -0.02 to -0.31 ns, because they use opposite edges of the input path.
   Until the opposite directions are run, the datasheet should not read these two as a
   window.

   The high phase is short because the access is self-timed from the edge. The low phase was
   measured after a high phase that outlasts the access, so a cycle shorter than the access
   (latches reopen 6.5 ns after the edge at ss_cold) is not covered by the sum of the two.


Input timing after the replica wordline fix
   ``make timing`` on a clean clone of commit 1e4c5e0 (the input latches' NMOS lengthened in
   commit 1daaee7) ran at nice 19 beside that commit's CI and three other runs on
   2026-12-25. At tt and ss_cold signoff stopped ngspice after its 30 minutes, which the
   starved run could not meet, so those two corners have no new figures. The other three
   gave, against the run of commit 9784210 (ns, setup, hold, data setup, high and low
   minimum):

   - ff_hot: 0.547, -0.697, 0.438, 0.198, 0.825 (was 0.484, -0.680, 0.469, 0.198, 0.825)
   - sf_cold: 0.844, -1.049, 0.750, 0.411, 1.794 (was 1.016, -1.084, 1.094, 0.411, 1.809)
   - fs_hot: 0.797, -1.084, 0.625, 0.333, 1.122 (was 0.719, -1.119, 0.703, 0.314, 1.122)

   Hold moved by 0.035 ns at most and setup by 0.08 ns at most in the later direction, and
   sf_cold gained 0.17 ns of address setup. The datasheet keeps the table of 9784210 and
   says so. The run took 2,841 s of wall time and 2,122 s of user time.

WEN searches that never returned to a read
   In the first cut of the searches, the WEN block set the level after WEN's second edge to
   low for both directions, so in the two searches whose timed edge is WEN rising
   (``wen_setup_rise_ns`` and ``wen_hold_rise_ns``) WEN fell at 4 ns and never rose again.
   The searches around the ideal macro found no boundary in either bracket: every setup run
   failed and every hold run passed. The rising case now sets the level after the timed edge
   high, and both searches give figures around the ideal macro and the real one. After the
   recorded run, levels that no run reaches (those after edges at 40 ns and later) were taken
   out of the bench; the sixteen searches around the ideal macro at an input delay of 0.3 ns
   printed the same 144 lines before and after.

Input timing in both directions, run of commit a41d502
   ``make timing`` (``signoff sim -j 8 --out build/timing/run --corner
   tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=0.72`` on ``timing/sram16x16_timing.toml`` with
   its five decks) on commit a41d502, with a clean tree and nothing else of ours running,
   ran from 01:17:37 to 01:38:11 UTC on 2026-12-26 and took 1,234 s of wall time and
   8,907 s of user time (148.4 CPU minutes) on the machine's 8 cores (``nproc`` 8). Every one
   of the 90 searches finished with a figure inside its bracket, so none is missing. The
   table holds the figures as printed (ns), each the passing end of its last bracket.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ff_hot
        - sf_cold
        - fs_hot
      * - a_setup_rise_ns
        - 0.8594
        - 1.7031
        - 0.5469
        - 0.8438
        - 0.7969
      * - a_setup_fall_ns
        - 1.1250
        - 2.0625
        - 0.7188
        - 1.1250
        - 1.1094
      * - a_hold_rise_ns
        - -0.8242
        - -1.5273
        - -0.5117
        - -0.7461
        - -0.7656
      * - a_hold_fall_ns
        - -1.0977
        - -1.9570
        - -0.6875
        - -1.0391
        - -1.0781
      * - cen_setup_rise_ns
        - 1.3125
        - 2.4219
        - 0.7969
        - 1.4531
        - 1.1719
      * - cen_setup_fall_ns
        - 1.2500
        - 2.1875
        - 0.8281
        - 1.2969
        - 1.1562
      * - cen_hold_rise_ns
        - -1.2930
        - -2.4062
        - -0.7656
        - -1.4492
        - -1.1562
      * - cen_hold_fall_ns
        - -1.2344
        - -2.1719
        - -0.8047
        - -1.2930
        - -1.1367
      * - wen_setup_rise_ns
        - 1.1094
        - 1.9219
        - 0.7344
        - 1.2031
        - 1.0156
      * - wen_setup_fall_ns
        - 1.3750
        - 2.5312
        - 0.8906
        - 1.4062
        - 1.2969
      * - wen_hold_rise_ns
        - -1.0781
        - -1.8984
        - -0.7070
        - -1.1758
        - -1.0000
      * - wen_hold_fall_ns
        - -1.1758
        - -2.0156
        - -0.7656
        - -1.2148
        - -1.0977
      * - d_setup_rise_ns
        - 0.1250
        - 0.2188
        - 0.1094
        - 0.2344
        - 0.0469
      * - d_setup_fall_ns
        - 0.6875
        - 1.3750
        - 0.4375
        - 0.7500
        - 0.6250
      * - d_hold_rise_ns
        - -0.1016
        - -0.1992
        - -0.1016
        - -0.2188
        - -0.0234
      * - d_hold_fall_ns
        - -0.6094
        - -1.1953
        - -0.4141
        - -0.6484
        - -0.5703
      * - clk_high_min_ns
        - 0.3525
        - 0.6625
        - 0.1975
        - 0.4106
        - 0.3331
      * - clk_low_min_ns
        - 1.4031
        - 2.8563
        - 0.8250
        - 1.7937
        - 1.1219

   The address needs more setup falling to row 0 than rising to row 15 (2.063 against
   1.703 ns at ss_cold), which is the direction that the earlier runs did not take, and it
   holds longer rising than falling (-1.527 against -1.957 ns). Each input's setup in one
   direction and its hold in the same direction add up to 0.004 to 0.516 ns, the width of
   the window in which an edge of that direction is neither surely taken nor surely ignored;
   none is negative, and the narrowest lie within the two searches' resolution. The widest is
   WEN falling at ss_cold: it must fall 2.531 ns ahead for a write, and a fall 2.016 ns ahead
   still gives a clean read. CEN's two directions lie within 0.24 ns of each other, and the worse one
   changes at ff_hot. D is much faster rising (write 1 into row 0) than falling (write 0 into
   row 15), by 0.33 to 1.16 ns of setup, and its hold rising is only 0.023 ns under zero at
   fs_hot. The address setup rising at ss_cold is 0.156 ns shorter than on commit 9784210
   (1.703 against 1.859 ns), after the input latches' longer NMOS.

   The datasheet takes, for each input and corner, the worse of the two directions, rounded
   up to the next ps.

Margin before drawing
---------------------

Wire estimates
   Every net of ``sram_ctrl``, ``sram_timer``, ``sram_decoder`` and ``sram_din`` carries a
   ``cparasitic`` wire load, typed into a section at the end of each netlist by
   ``scripts/wire_estimates.py`` (``make generated`` checks that the sections are what the
   script types). The rule:

   - Capacitance per um, from the extracted array of the CI run of commit 6a33f9e
     (``build/signoff/sram_array/netlists/sram_array.spice`` of the clean clone, every
     capacitor that touches the net summed): a Metal1 wordline carries 16.58 fF (WWL0) and
     15.17 fF (RWL0) over the 52 um of 16 columns, 0.32 and 0.29 fF/um, and a Metal2 bitline
     22.45 fF over the 63.44 um of 16 rows, 0.354 fF/um. The rule takes 0.32 fF/um for
     Metal1 and 0.35 fF/um for Metal2. The array has no Metal3; Metal3 takes the Metal2
     figure, which bounds it, since the kit's extraction table gives Metal3 less area and
     fringe capacitance than Metal2 (11.99 against 18.18 aF/um2, 31.35 against 34.80 aF/um).
   - A local net runs 3 um of Metal1 for each pin that it has in the block, plus 3 um. Pins
     are counted from the netlist: each terminal of a device and each pin of a leaf cell's
     instance. Gates set side by side as one driver (six x4 NANDs on RDEN) count a pin each.
   - A route runs the length that the floorplan below gives it. Where a route passes all of
     a net's pins in the block it replaces the local net, otherwise it adds to it.
   - Loads that are design choices stay outside the rule: the replica bitline's 22.45 fF (the
     extracted array bitline; its section below the array follows the drawn slice, design
     review DR36), the replica's other bitline and the sense enable copy's 3.85 fF.

   Floorplan (origin at the array's lower left corner, um): the array 52.0 x 63.44 at the
   column pitch of 3.25 um and the row pitch of 3.965 um; the column periphery under it, about
   30 um tall; the 16 data latches in a row under their slices; the decoder left of the
   array, one row of gates a wordline pair, with the predecoders below row 0; the control and
   the address, CEN and WEN latches in the corner between the decoder and the periphery;
   the timer's replica column at the array's right edge with its logic below it. The routes:

   =====================================================  ==========  ====================
   Route                                                  Length, um  Nets
   =====================================================  ==========  ====================
   predecode lines up the 16 rows                         68.4        pl0-3, ph0-3
   enables past the 16 row drivers                        68.4        RDEN, WREN (decoder)
   enables from the corner to the replica driver          74          RDEN, WREN (timer)
   DONE_N and IDLE back to the corner                     74          DONE_N, IDLE
   replica wordline up the replica column                 63.4        RWLR
   WE from the last column to the IDLE gates              5           WE (timer)
   input pins up to their latches                         15          CLK, CEN, WEN, A0-3
   trim code from its pins to the timer                   20          TRIM0-2
   buffered data latch enables along the 16 latches       67          en_d, enb_d
   latched data up its slice to the write driver          30          DL0-15
   lines across the columns (sram16x16, sram_colload)     62          PRE_N, WE, SAE,
                                                                      SARST, FOOT
   =====================================================  ==========  ====================

   The lines across the columns carried 15.4 fF each (77 um at the old 4.2 um pitch and
   0.2 fF/um); they carry 21.7 fF by the same rule until the drawn periphery replaces them.
   The data lines carried 8 fF at the macro level; they now carry their estimate in
   ``sram_din``, and the column benches carry the whole ``sram_din``.

What the estimates alone moved
   On the tree with the estimates and no other change (uncommitted, on commit 613f9ab), the
   macro bench at tt (``signoff sim signoff/sram16x16.toml macro --corner tt``) read back with
   0 errors, with clock to Q 2.015 ns against 1.800 ns and the power at the pins 295.75 uW
   (VDDL 276.37, VDD 19.39) against 266.88 uW in the CI of 6a33f9e: 28.9 uW for the wire. The
   column bench at ss_cold (``signoff sim ... trim --corner ss_cold``) did not finish: in the
   model's short column at 0.72 V and -20 C the second read found its bitline at 0.24 V, and
   "the level converter never switches". The read that came before it had ended about
   2.1 ns later than without the wire (ngspice on a copy of that deck with the control's
   nodes saved: DONE_N 0.94 ns later, RDEN 1.31 ns, the replica wordline 1.77 ns, PRE_N
   2.13 ns), so the precharge came back 0.6 ns before the next edge instead of 3 ns, and a
   bitline that a read had taken to 0.25 V did not recover.

Replica wordline routed back to the control
   The control turned the precharge back on from the replica wordline, which falls last of
   every wordline. With the timer at the array's right edge that wordline also ran 74 um back
   to the corner, 25.9 fF on top of its 22.2 fF up the replica column, and it rose 0.5 ns
   later than before and 0.22 ns behind the real one at ss_cold. The timer now takes IDLE, the
   NOR of the replica wordline and WE at the far end of its line, beside the replica
   wordline's end, and only IDLE runs back; two replica wordline drivers keep its rise with
   the real one's (0.012 ns apart in the short column at ss_cold).

Bitlines not recovered after a read at ss_cold
   With IDLE, the short column at ss_cold still found the second read's bitline at 0.42 V:
   the precharge came back 1.2 ns before the edge. Four reset gates on each enable latch in
   place of two, six precharge NAND3 in place of four and six DONE NORs in place of four
   moved PRE_N 1.05 ns earlier, and the bitline was back at 0.709 V at the next edge (short
   column, ngspice, the same deck).

Input latches reopened too late at ss_cold
   The column bench at ss_cold on that tree (``signoff sim ... trim --corner ss_cold``, with
   the estimates, IDLE and the upsizes above) read 15 bits wrong at the picked code, with the
   replica wordline 0.69 ns ahead of a real one, a split of 8.65 mV and the latches open again
   only 7.97 ns after the edge. The pattern moves its inputs 0.5 ns after an edge, so they
   wait at the closed latches: the WEN latch's output then settled after the next edge (0.6
   um output PMOS into the x4 select NANDs and their wire), the edge still found the last
   cycle's select, and a read cycle began with a write set pulse. Four changes, each run on
   the column bench at ss_cold and ff_hot at code 0 (ngspice on copies of the deck, the
   measures of ``sram_meas.column`` and ``sram_meas.order``): the latch's output inverters
   at twice their width (the stale select went), the latches opened by the two reset
   enable latches and WE instead of RDEN and WREN at their far ends (a NAND3 of wc_idle,
   rdenb and wrenb; the sizes and the race are in the control's netlist), a third gate in
   each stage of WE, and two IDLE NORs in place of three, which put the replica wordline
   0.10 ns behind the real one. On the last the column bench at ss_cold read with 0 errors,
   clock to Q 4.889 ns, split 132.66 mV, replica 0.086 ns off the real wordline, latches open
   again after 6.90 ns and a write margin of 2.94 ns; at ff_hot 0 errors, replica 0.031 ns
   off and a write margin of 0.84 ns.

Tried and not kept
   - Enable latches of two small NANDs with an x4 and an x16 inverter, or x4 NANDs with
     three x16 inverters, driving RDEN and WREN: at 0.72 V and -20 C each added stage cost
     0.4 to 0.5 ns, because its input must pass a high threshold before it moves, and RDEN
     rose 1.5 to 2.7 ns after its set pulse against 0.6 ns.
   - rw_low taken from the same NOR as rw_idle: it put the six precharge NAND3 on the path
     that reopens the latches, which then opened 9.29 ns after the edge.
   - One x16 inverter on SARST in place of two: SARST's release also frees the sense enable
     driver, and the timer at ss_cold then fired so late that the model's access was 5.10 ns
     and its split 169 mV at code 0 (``signoff sim ... trim --corner ss_cold`` on that tree,
     stopped after the model runs).
   - Two of the always-on replica stacks turned off, so that sf, which had taken code 7,
     picked code 5: at ss_cold a read at code 7 then ran past its period, and the ctrl bench
     counted a missed read (``signoff sim`` of the ctrl bench at every corner on that tree).
     With one stack off sf picks code 5 in the CI of 7fb6575, and every read stays inside
     its period.

Power by block
   ``make power-blocks`` types a copy of the macro bench with a supply for each block
   (``scripts/gen_power_blocks.py``) and runs it beside the macro bench at tt
   (``power/sram16x16_power.toml``). The copy's blocks add up to its own total by
   construction; its row ``blocks_complete`` shows that nothing was left on the shared
   supplies (0 %), and its sum is set beside the macro bench of the same run. The write
   driver's pull-downs draw nothing from a supply: the charge that they take off a bitline
   comes back through the precharge, which counts it, as it counts the read swing of the
   bitlines.

   The first breakdown (attempt 1 below, uncommitted tree) showed where the power goes: the
   control 108.42 uW and the timer 72.73 uW of 310.19 uW. A copy of the column bench at tt
   with a supply for each section of the control and the timer (ngspice, uncommitted deck,
   power window 200 to 520 ns) split them further, in uW: control latch enable 13.2, input
   latches 2.3, access select 3.0, hold-off 2.5, set pulses 15.9, enable latches 22.5,
   precharge 15.8, sense amplifier reset 16.4, write 13.1; timer replica wordline 9.2,
   replica bitline 11.9, bleeder 7.4, sense enable with its copy 22.4, detector 2.6, IDLE
   6.2, DONE 10.7. Most of it is the lines that cross the macro (RDEN, WREN, PRE_N, SARST,
   WE, SAE, the replica bitline) and the x4 and x16 gates that drive them.

Whole macro misread after a write at ss_cold
   With the changes above and two replica stacks off (the ``signoff sim`` runs of trim,
   macro, model, ctrl and standby at every corner on that tree, uncommitted), the column bench
   met every row at every corner at the picked codes (code 0 at tt, ss, ff and fs, 5 at sf;
   at ss_cold clock to Q 4.938 ns, split 134.47 mV, replica 0.086 ns off, latches open again
   after 6.92 ns). The whole macro, which runs at the default code, read 32 bits wrong at
   ss_cold: every bit of the first read after each write phase, whose Q moved only 6.6 ns
   after the edge. A write at the default code ends later than at code 0, since the stacks
   help the write pull-down discharge the replica bitline, and the bitlines that the write
   had taken to 0 V were not back before that read. The write pull-down went from 2 to 4 um:
   on the column bench at ss_cold at the default code the latches then opened again after
   6.66 ns, every bit read right, and clock to Q was 5.009 ns; at ff_hot at code 0 the write
   margin was 0.774 ns against at least 0.4 ns (ngspice on copies of the deck).

Macro bench stopped by the time step
   On the same tree the macro bench at sf_cold stopped at 712.7 ns, and with the 4 um write
   pull-down at ss_cold at 574.0 ns, each with "timestep too small" at the internal node of
   the bench's CLK input buffer, the kit buffer that had stopped it before under trapezoidal
   integration.
   On copies of the two run folders (ngspice) the run at sf_cold went through at reltol
   1e-3, with rshunt=1e12, with a 100 ps largest step, and with trtol 7, ngspice's default,
   in place of the project's 10, which suits trapezoidal integration; the run at ss_cold went
   through with trtol 7 and read back with 0 errors. That so many small changes pass shows
   how narrow the collapse is. The macro bench keeps reltol 2e-3 and gear and takes trtol 7,
   which tightens the step control of every step and costs less time than reltol 1e-3.

Cut attempts
   The specification's 300 uW at tt and 5 ns at ss_cold held before the wire; the cut asks
   for 270 uW and 4.5 ns with it. Each attempt below is a tree that was run, uncommitted,
   on the way to the commit of this step.

   1. Estimates, IDLE at the timer, buffered data latch enables, four reset gates, six
      precharge NAND3, six DONE NORs and two replica wordline drivers: 310.19 uW at tt
      (``make power-blocks`` on that tree, macro bench and block sum agree), clock to Q at
      ss_cold not measured: the column bench read 15 bits wrong (7.14 ns where it read).
   2. As 1, with the sense amplifiers' isolation and output PMOS at 2 um, one detector gate,
      no extra load on the sense enable copy, the input latch outputs at twice their width,
      the wordline driver's enable PMOS at 2.4 um, the latches opened from the reset enable
      latches and three gates a stage on WE: 300.23 uW at tt (the block sum; the macro bench
      gave the same over the power window and then stopped at 661 ns with a collapsed time
      step), clock to Q 4.876 ns at ss_cold at code 0 on a copy of the column bench.
   3. As 2, with two IDLE NORs, five precharge NAND3, the write pull-down at 4 um and one
      replica stack from always on to off: the circuits of commit 7fb6575. Its CI: 295.75 uW
      at tt (VDDL 277.61, VDD 18.14), clock to Q at ss_cold 4.904 ns at the picked code 1,
      every row of the specification met.

   Both cuts stand in ``signoff/pending`` with these best figures (``power_cut``,
   ``clk_to_q_cut_ss_cold``). At ss_cold the wire adds about 0.3 ns before the wordline and
   0.2 ns in the replica, and the sense amplifier to Q takes about 1.2 ns; at tt the control
   and the timer draw 173 uW of the 296, in the lines that cross the macro and the x4 and
   x16 gates that drive them. A control with fewer, smaller gates that still ends an access
   in time at ss_cold was not found: at 0.72 V and -20 C every added stage costs 0.4 to
   0.5 ns, and every removed gate on the tail of an access moved the reopening of the
   latches or the precharge past the next edge.

Power budget by block
   At tt, 100 MHz, uW. Measured: ``make power-blocks`` on a clean clone of commit 16bf679, whose circuits are those of
   7fb6575, run at the lowest priority beside the two CIs; the blocks add up to 295.755 uW,
   against 295.75 uW at the pins in the macro bench of the CI of 7fb6575, and the copy
   printed ``unassigned_pct = 0``: nothing was left on the shared supplies.
   The budget is what each block must reach for the 270 uW cut; the drawn periphery may
   then add at most 10 uW (the plan's budget for it) and the drawn control, timer, decoder
   and data latches the remaining 20 uW up to the specification's 300 uW.

   ==========================================  ==========  ======
   Block                                       Measured    Budget
   ==========================================  ==========  ======
   control                                         107.30      90
   timer                                            66.13      55
   decoder and wordline drivers                      7.03       8
   data latches                                     16.19      14
   array                                             1.48     1.5
   precharge, equalize and keepers                  41.02      42
   write drivers' data inverters                     1.74       2
   sense amplifiers                                 36.75      37
   level converters (VDD)                            8.54       9
   Q drivers (VDD)                                   9.60    11.5
   sum                                             295.76     270
   ==========================================  ==========  ======

Runs outside CI on the finished tree
   ``make crossings`` and ``make mismatch-order`` were started on a clean clone of commit
   16bf679 beside its CI at the lowest priority and stopped unfinished when that CI failed
   on the cell pull-up fault, to give the CI of 7fb6575 the machine; neither has a verdict
   for these circuits. Their last verdicts are those of commit 1e4c5e0 (README, notes on the
   results), before the wire estimates.

CPU time of the CI
   The CI of 16bf679 on a clean clone with an empty HOME, nproc 8, took 2,479 s of wall time
   and 14,532 s of user time (242.2 CPU minutes) beside ``make crossings``,
   ``make mismatch-order`` and ``make power-blocks`` at the lowest priority, and failed on
   the cell pull-up fault alone. The CI of 7fb6575, which lists that fault in
   ``signoff/pending``, on a clean clone with an empty HOME, nproc 8, beside ``make
   power-blocks`` at the lowest priority: exit 0, 422 tests, SIGNOFF PASS for sram_array and
   SIGNOFF OPEN for sram16x16 with only pending items open, 2,346 s of wall time, 14,255 s
   of user time (237.6 CPU minutes) and 107 s of system time, over the 200 CPU minutes
   allowed. The macro runs took longer with trtol 7 and the wire, and the ctrl bench carries a
   data latch block in each of its ten copies. The time by bench was not taken.

   The CI of bddb91d (the march engine's deselected cycle and the datasheet corrections, on
   the decks and circuits of 7fb6575) ran on a clean clone with an empty HOME, nproc 8, on
   2026-12-26 with nothing else running. It ended with exit 0, 429 tests, SIGNOFF PASS for
   sram_array and SIGNOFF OPEN for sram16x16 with only pending items open, and took 3,461 s
   of wall time, 21,434 s of user time (357.2 CPU minutes) and 162 s of system time. From
   the times of its run folders (each run folder's first to last file, one core a run), the
   five macro runs took 1,402 to 1,712 s each (127.7 min), the trim bench 1,674 to 1,957 s a
   corner and 797 s at 0.65 V (165.5 min), the control bench 24.9 min, the offset bench
   17.5 min, the hold bench 9.7 min, the model bench 4.9 min, the flow 1.5 min and the
   standby bench 0.4 min, 352.2 min in all. The faults check took 159 s of wall time.

   Since 7fb6575 the CI gained one planted fault that reruns the march bench (about 4 s) and
   tests of about 5 s, and no deck, netlist or analog bench changed. The rise of 119.6 CPU
   minutes therefore does not come from added work. The flow bench of the engine before the
   change (commit 8180826), run alone after this CI, took 96 s of CPU time against 74.3 s
   recorded on 2026-12-25 with other runs sharing the machine, so the same work ran more
   slowly on the machine of this run than on that of the earlier ones.

Measurements
------------

ngspice control language
   ``$r.q`` reads ``.q`` as part of the variable name (``{$r}.q`` works), ``vector(16)``
   holds 0 to 15, not zeros, a parameter named ``ln`` collides with the function, and a
   netlist ``.meas`` result is not visible inside ``.control``. A ``let`` in a transient's
   plot does not see the vectors of the plot that a search keeps its state in, which the input
   timing bench reads as ``{$store}.name``, and a negative ``.csparam`` value is read as a
   device line, so its tests shift the inputs only later.

Preset of an extracted column
   The extracted column is flat, so a storage node that the schematic names
   ``xcol0.xc0.q`` is ``xcol0.xc0_q`` in the macro. ngspice only warns about an ``.ic`` on a
   node that does not exist and ignores it, so the preset of the macro and standby benches
   was silently lost, and the standby bench's data check failed on the missing vector.
   ``scripts/gen_preset.py`` now writes the flat names, and the standby bench reads them.

Equal time stamps
   The measurement rejects a waveform whose time does not increase. Two break points one
   rounding step apart printed as the same number in the tests' own writer; test times are
   rounded to 0.1 fs. ngspice's runs print ten digits (numdgt), about 0.1 fs at 790 ns.
