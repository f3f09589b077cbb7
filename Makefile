# the project's packages live in a virtual environment under build/, because Debian's own python3
# refuses pip installs. Its bin/ goes first on PATH, so that signoff's command benches and post
# scripts, which call python3, run in it too
SYSTEM_PYTHON := $(shell python3 -c "import sys; print(sys._base_executable)" 2>/dev/null)
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(SYSTEM_PYTHON))
INSTALL := $(PYTHON) -m pip install --quiet --disable-pip-version-check
CONFIGS := signoff/torva.toml signoff/torva_skew.toml signoff/torva_ota.toml signoff/torva_buffer.toml signoff/torva_bias.toml signoff/torva_pass.toml signoff/torva_sink.toml signoff/torva_trim.toml signoff/torva_clamp.toml signoff/torva_core.toml signoff/torva_cl.toml
BENCHES := powerup iq noload dropout loop loadstep linestep sense_open codes trim model

.PHONY: sim test unit signoff layout model card figures datasheet yield venv sim-packages test-packages datasheet-packages

sim: sim-packages layout model
	@for bench in $(BENCHES); do signoff sim signoff/torva.toml $$bench --corner tt || exit 1; done

test: unit signoff

unit signoff: test-packages

# the example testbench in xschem/ runs on the model too
unit: model

unit:
	$(PYTHON) -m pytest -q tests

layout:
	$(KLAYOUT_PYTHON) layout/torva_layout.py

model: build/model/torva.osdi

build/model/torva.osdi: model/torva.va
	mkdir -p build/model
	openvaf model/torva.va -o $@

# the committed typical model card, from the card testbench at tt, 27 C, 1.8 V
card: sim-packages layout model
	signoff sim signoff/yield.toml card --corner tt_27c_1v80 --out build/card
	$(PYTHON) -m torva.cardbench --keep build/card/spec/card/tt_27c_1v80 model/torva_tt.card

# the committed layout pictures in doc/
figures:
	$(KLAYOUT_PYTHON) layout/torva_layout.py --png doc

# the datasheet curves in doc/, from signoff sim runs of signoff/datasheet.toml on one core
datasheet: datasheet-packages layout
	$(PYTHON) -m torva.datasheet

# trim yield over mismatch on the model, from signoff sim runs of signoff/yield.toml on two cores
yield: sim-packages layout model
	$(PYTHON) -m torva.trimyield

signoff: layout model
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

venv: $(PYTHON)

$(PYTHON):
	@test -n "$(SYSTEM_PYTHON)" || { echo "python3 is not on PATH" >&2; exit 1; }
	$(SYSTEM_PYTHON) -m venv $(VENV) || { rm -rf $(VENV); exit 1; }

# the loop testbench's reader needs numpy, the model testbench's fit scipy
sim-packages: venv
	$(INSTALL) numpy scipy

test-packages: venv
	$(INSTALL) numpy scipy pytest matplotlib

datasheet-packages: venv
	$(INSTALL) numpy matplotlib
