CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
PYTHON := $(VENV)/bin/python
SPREAD_CORNERS := tt ss_cold ff_hot

# The bench scripts are started by signoff as python3, so the environment goes first on the path.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test unit signoff sim matched spread $(addprefix spread-,$(SPREAD_CORNERS)) dac oplist blocks clean

test: unit signoff

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy pytest
	touch $@

unit: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/ready layout
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

sim: $(VENV)/ready
	signoff sim signoff/rxfe.toml twotone --corner tt

matched: $(VENV)/ready
	signoff sim signoff/rxfe.toml twotone --corner tt --samples 0

# Samples 1 to 8 at each corner, outside CI. Each corner runs one sample at a time (its two
# transients side by side) into its own folder, and the corners follow one another unless make
# is given -j.
spread: $(addprefix spread-,$(SPREAD_CORNERS))

$(addprefix spread-,$(SPREAD_CORNERS)): spread-%: $(VENV)/ready
	signoff sim signoff/rxfe.toml twotone --corner $* --samples 8 -j 1 --out build/spread/$*

dac: $(VENV)/ready
	signoff sim signoff/rxfe.toml dac --corner tt

oplist: $(VENV)/ready
	signoff sim signoff/rxfe.toml oplist --corner tt

blocks: $(VENV)/ready
	@set -e; for bench in bias_tb lna_tb balun_tb mixer_gm_tb mixer_tb; do signoff sim signoff/rxfe.toml $$bench --corner tt; done

# Drawn I mixer core: build/layout/mixer_core_i.gds from the Magic script
.PHONY: layout
layout:
	mkdir -p build/layout
	rm -f build/layout/mixer_core_i.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/mixer_core_i.tcl </dev/null >build/layout/magic.log 2>&1
	test -s build/layout/mixer_core_i.gds || (tail -20 build/layout/magic.log; exit 1)

clean:
	rm -rf build
