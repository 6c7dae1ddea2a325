PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff sim dac oplist clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

sim:
	signoff sim signoff/rxfe.toml twotone --corner tt

dac:
	signoff sim signoff/rxfe.toml dac --corner tt

oplist:
	signoff sim signoff/rxfe.toml oplist --corner tt

clean:
	rm -rf build
