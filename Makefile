# The crossings configuration holds one gain row that CI judges too
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml)) benches/crossings/crossings.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python

# The bench scripts are started by signoff as python3, so the environment goes first on the path.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test unit signoff sim matched spread crossings dac oplist blocks clean

test: unit signoff

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy pytest
	touch $@

unit: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/ready layout
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

sim: $(VENV)/ready layout
	signoff sim signoff/rxfe.toml twotone --corner tt

# Mismatch off, with the drawn I core extracted and then as its schematic
matched: $(VENV)/ready layout
	signoff sim signoff/rxfe.toml twotone --corner tt --samples 0 --out build/matched/extracted
	signoff sim signoff/rxfe.toml twotone --corner tt --samples 0 --schematic --out build/matched/schematic

# Samples 1 to 8 at each corner, outside CI. Each point runs two transients side by side, so
# SPREAD_JOBS points take twice as many cores.
SPREAD_JOBS ?= 4
spread: $(VENV)/ready layout
	signoff sim signoff/rxfe.toml twotone --corner tt,ss_cold,ff_hot --samples 8 -j $(SPREAD_JOBS) --out build/spread

# Block benches at the crossings of the supply, temperature and process ranges, outside CI. The
# block benches probe devices by their schematic names, which the extraction renumbers, so they run
# on the schematic cells. The headroom list reads the Q mixer on the held-drop bias, and the
# two-tone bench runs the extracted I core, without mismatch and on samples 1 and 2.
crossings: $(VENV)/ready layout
	signoff sim benches/crossings/crossings.toml bias_tb lna_tb balun_tb mixer_gm_tb mixer_tb --schematic --corner ss_cold,ss_cold_lowrc,ff_hot_low,ff_hot_highrc,ff_hot_low_highrc -j 4 --out build/crossings/blocks
	signoff sim benches/crossings/crossings.toml oplist --corner ss_cold_lowrc,ff_hot_low,ff_hot_highrc,ff_hot_low_highrc --samples 2 -j 4 --out build/crossings/oplist
	signoff sim benches/crossings/crossings.toml twotone --corner ff_hot_low -j 1 --out build/crossings/twotone
	signoff sim benches/crossings/crossings.toml twotone --corner ff_hot_low --samples 2 -j 2 --out build/crossings/twotone_samples

dac: $(VENV)/ready layout
	signoff sim signoff/rxfe.toml dac --corner tt

oplist: $(VENV)/ready layout
	signoff sim signoff/rxfe.toml oplist --corner tt

# On the schematic cells, since the block benches probe devices by their schematic names
blocks: $(VENV)/ready layout
	@set -e; for bench in bias_tb lna_tb balun_tb mixer_gm_tb mixer_tb; do signoff sim signoff/rxfe.toml $$bench --corner tt --schematic; done

# Drawn I mixer core from its Magic script
.PHONY: layout
layout: build/layout/mixer_core_i.gds

build/layout/mixer_core_i.gds: layout/mixer_core_i.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/mixer_core_i.tcl </dev/null >build/layout/magic.log 2>&1
	test -s $@ || (tail -20 build/layout/magic.log; exit 1)

clean:
	rm -rf build
