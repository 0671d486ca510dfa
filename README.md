# sram16x16

sram16x16 is a 256-bit SRAM hard macro, 16 words of 16 bits, for IHP SG13G2 with sg13_lv
devices only. It serves as the scratchpad beside a small RISC core. The array and all
periphery run on VDDL (0.72 to 0.88 V), and level converters lift the read data to the
core's VDD (1.08 to 1.32 V). It reads or writes one word per cycle at 100 MHz from -20 to
85 C.

The cell is a decoupled-read 10T cell with a column footer. A read goes through two
differential read stacks gated by the stored data, so it never disturbs the latch. A write
turns every column's footer off, which floats the latch ground, while the write drivers flip
the cells of the selected row. Read timing comes from a replica bitline with a 3-bit trim on
pins.

```
 CLK CEN WEN A[3:0]         D[15:0]                  TRIM[2:0]
  |   |   |    |               |                         |
 +v---v---v----v------+        |                 +-------v--------+
 | sram_ctrl          |  RDEN, WREN             | sram_timer      |
 | input latches,     |------------------------>| replica bitline |
 | enable latches     |<------------------------| 3-bit trim      |
 +--+-----------+-----+  DONE                   +-------+---------+
    | A, A_N    | PRE_N, FOOT, WE, SARST, DIN           | SAE
 +--v---------+ |  +------------------------------------v--+
 |sram_decoder| WWL, RWL                                   |
 | NAND-INV,  |=>| sram_array: 16 sram_column, each with   |
 | WL drivers |  | 16 sram_cell10t on one VGND and a footer |
 +------------+  +---------------------+-------------------+
                          BL[i], BLB[i] |  x16
                 +----------------------v-------------------+
                 | sram_periph: sram_colper (precharge,     |
                 | write driver), sram_sa (sense amplifier),|
                 | sram_lc (level converter and Q driver)   |
                 +----------------------+-------------------+
                                        Q[15:0] at VDD
```

## Results

The figures come from the CI run of commit c2c5799 (`.ci/run` on a clean clone, which runs the
tests and `signoff run` on both configurations) on 2026-12-25, which ended in SIGNOFF OPEN
on sram16x16 and SIGNOFF PASS on sram_array. The macro, column and standby benches simulate
the drawn, extracted column (16 cells and the footer) with the periphery still schematic.
Every bench runs with trapezoidal integration at reltol 1e-4 and trtol=10, except the
macro deck, which sets reltol 7e-4 (design notes, integration settings of the macro deck).
The macro rows come from the whole macro at the default trim code, the column rows from the
column bench (critical column 15 with the load of the other 15) at VDDL 0.72 V. The last
column gives the CI run of commit 1295fe1, with the macro at reltol 1e-4 and the
stretch row at 0.65 V still on the whole macro.

| Figure | Limit | Result | CI of 1295fe1 | Run |
|---|---|---|---|---|
| bit errors at tt, 100 MHz (function_typical) | 0 | 0 | 0 | macro bench, tt |
| bit errors at every corner (function_corners) | 0 | 0 at all five corners | 0 at all five corners | macro bench, every corner |
| clock to Q at tt (clk_to_q_typical) | 5 ns | 1.841 ns (1.005 ns ff_hot to 4.884 ns ss_cold) | 1.815 ns (0.976 ns ff_hot to 4.865 ns ss_cold) | macro bench, tt (every corner) |
| power at tt, alternating read and write | 300 uW | 279.8 uW | 276.6 uW | macro bench, tt |
| bit errors at tt, VDDL 0.65 V (function_0v65, stretch) | 0 | 0, clock to Q 3.981 ns, split 116.8 mV | whole macro: 0, clock to Q 4.085 ns | column bench, tt at 0.65 V |
| read back at 0.72 V, default code | 0 | 0 at every corner | 0 at every corner | column bench, every corner |
| clock to Q at 0.72 V, default code (stretch) | 5 ns | 4.739 ns at ss_cold; 1.521 to 3.048 ns elsewhere | the same | column bench, every corner |
| bitline split at 0.72 V, default code (stretch) | 120 mV | 108.9 mV (sf_cold, under the limit) to 169.3 mV (fs_hot) | the same | column bench, every corner |
| SAE in every read at codes 0 and 7, DONE after it (sae_every_read) | 0 missed | 0 | 0 | ctrl bench, every corner |
| replica wordline against the real one (replica_wordline) | 0.1 ns | 0.023 ns at most | 0.023 ns | column bench, every corner |
| wordlines and WE low to precharge on (precharge_after_wordline) | at least 0 | 0.237 ns at least | 0.237 ns | column bench, every corner |
| input latches open after the edge (latch_reopen) | 7 ns | 6.545 ns at most (ss_cold) | 6.545 ns | column bench, every corner |
| write window over the cell's flip (write_window) | 0.4 ns | 0.734 ns at least (ff_hot) | 0.734 ns | column bench, every corner |
| array and periphery standby current at ff_hot | 1 uA | 0.920 uA | 0.920 uA | standby bench, ff_hot |
| hold margin at 0.72 V, mean and sigma of 200 samples | mean - 6 sigma >= 40 mV | lowest mean 270.0 mV (ff_hot), largest sigma 8.39 mV (fs_hot): 219.7 mV | 219.7 mV | hold bench, every corner |
| sense amplifier offset sigma, 200 samples | 10 mV | 5.14 to 5.45 mV (secant search) | 5.15 to 5.42 mV (bisection) | sa_offset bench, every corner |
| precharge one period after power-up, every latch state | 50 mV | 0.408 mV | 0.408 mV | ctrl bench, every corner |
| level converter hold, sf, 85 C, VDD 1.32 V | 50 mV, 0 flips | 0.019 mV, 0 flips | 0.019 mV, 0 flips | lc_hold bench |
| LU.b, largest distance to a substrate tie | 20 um | 2.29 um, 0 violations | 2.29 um, own script | rules bench (project script on the drawn array) |

