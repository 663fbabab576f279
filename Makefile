PYTHON_BASE ?= python3
VENV := .venv
HDL21_VENV := .venv-hdl21
# the package runs from src/ by PYTHONPATH, never installed, so that a copy of the
# project (as sign-off makes for a fault) runs its own sources
PYTHON := PYTHONPATH=src $(VENV)/bin/python
HDL21_PYTHON := $(HDL21_VENV)/bin/python
CELLS := pair ring cmp_pair_n cmp_pair_p mirror
NETLISTS := pair ring cmp_pair_n cmp_pair_p mirror core ora active_mirror_n active_mirror_p

.PHONY: all layouts netlists sizes test signoff venvs devices clean

all: sizes netlists layouts

venvs: $(VENV)/.installed $(HDL21_VENV)/.installed

$(VENV)/.installed: requirements.txt pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

$(HDL21_VENV)/.installed: requirements-hdl21.txt
	$(PYTHON_BASE) -m venv $(HDL21_VENV)
	$(HDL21_PYTHON) -m pip install -q --disable-pip-version-check -r requirements-hdl21.txt
	touch $@

# LAYOUTS
layouts: $(VENV)/.installed
	$(PYTHON) -m rastermatch.cells --out build/gds $(CELLS)

# SIZES, written again from the sizing rules; sign-off holds design/sizes.toml equal to it
sizes: $(VENV)/.installed
	$(PYTHON) -m rastermatch.sizing.sizes --out build/design/sizes.toml

# SCHEMATIC NETLISTS
netlists: $(HDL21_VENV)/.installed
	PYTHONPATH=src $(HDL21_PYTHON) -m rastermatch.circuits --out build/spice $(NETLISTS)

# DEVICE CHARACTERISATION, not part of the build because it takes minutes
devices: $(VENV)/.installed
	$(PYTHON) -m rastermatch.sizing.characterise --out design/devices.toml

test: all
	RASTERMATCH_HDL21_PYTHON=$(HDL21_PYTHON) $(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/primitives.toml
	signoff run signoff/logamp.toml

clean:
	rm -rf build
