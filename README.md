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
 | sram_ctrl          |  RDEN, WREN, WE         | sram_timer      |
 | input latches,     |------------------------>| replica bitline |
 | enable latches     |<------------------------| 3-bit trim      |
 +--+-----------+-----+  DONE, IDLE             +-------+---------+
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

The figures come from CI runs (`.ci/run` on a clean clone with an empty HOME), each named in
the table. The last, that of commit bddb91d on 2026-12-26, ended with exit 0, 429 tests
passed, SIGNOFF PASS on sram_array and SIGNOFF OPEN on sram16x16, where every row of the
specification is met and only the items of `signoff/pending` are open. Three of the four
planted faults are caught, and the cell pull-up fault escapes, as listed there. Its circuits
and benches are those of 7fb6575, and it gave the same figures on every row that the table
names with that run. The trim rows come from the column bench (extracted critical column 15
with the load of the other 15) at VDDL 0.72 V and the code that the trim procedure picks for
each process. The input timing comes from `make timing`, outside CI.

| Figure | Limit | Result | Run |
|---|---|---|---|
| bit errors, whole macro, 100 MHz | 0 | 0 at every corner | CI of 7fb6575, macro bench |
| clock to Q at tt, whole macro | 5 ns | 1.917 ns | CI of 7fb6575, macro bench |
| power at tt at the macro's VDDL and VDD pins | 300 uW | 295.75 uW (VDDL 277.61, VDD 18.14) | CI of 7fb6575, macro bench |
| power at tt with the wire estimates (project row) | 270 uW | 295.75 uW, missed, in `signoff/pending` | CI of 7fb6575, macro bench |
| read back at 0.72 V, picked code | 0 | 0 at every corner | CI of 7fb6575, trim bench |
| picked code | | 1 (tt, ss, ff), 0 (fs), 5 (sf) | CI of 7fb6575, trim bench |
| clock to Q at 0.72 V, picked code | 5 ns | 4.904 ns at ss_cold; 1.581 to 3.347 ns elsewhere | CI of 7fb6575, trim bench |
| split at 0.72 V, picked code | 120 mV | 122.54 mV (ff_hot) to 142.45 mV (fs_hot) | CI of 7fb6575, trim bench |
| split at 0.72 V, default code (stretch) | 120 mV | 125.95 to 151.82 mV | CI of 7fb6575, trim bench |
| clock to Q at 0.72 V, default code (stretch) | 5 ns | 4.952 ns at ss_cold | CI of 7fb6575, trim bench |
| bit errors at 0.65 V, tt (stretch) | 0 | 0 | CI of 7fb6575, trim bench |
| model against transistors, clock to Q at tt | 15% | 10.1% (model 1.723 ns) | CI of 7fb6575, model and macro benches |
| model's split at the default code, every corner | 120 mV | 127.66 mV (sf_cold) to 162.96 mV (ff_hot) | CI of 7fb6575, model bench |
| march bench failed checks, reset unknowns | 0 | 0, 0 | CI of bddb91d, march bench |
| reads during which TRIM moves before Q is valid (project row) | 0 | 0 | CI of bddb91d, march bench |
| flow: violations, setup and hold slack | 0, 0, 0 | 0, 3.88 ns, 0.11 ns | CI of bddb91d, flow bench |
| hold margin, mean - 6 sigma | 40 mV | 219.7 mV | CI of 7fb6575, hold bench, 200 samples |
| timing order (replica lead, precharge, latches, write window) | as rows | met at every corner; at ss_cold the latches open again after 6.644 ns against 7 ns | CI of 7fb6575, trim bench |
| input setup and hold, worst direction | none | A setup 2.063 ns, CEN 2.422 ns, WEN 2.532 ns, D 1.375 ns at ss_cold; every hold negative | `make timing` on a41d502, before the wire estimates; not rerun since |

The array has its own configuration, `signoff/sram_array.toml`, which passed in the CI of
bddb91d: DRC and LVS clean, array standby at ff_hot 0.462 uA against 1 uA, and an area of
52.73 x 64.83 um (3418.5 um2).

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

The timer's sense enable is set by the replica bitline's discharge, not by a buffer chain,
with one replica stack a code step (design notes, timer rework for tracking). A fixed-seed mismatch run
then showed the replica wordline up to 0.34 ns ahead of the real one at ss_cold, so the
wordline drivers, the decoder's NAND2 and the input latches' outputs now use longer NMOS,
which the kit's lv devices make stronger and steadier at ss_cold. On commit 1e4c5e0
`make mismatch-order` then met every row in all 20 samples at ss_cold and ff_hot (replica
wordline 0.066 ns at worst), and `make crossings` ended in SIGNOFF PASS.

