PYTHON ?= python3
INSTALL := $(PYTHON) -m pip install --quiet --disable-pip-version-check
CONFIGS := signoff/torva.toml
BENCHES := powerup iq dropout loop loadstep linestep codes trim

.PHONY: sim test unit signoff sim-packages test-packages

sim: sim-packages
	@for bench in $(BENCHES); do signoff sim signoff/torva.toml $$bench --corner tt || exit 1; done

test: unit signoff

unit signoff: test-packages

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the loop testbench's reader needs numpy
sim-packages:
	$(INSTALL) numpy

test-packages:
	$(INSTALL) numpy scipy pytest matplotlib
