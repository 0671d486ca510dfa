PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/sram16x16.toml
ARRAY_CONFIG := signoff/sram_array.toml
JOBS ?= $(shell nproc)

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists generated layout layout-rules schematic-plots datasheet-plots check test signoff macro macro-0v65 crossings mismatch-order timing power-blocks clean

all: netlists generated layout

netlists: $(NETLISTS)

# xschem leaves the top cell's .subckt lines commented, so they are restored here.
build/xschem/%.spice: xschem/%.sch | build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o build/xschem -N $*.raw.spice $<
	sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /^\.end$$/d' build/xschem/$*.raw.spice > $@
	rm build/xschem/$*.raw.spice

build/xschem $(HOME)/.xschem:
	mkdir -p $@

# SCHEMATIC PLOTS
# Outside make all and CI: the PNG files under doc/ are committed, and drawing them needs
# ImageMagick with a DejaVu font.
schematic-plots: | $(HOME)/.xschem
	$(PYTHON) scripts/plot_schematics.py --out doc

# ARRAY LAYOUT
# One Magic run draws the array and writes the column on its own, the leaf of the macro.
layout: build/layout/sram_array.gds build/layout/sram_column.gds \
	build/layout/sram_array_lvs.spice build/layout/sram_column_lvs.spice

build/layout/sram_array.gds build/layout/sram_column.gds &: layout/sram_array.tcl | build/layout
	SRAM_GDS=build/layout/sram_array.gds SRAM_COLUMN_GDS=build/layout/sram_column.gds \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/sram_array.tcl

build/layout/sram_array_lvs.spice: build/xschem/sram_cell10t.spice spice/sram_column.spice spice/sram_array.spice | build/layout
	cat $^ > $@

build/layout/sram_column_lvs.spice: build/xschem/sram_cell10t.spice spice/sram_column.spice | build/layout
	cat $^ > $@

build/layout:
	mkdir -p $@

layout-rules: build/layout/sram_array.gds
	$(PYTHON) -m sram_meas.layout_rules --gds $< --top sram_array

generated:
	$(PYTHON) scripts/gen_array.py --check spice/sram_array.spice
	$(PYTHON) scripts/gen_pattern.py --check benches/pattern.spice
	$(PYTHON) scripts/gen_preset.py --check benches/preset.spice
	$(PYTHON) scripts/gen_preset.py --prefix xarray. --even 0x5555 --odd 0xAAAA --check benches/standby_ic.spice
	$(PYTHON) scripts/wire_estimates.py --check spice/sram_ctrl.spice spice/sram_timer.spice spice/sram_decoder.spice spice/sram_din.spice

test:
	$(PYTHON) -m pytest -q tests

macro: all
	signoff sim $(CONFIG) macro --corner tt

# The whole macro at the stretch supply, outside CI. The stretch row itself is judged on the
# column bench.
macro-0v65: all
	signoff sim $(CONFIG) macro --corner tt --at vdd=0.65 --out build/signoff/macro_0v65

signoff: all
	signoff run -j $(JOBS) $(ARRAY_CONFIG)
	signoff run -j $(JOBS) $(CONFIG)

check: all test signoff

# CROSSINGS
# Outside CI. Each record keeps signoff's own output and its spec table. A missed row stays in the
# record without stopping make, but a run that signoff cannot finish stops it.
CROSSING_CONFIGS ?= crossings/sram16x16_crossings.toml crossings/sram_array_crossings.toml
CROSSING_JOBS ?= 2
CROSSING_OUT := build/crossings

crossings: all
	mkdir -p $(CROSSING_OUT)
	for config in $(CROSSING_CONFIGS); do \
	  out=$(CROSSING_OUT)/$$(basename $$config .toml); \
	  rm -f $$out.txt $$out.status; \
	  command="signoff run -v -j $(CROSSING_JOBS) --out $$out $$config"; \
	  { echo "$$command"; echo "commit $$(git describe --always --dirty), started $$(date -u '+%Y-%m-%d %H:%M:%S UTC')"; \
	    $$command 2>&1; echo $$? > $$out.status; } | tee $$out.txt; \
	  case "$$(cat $$out.status) $$(tail -n 1 $$out.txt)" in \
	    "0 SIGNOFF PASS"*|"0 SIGNOFF OPEN"*|"1 SIGNOFF FAIL"*) ;; \
	    *) echo "crossings: signoff could not finish $$config" >&2; exit 1 ;; \
	  esac; \
	  test -s $$out/report.json && test -s $$out/spec/table.md || { echo "crossings: no report from $$config" >&2; exit 1; }; \
	  { echo; cat $$out/spec/table.md; echo; echo "finished $$(date -u '+%Y-%m-%d %H:%M:%S UTC')"; } | tee -a $$out.txt; \
	done

