PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/sram16x16.toml
JOBS ?= $(shell nproc)

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists generated check test signoff macro clean

all: netlists generated

netlists: $(NETLISTS)

# xschem leaves the top cell's .subckt lines commented, so they are restored here.
build/xschem/%.spice: xschem/%.sch | build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o build/xschem -N $*.raw.spice $<
	sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /^\.end$$/d' build/xschem/$*.raw.spice > $@
	rm build/xschem/$*.raw.spice

build/xschem $(HOME)/.xschem:
	mkdir -p $@

generated:
	$(PYTHON) scripts/gen_array.py --check spice/sram_array.spice
	$(PYTHON) scripts/gen_pattern.py --check benches/pattern.spice
	$(PYTHON) scripts/gen_preset.py --check benches/preset.spice
	$(PYTHON) scripts/gen_preset.py --prefix xarray. --even 0x5555 --odd 0xAAAA --check benches/standby_ic.spice

test:
	$(PYTHON) -m pytest -q tests

macro: all
	signoff sim $(CONFIG) macro --corner tt

signoff: all
	signoff run -j $(JOBS) $(CONFIG)

check: all test signoff

clean:
	rm -rf build
