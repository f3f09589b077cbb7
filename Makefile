PYTHON ?= python3
CONFIGS := signoff/torva.toml
BENCHES := powerup iq dropout loop loadstep linestep codes trim

.PHONY: sim test unit signoff

sim:
	@for bench in $(BENCHES); do signoff sim signoff/torva.toml $$bench --corner tt || exit 1; done

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
