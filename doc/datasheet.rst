sram16x16 datasheet
===================

sram16x16 is a 256-bit SRAM hard macro for IHP SG13G2, organised as 16 words of 16 bits and
built from sg13_lv devices only. It serves as the scratchpad beside a small RISC core and
reads or writes one word per cycle at 100 MHz.

The cell is a decoupled-read 10T cell with a column footer. A read goes through a
differential read stack gated by the stored data, so it never disturbs the latch. A write
turns every column's footer off, which floats the latch ground, while the write drivers flip
the cells of the addressed row. The array and all periphery run on VDDL. Level converters
lift the read data to the core's supply VDD at the outputs. A replica bitline times the
sense enable, and its delay is trimmed on the tester by a 3-bit code on pins.

.. image:: sram_cell10t_schematic.png
   :width: 100%

.. image:: sram_sa_schematic.png
   :width: 100%

The cell (top) and the sense amplifier (bottom), from their xschem schematics.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - CLK
     - input
     - VDD
     - clock; inputs are captured at the rising edge
   * - CEN
     - input
     - VDD
     - chip enable, active low; high makes a deselected cycle
   * - WEN
     - input
     - VDD
     - write enable, active low; high reads
   * - A[3:0]
     - input
     - VDD
     - word address
   * - D[15:0]
     - input
     - VDD
     - write data
   * - TRIM[2:0]
     - input
     - VDD
     - read timing code, 0 (fastest) to 7; static in operation
   * - Q[15:0]
     - output
     - VDD
     - read data, held until the next read completes
   * - VDDL
     - supply
     -
     - array and periphery, 0.72 to 0.88 V
   * - VDD
     - supply
     -
     - level converters and Q drivers, 1.08 to 1.32 V
   * - VSS
     - ground
     -
     -

Operation
---------

The inputs pass latches that are open while CLK is low and close at its rising edge, so the
address is decoded before the edge. The edge starts a self-timed access.

.. list-table::
   :header-rows: 1

   * - CEN
     - WEN
     - Cycle
     - Q
   * - 0
     - 1
     - read word A
     - the word, after clock to Q
   * - 0
     - 0
     - write D into word A
     - unchanged
   * - 1
     - x
     - deselected, precharge stays on
     - unchanged

Every write writes a whole word. The latches reopen only once the access has ended, so the
next address may change as soon as the hold time allows. Q is unknown from power-up until
the first read. The macro needs no reset, but its first accesses after power-up can be lost,
so CEN must stay high for the first clock cycles after power-up. In one run outside CI, not
kept as a bench of the project, at ss_cold (the whole macro with its extracted array, one
mismatch sample, VDDL and VDD ramped together from 0 V in 10 ns), the enable latches, the
replica bitline and the sense enable came up at intermediate levels and held precharge off
for over one clock period. A write at the first edge was not performed when CLK stayed low
for one period after the ramp, and a write at the second edge was not performed when CLK ran
from the end of the ramp. Every later access of both runs was right. The number of cycles
was not characterised at other corners, ramps or mismatch samples.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
   * - VDDL
     - 0.72 V
     - 0.88 V
   * - VDD
     - 1.08 V
     - 1.32 V
   * - temperature
     - -20 C
     - 85 C
   * - clock frequency
     -
     - 100 MHz

The corners of sign-off are tt (VDDL 0.80 V, VDD 1.20 V, 25 C), ss_cold (0.72 V, 1.32 V,
-20 C), ff_hot (0.88 V, 1.32 V, 85 C), sf_cold (0.72 V, 1.32 V, -20 C) and fs_hot
(0.72 V, 1.08 V, 85 C), with the kit's worst-case passives at ss_cold and best-case at
ff_hot.

Timing
------

All times are at VDDL 0.72 V, the worst supply for the access, and at each corner's VDD and
temperature. Inputs are referred to the 50% points of 0.1 ns edges at the inputs of the
driving buffers, and Q is loaded by a kit buffer and 10 fF. Clock to Q is taken from CLK at
the macro's pin to Q at half of VDD.