The wide-line spacing row (`wide_space_violations`) stands in `signoff/pending`, because the
drawn array holds no line wide enough for the rule and the script has nothing to measure.

When the column was first drawn and extracted (CI of f10d663, against the schematic column
with estimated wire loads in the CI of bd07e9f), clock to Q moved by under 1% and the split
at 0.72 V fell by 35 to 62 mV, because the drawn bitline carries 22.45 fF of wire where the
schematic had 10.3 fF. The rebuilt control sets RDEN and WREN two stages after CLK, and
clock to Q at ss_cold is 4.74 ns on the column bench, under 5 ns but over the 4.2 ns that the
plan leaves for the periphery's extraction (`clk_to_q_4v2_ss_cold` in `signoff/pending`).
Its split at the default code falls under 120 mV at sf_cold (`split_default_sf_cold`),
where the trim procedure, not built yet, is to pick the code.

Outside CI, the whole macro at VDDL 0.65 V read back with 0 errors (clock to Q 4.092 ns),
every crossing of the corners met every row under `signoff run`, and a 20-sample mismatch
run of the timing order met every row but `replica_wordline` at ss_cold, which reached
0.446 ns against 0.1 ns (design notes; `mismatch_replica_wordline` in `signoff/pending`).

The array (256 cells and 16 footers) is drawn by `layout/sram_array.tcl` and signed off in
its own configuration, `signoff/sram_array.toml`:

| Figure | Limit | Result | Run |
|---|---|---|---|
| DRC errors, kit deck | 0 | 0 | sram_array, drc |
| LVS | match | matched | sram_array, lvs |
| array standby current at ff_hot, extracted | 1 uA | 0.462 uA | array_standby bench, ff_hot |
| area | reported | 52.73 x 64.83 um (3418.5 um2), cell pitch 3.25 x 3.965 um | sram_array, lvs |

A VSS line on Metal2 along each side of the cell, shared with the next column, shields the
bitlines of neighbouring columns. The march engine, its bench on the real-number model
and its reset test are built (design notes, march engine), but the model does not take its
parameters from block simulations yet. The picked-code rows and the flow are not built yet.

That CI took 24 min 53 s of wall time and 175.5 min of user time (10,529 s) on a machine
with 8 cores (`nproc`), with nothing else running. A second CI on commit d9c63d4, with the
same benches and every figure the same, took 23 min 3 s and 163.1 min (9,785 s) on the same
machine. The same work thus spreads by 7% between runs. The later run is within the 170
CPU minutes that leave room for the trim command bench, and both are within the 35 minutes
of wall time and the 200 CPU minutes that a two-core machine allows. The five macro runs
take 86 to 93 CPU minutes of it and the six column runs 44 to 49. Earlier CIs took 277.6 to
313.9 CPU minutes (design notes, CPU time of the whole CI).

Rows that are not met or not built yet are listed, with their reasons, in
`signoff/pending`, which CI prints.

## Commands

Build the netlists and run the macro at the typical corner:

```
make macro
```

Draw the array and print the project's own measure of the kit's LU.b and wide-metal rules
on it (the sign-off judges the same figures as the `rules` bench):

```
make layout layout-rules
```

Draw the cell, sense amplifier, level converter and column periphery schematics to the PNG
files under `doc/` (outside CI, which leaves the committed files as they are):

```
make schematic-plots
```

Build everything, run the tests and the whole sign-off (this is what CI runs):

```
make check
```

Runs outside CI, whose results are recorded in the design notes: the whole macro at VDDL
0.65 V, the corner crossings judged by `signoff run`, the timing-order and power-up rows
with 20 mismatch samples at ss_cold and ff_hot (about 70 minutes on three cores), and the
input timing for the datasheet (setup, hold and the CLK phases at every corner at VDDL
0.72 V, about 26 minutes on two cores):

```
make macro-0v65
make crossings
make mismatch-order
make timing
```

## Tools

The project needs ngspice, xschem, Magic, netgen, KLayout, the IHP SG13G2 kit under
`$PDK_ROOT`, Icarus Verilog 13, Yosys with read_slang, Python 3 with numpy, scipy, pytest and
klayout, and `signoff`, the project's
sign-off command. `signoff run`
judges every row of `signoff/sram16x16.toml` and `signoff/sram_array.toml` at every corner. Only a last line of
`SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is
`SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (cell, column periphery, sense amplifier, level converter, gates) |
| `spice/` | hand SPICE above the leaves; `sram_array.spice` is typed out by `scripts/gen_array.py` |
| `benches/` | ngspice decks; `pattern.spice`, `preset.spice` and `standby_ic.spice` are typed out by scripts |
| `scripts/` | generators of the regular netlists and the test pattern |
| `sram_meas/` | measurements of the benches (errors, clock to Q, split, hold margin) |
| `rtl/` | the real-number model of the macro and the march engine (SystemVerilog) |
| `tb/` | Icarus benches of the model, the march engine and its reset |
| `tests/` | pytest tests of the measurements and generators; `tests/cases/` holds decks written here |
| `layout/` | the Magic script that draws the cell, the column and the array, and the plot script |
| `signoff/` | the configurations, the locked limits and the pending list |
| `crossings/` | the configurations of the corner crossings, which `make crossings` runs through `signoff run` outside CI |
| `mismatch/` | the mismatch configuration of the timing order, run by `make mismatch-order` and never by CI |
| `doc/` | design notes, the design review table and the schematic and layout plots |
