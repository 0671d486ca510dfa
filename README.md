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

The figures come from three CI runs (`.ci/run` on a clean clone, which runs `make check` and
`signoff run`), on 2026-12-24 and 2026-12-25, all ending in SIGNOFF OPEN. The schematic column
is from the run of commit bd07e9f, in which the column was the schematic with estimated
wire loads and the benches ran with gear integration at reltol 1e-4. The extracted column
is from the run of commit f10d663, in which the macro, column and standby benches simulate
the drawn, extracted column (16 cells and the footer) with the periphery still schematic,
and every bench runs with trapezoidal integration at reltol 1e-4. On the column bench the
two settings differ by 0.2% or less in clock to Q and 2.8 mV or less in split at tt and
ss_cold (design notes, integration settings), so the larger changes below are the layout's. Benches that
hold no column (hold, offset, control, level converter) are schematic in both runs. The
macro rows come from the whole macro at the default trim code, the column rows from the
column bench (critical column 15 with the load of the other 15) at VDDL 0.72 V. The column
"Rebuilt control" is from the run of commit 1295fe1, after the third timing rebuild of the
control and timer (design notes, timing rebuild, third attempt), with the extracted column,
trapezoidal integration at 1e-4 and trtol=10; its changes against the extracted column are
the control's, not the layout's.

| Figure | Limit | Schematic column | Extracted column | Change | Rebuilt control, extracted column | Run |
|---|---|---|---|---|---|---|
| bit errors at tt, 100 MHz (function_typical) | 0 | 0 | 0 | none | 0 | macro bench, tt |
| bit errors at every corner (function_corners) | 0 | 0 at all five corners | 0 at all five corners | none | 0 at all five corners | macro bench, every corner |
| clock to Q at tt (clk_to_q_typical) | 5 ns | 2.44 ns (1.26 ns ff_hot to 6.97 ns ss_cold) | 2.442 ns (1.269 ns ff_hot to 6.981 ns ss_cold) | under 1% | 1.815 ns (0.976 ns ff_hot to 4.865 ns ss_cold) | macro bench, tt (every corner) |
| bit errors at tt, VDDL 0.65 V (function_0v65, stretch) | 0 | 0, clock to Q 5.71 ns | 0, clock to Q 5.715 ns | none | 0, clock to Q 4.085 ns | macro bench, tt at 0.65 V |
| power at tt, alternating read and write | 300 uW | 206.9 uW | 214.1 uW | +7.2 uW | 276.6 uW | macro bench, tt |
| clock to Q at 0.72 V, default code (stretch) | 5 ns | 6.840 ns at ss_cold, over the limit; 2.045 to 4.262 ns elsewhere | 6.843 ns at ss_cold, over the limit; 2.053 to 4.264 ns elsewhere | under 0.4% | 4.739 ns at ss_cold; 1.521 to 3.048 ns elsewhere | column bench, every corner |
| bitline split at 0.72 V, default code (stretch) | 120 mV | 201.0 mV (sf_cold) to 302.0 mV (fs_hot) | 166.1 mV (sf_cold) to 240.1 mV (fs_hot) | -35 to -62 mV | 108.9 mV (sf_cold, under the limit) to 169.3 mV (fs_hot) | column bench, every corner |
| read back at 0.72 V, default code | 0 | 0 at every corner | 0 at every corner | none | 0 at every corner | column bench, every corner |
| array and periphery standby current at ff_hot | 1 uA | 0.921 uA | 0.920 uA | -0.001 uA | 0.920 uA | standby bench, ff_hot |
| hold margin at 0.72 V, mean and sigma of 200 samples | mean - 6 sigma >= 40 mV | lowest mean 270.0 mV (ff_hot), largest sigma 8.39 mV (fs_hot): 219.7 mV | schematic only: 219.7 mV | none | 219.7 mV | hold bench, every corner |
| sense amplifier offset sigma, 200 samples | 10 mV | 5.13 to 5.40 mV (run of 2e2b844, 7-step search) | schematic only: 5.15 to 5.42 mV | within 0.03 mV | largest 5.42 mV | sa_offset bench, every corner |
| precharge one period after power-up, either pulse latch state | 50 mV | 0.049 mV | schematic only: 0.049 mV | none | 0.408 mV from all eight latch states | ctrl bench, every corner |
| level converter hold, sf, 85 C, VDD 1.32 V | 50 mV, 0 flips | 0.0024 mV, 0 flips | schematic only: 0.0080 mV, 0 flips | +0.0056 mV, integration only | 0.019 mV, 0 flips | lc_hold bench |
| SAE in every read at codes 0 and 7, DONE after it (sae_every_read) | 0 missed | not built | not built | | 0, DONE at least 0.10 ns after SAE | ctrl bench, every corner |
| replica wordline against the real one (replica_wordline) | 0.1 ns | not built | not built | | 0.023 ns at most | column bench, every corner |
| wordlines and WE low to precharge on (precharge_after_wordline) | at least 0 | not built | not built | | 0.237 ns at least | column bench, every corner |
| input latches open after the edge (latch_reopen) | 7 ns | not built | not built | | 6.545 ns at most (ss_cold) | column bench, every corner |
| write window over the cell's flip (write_window) | 0.4 ns | not built | not built | | 0.734 ns at least (ff_hot) | column bench, every corner |