.. list-table:: Input timing, trim code 4, make timing on commit a41d502 (ns)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Worst direction
   * - A setup
     - 1.125
     - 2.063
     - 0.719
     - 1.125
     - 1.110
     - falling
   * - A hold
     - -0.824
     - -1.527
     - -0.511
     - -0.746
     - -0.765
     - rising
   * - CEN setup
     - 1.313
     - 2.422
     - 0.829
     - 1.454
     - 1.172
     - rising; falling at ff_hot
   * - CEN hold
     - -1.234
     - -2.171
     - -0.765
     - -1.292
     - -1.136
     - falling; rising at ff_hot
   * - WEN setup
     - 1.375
     - 2.532
     - 0.891
     - 1.407
     - 1.297
     - falling
   * - WEN hold
     - -1.078
     - -1.898
     - -0.707
     - -1.175
     - -1.000
     - rising
   * - D setup
     - 0.688
     - 1.375
     - 0.438
     - 0.750
     - 0.625
     - falling
   * - D hold
     - -0.101
     - -0.199
     - -0.101
     - -0.218
     - -0.023
     - rising
   * - CLK high, min
     - 0.353
     - 0.663
     - 0.198
     - 0.411
     - 0.334
     -
   * - CLK low, min
     - 1.404
     - 2.857
     - 0.825
     - 1.794
     - 1.122
     -

Each figure is the worse of the input's two directions, rising and falling, and the last
column names that direction. Setup is the time before the CLK edge at which the input must
reach the level that the access needs, and hold the time after the edge at which it may leave
it. A negative hold means that the input may change that long before the edge. A's timing
moves all four bits together between rows 0 and 15 of the extracted column, reading each,
CEN's switches between a read and a deselected cycle, WEN's between a read and a write, and
D's writes 0 into a cell holding 1 or 1 into a cell holding 0. The low phase is taken after a
high phase that outlasts the access, and it covers the input latches reopening and the next
decode. Single address bits, other codes and supplies, and mismatch were not characterised.
``make timing`` ran on commit a41d502 on 2026-12-26, and the design notes (input timing in
both directions) give every direction at every corner. That run predates the wire estimates
and the control's changes of the margin before drawing (design notes), which moved the
latches' outputs and their reopening; it has not been run again, so these are the figures
of the earlier circuits.

.. list-table:: Clock to Q at VDDL 0.72 V, column bench, CI of commit 7fb6575 (ns)
   :header-rows: 1

   * - Corner
     - Picked code
     - Clock to Q, picked code
     - Clock to Q, default code
   * - tt
     - 1
     - 2.652
     - 2.677
   * - ss_cold
     - 1
     - 4.904
     - 4.952
   * - ff_hot
     - 1
     - 1.581
     - 1.603
   * - sf_cold
     - 5
     - 3.347
     - 3.283
   * - fs_hot
     - 0
     - 2.383
     - 2.414

At the corners' own supplies the whole macro reads back at 100 MHz with the default code
(macro bench of the same CI). Its clock to Q there runs from 1.034 ns at ff_hot to
5.114 ns at ss_cold, over the 5 ns of the specification at ss_cold: the specification's
5 ns holds at the code that the trim picks, as the rows judge it, and an untrimmed part at
ss_cold is 0.114 ns late. These figures include a wire estimate on every net of the
control, timer, decoder and data latches (design notes, Margin before drawing).


Trim
----

The replica timer fires the sense enable when its bitline, discharged by 22 + (7 - code)
copies of the cell's read stack, turns on the NOR that drives SAE, so each code step is
one stack and code 0 is the fastest. The default code is 4. The macro passes every corner at
the default code, and the tester trims each part to the fastest code that still leaves the
worst cell twice 6 sigma of the sense amplifier's offset, 120 mV with the specified 10 mV.

On the tester the march engine (``rtl/sram_march.sv``) drives the macro's pins and runs
March C- on a solid and a checkerboard background at every code. It reports every failing
cell, and its bench writes a pass map for each code with the cell's split. TRIM drives the
replica stacks directly, so the engine changes it only in a deselected cycle that follows
the last read of a code, never while an access is under way. The procedure
(``python3 -m sram_trim.procedure --sigma-mv 10 FILE...``) reads the maps of the part's
process at the four corners of the supply and temperature range and picks one code. A code
qualifies when every cell passes at every point and the smallest split is at least 120 mV,
and the fastest qualifying code wins, with ties going to the lower code. In the sign-off
the maps come from the real-number model, whose parameters are simulated at each point,
and the extracted worst cell is run at the picked code where the model's split is smallest.
A code that misses 120 mV there is refused and the next one picked.