The longer NMOS also took clock to Q at ss_cold from 4.769 to 4.404 ns at the picked code,
and they raised the split at the default code, so that doubling the replica's strength
left the model's split at tt at 131.9 mV, over the 120 mV row that was to catch it. That row,
the model's split at the default code, is now judged at every corner, since the default code
must read untrimmed everywhere, and the fault takes it to 103.0 mV at sf_cold, where it is
caught (design notes, the replica fault judged at every corner).

Every net of the control, timer, decoder and data latches now carries a wire estimate at
the drawn pitches (design notes, Margin before drawing). The estimates alone took the power
at tt from 266.88 to 295.75 uW and stopped the column bench at ss_cold, where an access
then ended about 2 ns later and the bitlines were not back before the next read. The timer
now gives the control IDLE in place of the replica wordline, the input latches reopen from
the reset enable latches, and the latches' outputs, the enable latches' reset, the
precharge and WE drive harder, while the sense amplifiers' isolation and output PMOS and
the timer's detector shrank. Every row of the specification is met again, at 295.75 uW and
4.904 ns at ss_cold. The cut to 270 uW and 4.5 ns that the wire still to be drawn needs
was not reached in three attempts, and both stand in `signoff/pending` with their best
figures, as does the planted fault of the cell's pull-up length, which the standby row no
longer catches after the periphery's leakage fell.

The CI of bddb91d took 57.7 minutes of wall time and 357.2 CPU minutes (21,434 s of user
time, 162 s of system time) on 8 cores (`nproc` 8), with nothing else running. It runs the
decks and circuits of 7fb6575, whose CI (exit 0, 422 tests, SIGNOFF OPEN for the macro with
only the rows of `signoff/pending` open) took 39.1 minutes of wall time and 237.6 CPU
minutes (14,255 s of user time, 107 s of system time) beside one run of `make power-blocks`
at the lowest priority. The work added since is about 10 CPU seconds, and the design notes
(CPU time of the CI) give the time by bench. Both are over the 200 CPU minutes that a
two-core machine allows. That of 16bf679, the same circuits, took 41.3 minutes and 242.2 CPU
minutes and failed only on the cell pull-up fault, now listed. Earlier recorded runs took
173.1 (6a33f9e), 174.4 (72fc38c), 193.0 (1e4c5e0) and 202.1 (cde7ce2) CPU minutes, so
`ci_cpu_time` stays open in `signoff/pending`. Rows and records that are not met are listed
with their reasons in `signoff/pending`, which CI prints. The datasheet is
`doc/datasheet.rst`.

## Runs outside CI

These make targets run longer sweeps whose results are recorded in the design notes:

| Target | What it runs |
|---|---|
| `make macro` | the whole macro at the typical corner |
| `make macro-0v65` | the whole macro at VDDL 0.65 V |
| `make crossings` | the corner crossings, judged by `signoff run` |
| `make mismatch-order` | the timing-order and power-up rows with 20 mismatch samples at ss_cold and ff_hot (about 70 minutes on three cores) |
| `make power-blocks` | the macro bench at tt beside a copy of it with a supply for each block: the power by block (`power/sram16x16_power.toml`, deck typed by `scripts/gen_power_blocks.py`) |
| `make timing` | setup and hold of A, CEN, WEN and D in both directions and the CLK phases at every corner at VDDL 0.72 V (148 CPU minutes, 21 minutes on eight cores, run on commit a41d502) |
| `make layout-rules` | the project's own measure of the kit's LU.b and wide-metal rules on the drawn array |
| `make schematic-plots` | the PNG drawings of the cell, sense amplifier, level converter and column periphery |

The datasheet plots and trim table come from a sign-off run by
`make datasheet-plots COMMIT=<commit of the run>` (`scripts/plot_datasheet.py`).

## Tools

The project needs ngspice, xschem, Magic, netgen, KLayout, the IHP SG13G2 kit under
`$PDK_ROOT`, Icarus Verilog 13, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with numpy, scipy, pytest and klayout, and `signoff`. The datasheet
plots need matplotlib, which CI does not install.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (cell, column periphery, sense amplifier, level converter, gates) |
| `spice/` | hand SPICE above the leaves; `sram_array.spice` is typed out by `scripts/gen_array.py`, and the wire-estimate section at the end of `sram_ctrl`, `sram_timer`, `sram_decoder` and `sram_din` by `scripts/wire_estimates.py` |
| `benches/` | ngspice decks; `pattern.spice`, `preset.spice` and `standby_ic.spice` are typed out by scripts |
| `scripts/` | generators of the regular netlists, the wire estimates, the test pattern and the power-by-block deck |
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
| `power/` | the configuration of the power by block, run by `make power-blocks` and never by CI |
| `mismatch/` | the mismatch configuration of the timing order, run by `make mismatch-order` and never by CI |
| `doc/` | the datasheet, design notes, the design review table and the plots |