# MISMATCH OF THE TIMING ORDER
# Outside CI. A sample of either bench takes 120 to 210 CPU seconds, so 20 samples of both at
# two corners take about 70 minutes on three cores.
MISMATCH_CONFIG := mismatch/sram16x16_order.toml
MISMATCH_JOBS ?= 3
MISMATCH_CYCLES := 22

mismatch-order: all build/mismatch/trim.sp build/mismatch/pattern.spice
	signoff run -j $(MISMATCH_JOBS) --out build/mismatch/run $(MISMATCH_CONFIG)

# The deck sits one folder deeper than benches/, so its includes of spice/ gain a level.
build/mismatch/trim.sp: benches/trim.sp | build/mismatch
	sed '1s/.*/sram16x16 column bench, first $(MISMATCH_CYCLES) cycles of the pattern, default trim code/; s|\.\./spice/|../../spice/|' $< > $@

build/mismatch/pattern.spice: scripts/gen_pattern.py | build/mismatch
	$(PYTHON) scripts/gen_pattern.py --cycles $(MISMATCH_CYCLES) $@

build/mismatch:
	mkdir -p $@

# INPUT TIMING
# Outside CI. Setup and hold of every input in both directions and the CLK phases for the
# datasheet, every corner at VDDL 0.72 V: five decks at five corners, one core a run. The
# record keeps signoff's output with the commit and the CPU and wall time of the run.
TIMING_CONFIG := timing/sram16x16_timing.toml
TIMING_BENCHES := timing_address timing_cen timing_wen timing_data timing_clock
TIMING_JOBS ?= $(JOBS)
TIMING_CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
TIMING_OUT := build/timing

timing: all
	mkdir -p $(TIMING_OUT)
	command="signoff sim -j $(TIMING_JOBS) --out $(TIMING_OUT)/run --corner $(TIMING_CORNERS) --at vdd=0.72 $(TIMING_CONFIG) $(TIMING_BENCHES)"; \
	{ echo "$$command"; echo "commit $$(git describe --always --dirty), started $$(date -u '+%Y-%m-%d %H:%M:%S UTC')"; \
	  /usr/bin/time -f "%e s wall, %U s user, %S s system" $$command 2>&1; \
	  echo "finished $$(date -u '+%Y-%m-%d %H:%M:%S UTC')"; } | tee $(TIMING_OUT)/timing.txt
	test -s $(TIMING_OUT)/run/spec/values.csv

# POWER BY BLOCK
# Outside CI. The macro bench and a copy of it with a supply for each block, at tt, side by
# side. The record keeps signoff's output with the commit and the CPU and wall time.
POWER_CONFIG := power/sram16x16_power.toml
POWER_OUT := build/power

power-blocks: all
	mkdir -p $(POWER_OUT)
	$(PYTHON) scripts/gen_power_blocks.py --out $(POWER_OUT)/power_blocks.sp
	command="signoff sim -j 2 --out $(POWER_OUT)/run --corner tt $(POWER_CONFIG) power_blocks macro"; \
	{ echo "$$command"; echo "commit $$(git describe --always --dirty), started $$(date -u '+%Y-%m-%d %H:%M:%S UTC')"; \
	  /usr/bin/time -f "%e s wall, %U s user, %S s system" $$command 2>&1; \
	  echo "finished $$(date -u '+%Y-%m-%d %H:%M:%S UTC')"; } | tee $(POWER_OUT)/power.txt
	test -s $(POWER_OUT)/run/spec/values.csv

# Datasheet plots and trim table from a sign-off run of sram16x16, outside CI:
# make datasheet-plots COMMIT=<commit of the run> [RUN=<its folder>]
RUN ?= build/signoff/sram16x16
datasheet-plots:
	test -n "$(COMMIT)" || { echo "name the run's commit: make datasheet-plots COMMIT=..." >&2; exit 1; }
	$(PYTHON) scripts/plot_datasheet.py --run $(RUN) --commit $(COMMIT)

clean:
	rm -rf build