The trim bench of the CI of commit 7fb6575 picked code 1 for the tt, ss and ff processes,
code 0 for fs and code 5 for sf, and the calibration runs refused no code. The sf process
takes the slowest code because its model split at 0.72 V and 85 C is the smallest of all.
With the wire estimates the replica ran fast enough at sf that the trim took code 7, the end
of the range, until one always-on stack went off (design notes, Margin before drawing).

The table below gives, for every code and corner, whether the model's march passed with a
worst-cell split of at least 120 mV, that split and the model's clock to Q, at VDDL 0.72 V
and the corner's own temperature and VDD. These are model figures: the trim bench picks over
the whole supply and temperature range of the process, so a code that passes here may still
be refused at another point of the range.

.. include:: trim_table.rst

.. image:: datasheet_trim.png
   :width: 100%

The delay from the replica wordline to SAE (left) and the model's worst-cell split (right)
against the code, at each corner's point of the table.

.. image:: datasheet_read_ss_cold.png
   :width: 100%

A read on the column bench at ss_cold and the picked code: the bitline pair, the sense
enable and Q15 (plot from the CI of commit 7fb6575).


Power, standby and margins
--------------------------

Power at tt, 100 MHz, alternating read and write, drawn at the macro's own VDDL and VDD
pins, is 296 uW against 300 uW (295.75 uW in the macro bench of the CI of commit 7fb6575:
277.61 uW from VDDL and 18.14 uW from VDD, which feeds the level converters and the Q
drivers that charge the Q loads of 10 fF and a kit buffer's input each), with a wire
estimate on every net of the control, timer, decoder and data latches. Without those
estimates the circuits of the CI of commit 6a33f9e drew 266.88 uW. The bench's input and
Q-load buffers run from a supply of their own and are not counted. The design notes (Margin
before drawing) give the power by block. At ff_hot the array and the 16 column peripheries
draw 0.883 uA from VDDL, without the level converters' current from VDD. The specification's
1 uA applies to the array alone, which draws 0.462 uA at ff_hot on its drawn and extracted
netlist (sign-off of the array in the CI of commit bddb91d). The hold noise margin at 0.72 V
is 219.7 mV as the lowest mean of 200 mismatch samples less 6 times the largest sigma. The
sense amplifier's offset sigma is 4.96 to 5.27 mV over the corners (200 samples each), under
the 10 mV limit. These figures come from the sign-off table of the CI of commit 7fb6575.

Layout
------

The array of 256 cells and 16 footers is drawn by a Magic script under the kit's logic rules,
and it is clean in DRC and LVS. The column periphery, decoder, timer and control are not
drawn yet, so the macro's area is not known. The drawn array measures 52.73 um by 64.83 um
(3,418.5 um2) with a cell pitch of 3.25 um by 3.965 um (sign-off of the array,
``signoff/sram_array.toml``).

.. image:: sram_array_layout.png
   :width: 60%

Sources of the figures
----------------------

Every figure above was simulated in ngspice with the kit's models, and none was measured
on silicon. The array's column is the drawn and extracted one (capacitance only) wherever a
bench holds it, and the periphery is the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Netlist
   * - bit errors at every corner, clock to Q and power at tt
     - macro bench, sign-off run of commit 7fb6575
     - 16 extracted columns, schematic periphery with a wire estimate on every net
   * - read back, clock to Q and split at 0.72 V, picked and default code
     - trim bench (column bench), sign-off run of commit 7fb6575
     - extracted critical column, the other 15 as loads
   * - picked code, trim table, model figures
     - trim and model benches: real-number model, parameters simulated at each point
     - model, calibrated on the extracted column
   * - hold margin, offset sigma (200 samples)
     - hold and sa_offset benches, sign-off run of commit 7fb6575
     - schematic, kit mismatch
   * - standby current
     - standby bench (array and periphery), sign-off run of commit 7fb6575;
       array_standby bench (array alone), sign-off run of ``signoff/sram_array.toml`` in the
       CI of commit bddb91d
     - extracted column and array
   * - input timing
     - ``make timing`` on commit a41d502, 2026-12-26 (design notes, input timing in both
       directions), before the wire estimates and the changes of the control; not rerun
     - extracted critical column
   * - area
     - sign-off of ``signoff/sram_array.toml`` in the CI of commit 7fb6575
     - drawn array
   * - trim table, timer and read plots
     - ``make datasheet-plots`` (``scripts/plot_datasheet.py``) on the sign-off run of commit
       7fb6575
     - model (table, split plot), schematic timer (delay plot), extracted column (read plot)