The split falls with the layout because the drawn bitline carries 22.45 fF of wire where the
schematic had 10.3 fF; the rebuilt timer's replica bitline carries the drawn wire too. The
rebuilt control sets RDEN and WREN two stages after CLK, and clock to Q at ss_cold falls to
4.74 ns on the column bench and 4.87 ns on the macro, under 5 ns but over the 4.2 ns that
the plan leaves for the periphery's extraction (`clk_to_q_4v2_ss_cold` in
`signoff/pending`). Its split at the default code falls under 120 mV at sf_cold
(`split_default_sf_cold`), where the trim procedure, not built yet, is to pick the code.

The array (256 cells and 16 footers) is drawn by `layout/sram_array.tcl` and signed off in
its own configuration, `signoff/sram_array.toml`. Its rows come from the extracted array in
the CI run of commit f10d663:

| Figure | Limit | Result | Run |
|---|---|---|---|
| DRC errors, kit deck | 0 | 0 | sram_array, drc |
| LVS | match | matched | sram_array, lvs |
| array standby current at ff_hot, extracted | 1 uA | 0.462 uA | array_standby bench, ff_hot |
| LU.b, largest distance to a substrate tie (own script) | 20 um | 2.29 um, 0 violations | `make layout-rules` |
| area | reported | 52.73 x 64.83 um (3418.5 um2), cell pitch 3.25 x 3.965 um | sram_array, lvs |

A VSS line on Metal2 along each side of the cell, shared with the next column, shields the
bitlines of neighbouring columns. The picked-code rows, the model, the march engine and the
flow are not built yet.

The CI run of commit 30faf37 took 36 min 53 s of wall time and 277.6 min of user time
(16,657 s) on a machine with 8 cores (`nproc`), and the run of commit 1295fe1, whose change
is two inverters, 41 min 43 s and 313.9 min (18,832 s) on the same machine, with each bench
6 to 22% slower. Both are over the 200 CPU minutes and the 35 minutes allowed, so on two
cores the CI would take about 140 to 160 minutes. This is listed as `ci_cpu_time` in
`signoff/pending`.

Two earlier rebuilds of the control and timer are kept in the history without being
adopted (design notes, timing rebuild). The second met every timing-order row but raised
the macro's power at tt to 352 uW, over the power limit; the third reaches the same rows at
276.6 uW.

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

Build everything, run the tests and the whole sign-off (this is what CI runs):

```
make check
```

Runs outside CI, whose results are recorded in the design notes: the whole macro at VDDL
0.65 V, the corner crossings judged by `signoff run`, and the timing-order and power-up rows
with 20 mismatch samples at ss_cold and ff_hot (about 70 minutes on three cores):

```
make macro-0v65
make crossings
make mismatch-order
```

## Tools

The project needs ngspice, xschem, Magic, netgen, KLayout, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with numpy, scipy, pytest and klayout, and `signoff`, the project's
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
| `tests/` | pytest tests of the measurements and generators; `tests/cases/` holds decks written here |
| `layout/` | the Magic script that draws the cell, the column and the array, and the plot script |
| `signoff/` | the configurations, the locked limits and the pending list |
| `crossings/` | the configurations of the corner crossings, which `make crossings` runs through `signoff run` outside CI |
| `mismatch/` | the mismatch configuration of the timing order, run by `make mismatch-order` and never by CI |
| `doc/` | design notes and the design review table |
