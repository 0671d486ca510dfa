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

The figures come from the CI run of commit fd60d05 (`.ci/run` on a clean clone with an empty
HOME, 2026-12-25), which met every row it judged except the macro at fs_hot, where the
simulation stopped (see below), and ended in SIGNOFF FAIL for that and for a fault patch
that no longer applied. Both were mended in commit d09bb8d, whose CI passed (exit 0, SIGNOFF PASS on sram_array,
SIGNOFF OPEN on sram16x16 with only pending rows open, every planted fault caught): the
whole macro read back with 0 errors at all five corners on gear integration, clock to Q at
tt 1.776 ns and power 288.6 uW, and the model's error 10.3%. The trim rows come from the
column bench (extracted critical column 15 with the load of the other 15) at VDDL 0.72 V
and the code that the trim procedure picks for each process.

| Figure | Limit | Result | Run |
|---|---|---|---|
| bit errors, whole macro, 100 MHz | 0 | 0 at tt, ss_cold, ff_hot, sf_cold | macro bench |
| read back at 0.72 V, picked code | 0 | 0 at every corner | trim bench |
| picked code | | 3 (tt), 3 (ss, code 2 refused by calibration), 3 (ff), 7 (sf) | trim bench |
| clock to Q at 0.72 V, picked code | 5 ns | 4.769 ns at ss_cold; 1.477 to 3.651 ns elsewhere | trim bench |
| split at 0.72 V, picked code | 120 mV | 121.69 mV (ff_hot) to 156.90 mV (sf_cold) | trim bench |
| split at 0.72 V, default code (stretch) | 120 mV | 124.38 to 145.51 mV | trim bench |
| clock to Q at 0.72 V, default code (stretch) | 5 ns | 4.844 ns at ss_cold | trim bench |
| bit errors at 0.65 V, tt (stretch) | 0 | 0, clock to Q 4.035 ns, split 115.7 mV | trim bench |
| model against transistors, clock to Q at tt | 15% | 11.5% (model 1.593 ns) | model and macro benches |
| model's split at the default code, tt | 120 mV | met; the replica strength fault brings it under | model bench |
| march bench failed checks, reset unknowns | 0 | 0, 0 | march bench |
| flow: violations, setup and hold slack | 0, 0, 0 | 0, 3.84 ns, 0.11 ns | flow bench |
| hold margin, mean - 6 sigma | 40 mV | 219.7 mV | hold bench, 200 samples |
| timing order (replica lead, precharge, latches, write window) | as rows | met at every corner | trim bench |

The array has its own configuration, `signoff/sram_array.toml`, which passed: DRC and LVS
clean, array standby at ff_hot under 1 uA, and an area of 52.73 x 64.83 um (3418.5 um2).

## Commands

Build the netlists and the array layout:

```
make all
```

Build everything, run the tests and the whole sign-off, which is what CI runs:

```
make check
```

`signoff` is the project's sign-off command. `make check` runs `signoff run` on
`signoff/sram_array.toml` and `signoff/sram16x16.toml`, which judges every row of the
specification at every corner. Only a last line of `SIGNOFF PASS` is signed off. While rows
stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

## Notes on the results

The timer was reworked in this issue so that the replica bitline's discharge, not a buffer
chain, sets the sense enable. Each trim code is now one replica stack, the split at the
default code lies between 124 and 146 mV at every corner, and doubling the replica's
strength moves the model's split at tt under 120 mV, which the planted fault checks. The
cost is about 0.1 ns of clock to Q at ss_cold and about 10 uW of power at tt.

The CI of d09bb8d took 33.4 minutes of wall time and 233.0 CPU minutes (13,980 s of user
time) on 8 cores (`nproc`), that of fd60d05 35.4 and 214.8, both over the 200 CPU minutes that a two-core machine allows
(`ci_cpu_time` in `signoff/pending`). Rows and records that are not met are listed with their
reasons in `signoff/pending`, which CI prints. The datasheet is `doc/datasheet.rst`.

## Runs outside CI

These make targets run longer sweeps whose results are recorded in the design notes:

| Target | What it runs |
|---|---|
| `make macro` | the whole macro at the typical corner |
| `make macro-0v65` | the whole macro at VDDL 0.65 V |
| `make crossings` | the corner crossings, judged by `signoff run` |
| `make mismatch-order` | the timing-order and power-up rows with 20 mismatch samples at ss_cold and ff_hot (about 70 minutes on three cores) |
| `make timing` | setup, hold and the CLK phases at every corner at VDDL 0.72 V (about 26 minutes on two cores) |
| `make layout-rules` | the project's own measure of the kit's LU.b and wide-metal rules on the drawn array |
| `make schematic-plots` | the PNG drawings of the cell, sense amplifier, level converter and column periphery |

The datasheet plots and trim table come from a sign-off run by
`scripts/plot_datasheet.py --run build/signoff/sram16x16 --commit COMMIT`.

## Tools

The project needs ngspice, xschem, Magic, netgen, KLayout, the IHP SG13G2 kit under
`$PDK_ROOT`, Icarus Verilog 13, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with numpy, scipy, pytest and klayout, and `signoff`. The datasheet
plots need matplotlib, which CI does not install.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (cell, column periphery, sense amplifier, level converter, gates) |
| `spice/` | hand SPICE above the leaves; `sram_array.spice` is typed out by `scripts/gen_array.py` |
| `benches/` | ngspice decks; `pattern.spice`, `preset.spice` and `standby_ic.spice` are typed out by scripts |
| `scripts/` | generators of the regular netlists and the test pattern |
| `sram_meas/` | measurements of the benches (errors, clock to Q, split, hold margin), the model's block simulations and the trim, model, march and flow benches |
| `sram_trim/` | the trim procedure that picks one code per process from the pass maps |
| `flow/` | the OpenROAD flow's configuration and constraints for the march engine |
| `timing/` | the configuration of the input timing runs, outside CI |
| `rtl/` | the real-number model of the macro and the march engine (SystemVerilog) |
| `tb/` | Icarus benches of the model, the march engine and its reset |
| `tests/` | pytest tests of the measurements and generators; `tests/cases/` holds decks written here |
| `layout/` | the Magic script that draws the cell, the column and the array, and the plot script |
| `signoff/` | the configurations, the locked limits and the pending list |
| `crossings/` | the configurations of the corner crossings, which `make crossings` runs through `signoff run` outside CI |
| `mismatch/` | the mismatch configuration of the timing order, run by `make mismatch-order` and never by CI |
| `doc/` | the datasheet, design notes, the design review table and the plots |
