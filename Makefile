PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff sim matched dac oplist blocks clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

sim:
	signoff sim signoff/rxfe.toml twotone --corner tt

matched:
	signoff sim signoff/rxfe.toml twotone --corner tt --samples 0

dac:
	signoff sim signoff/rxfe.toml dac --corner tt

oplist:
	signoff sim signoff/rxfe.toml oplist --corner tt

blocks:
	@set -e; for bench in bias_tb lna_tb balun_tb mixer_gm_tb mixer_tb; do signoff sim signoff/rxfe.toml $$bench --corner tt; done

clean:
	rm -rf build
