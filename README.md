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
 | sram_ctrl          |  PCLK, RDEN             | sram_timer      |
 | input latches,     |------------------------>| replica bitline |
 | pulse latch        |<------------------------| 3-bit trim      |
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

All figures are from the schematic netlists with estimated wire loads (nothing is drawn
yet), from the CI run (`make check`, which runs `signoff run`) of commit bd07e9f on a clean
clone on 2026-12-24, which ended in SIGNOFF OPEN. The run of commit 2e2b844 gave the same figures except the offset row. The macro rows come from
the whole macro at the default trim code, the column rows from the column bench (critical
column 15 with the load of the other 15) at VDDL 0.72 V.

| Figure | Limit | Result | Run |
|---|---|---|---|
| bit errors at tt, 100 MHz (function_typical) | 0 | 0 | macro bench, tt |
| bit errors at every corner (function_corners) | 0 | 0 at all five corners | macro bench, every corner |
| clock to Q at tt (clk_to_q_typical) | 5 ns | 2.44 ns (1.26 ns ff_hot to 6.97 ns ss_cold) | macro bench, tt (every corner) |
| bit errors at tt, VDDL 0.65 V (function_0v65, stretch) | 0 | 0, clock to Q 5.71 ns | macro bench, tt at 0.65 V |
| power at tt, alternating read and write | 300 uW | 206.9 uW | macro bench, tt |
| clock to Q at 0.72 V, default code | 5 ns (reported) | 6.84 ns at ss_cold, over the limit (a reported row, not a gate); 2.05 to 4.26 ns elsewhere | column bench, every corner |
| bitline split at 0.72 V, default code | 120 mV (reported) | 201 mV (sf_cold) to 302 mV (fs_hot) | column bench, every corner |
| hold margin at 0.72 V, mean and sigma of 200 samples | mean - 6 sigma >= 40 mV | lowest mean 270.0 mV (ff_hot), largest sigma 8.39 mV (fs_hot): 219.7 mV | hold bench, every corner |
| sense amplifier offset sigma, 200 samples | 10 mV | 5.13 to 5.40 mV (CI run of 2e2b844, 7-step search) | sa_offset bench, every corner |
| array standby current at ff_hot | 1 uA | 0.921 uA | standby bench, ff_hot |
| precharge one period after power-up, either pulse latch state | 50 mV | 0.049 mV | ctrl bench, every corner |
| level converter hold, sf, 85 C, VDD 1.32 V | 50 mV, 0 flips | 0.0024 mV, 0 flips | lc_hold bench |
| read back at 0.72 V, default code | 0 | 0 at every corner | column bench, every corner |

The array (256 cells and 16 footers) is drawn by `layout/sram_array.tcl` and signed off in
its own configuration, `signoff/sram_array.toml`. Its rows come from the extracted array in
the run of `.ci/run` on a clean clone of commit 2e2b844 on 2026-12-24:

| Figure | Limit | Result | Run |
|---|---|---|---|
| DRC errors, kit deck | 0 | 0 | sram_array, drc |
| LVS | match | matched, 2,576 devices | sram_array, lvs |
| array standby current at ff_hot, extracted | 1 uA | 0.462 uA | array_standby bench, ff_hot |
| LU.b, largest distance to a substrate tie (own script) | 20 um | 2.29 um, 0 violations | `make layout-rules` |
| area | reported | 44.44 x 64.83 um (2881 um2), cell 2.74 x 3.965 um | sram_array, lvs |

The macro and column benches still simulate the schematic column with estimated wire
loads. The picked-code rows, the model, the march engine and the flow are not built yet.

Rows that are not met or not built yet are listed, with their reasons, in
`signoff/pending`, which CI prints.

## Commands

Build the netlists and run the macro at the typical corner:

```
make macro
```

Draw the array and check it against the kit's LU.b and wide-metal rules with the project's
own script:

```
make layout layout-rules
```

Build everything, run the tests and the whole sign-off (this is what CI runs):

```
make check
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
| `doc/` | design notes and the design review table |
