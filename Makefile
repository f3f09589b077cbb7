PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := signoff/torva.toml
BENCHES := powerup iq dropout loop loadstep linestep codes trim

.PHONY: sim test unit signoff layout figures

sim:
	@for bench in $(BENCHES); do signoff sim signoff/torva.toml $$bench --corner tt || exit 1; done

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

layout:
	$(KLAYOUT_PYTHON) layout/torva_layout.py

# the committed layout pictures in doc/
figures:
	$(KLAYOUT_PYTHON) layout/torva_layout.py --png doc

signoff: layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
