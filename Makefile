# ----------------------------------------------------------------------------
# Makefile    Venvs, netlists, layouts, sign-off and the crossing study
# ----------------------------------------------------------------------------

PYTHON  ?= python3.11
VENV    := .venv
VENV21  := .venv-hdl21
BUILD   := build
CONFIG  := signoff/sram16.toml

# The tree's own sources come first, ahead of the editable installs, so that a
# patched copy of the project runs its own code.
export PYTHONPATH := src

.PHONY: all venv netlists layouts pictures balance signoff test crossings clean

all: venv netlists layouts signoff

# ---------------------------------- venvs -----------------------------------

venv: $(VENV)/.installed $(VENV21)/.installed

$(VENV)/.installed: requirements/layout.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements/layout.txt
	$(VENV)/bin/pip install -q --no-deps -e .
	touch $@

$(VENV21)/.installed: requirements/hdl21.txt pyproject.toml
	$(PYTHON) -m venv $(VENV21)
	$(VENV21)/bin/pip install -q -r requirements/hdl21.txt
	$(VENV21)/bin/pip install -q --no-deps -e .
	touch $@

# --------------------------------- views ------------------------------------

netlists: venv
	$(VENV21)/bin/python -m severn.schematic $(BUILD)/spice

layouts: venv
	$(VENV)/bin/python -m severn.layout $(BUILD)/gds

# -------------------------------- pictures ----------------------------------

pictures: layouts
	$(VENV)/bin/python -m severn.views.pictures $(BUILD)/gds doc/pictures

# ------------------------------- own checks ---------------------------------

balance: netlists layouts
	signoff extract $(CONFIG)
	$(VENV)/bin/python -m severn.checks.capacitance $(BUILD)/extracted

# -------------------------------- crossings ---------------------------------

# The study runs every bench of doc/crossings.rst on the extracted cells, two
# ngspice runs at a time because the machine is shared.
CROSSINGS := sf_cold,sf_hot,fs_cold,fs_hot,ss_hot,ff_cold,ff_hot_0v9,ss_cold_low_rc,ff_hot_high_rc,ss_cold,ff_hot
CROSSED   := bitcell_margins write decoder

# A missed row still writes the document, then fails the target; a figure
# that was not measured fails the document.
crossings: netlists layouts
	status=0; for bench in $(CROSSED); do \
	    signoff sim -j 2 --out $(BUILD)/signoff/crossings.sim.$$bench signoff/crossings.toml $$bench \
	        --samples 0 --corner $(CROSSINGS) || status=1; \
	done; \
	$(VENV)/bin/python -m severn.views.crossings signoff/crossings.toml $(CROSSINGS) doc/crossings.rst \
	    $(CROSSED:%=$(BUILD)/signoff/crossings.sim.%/spec/values.csv) && exit $$status

# -------------------------------- sign-off ----------------------------------

signoff: netlists layouts
	signoff run $(CONFIG)

test: netlists layouts
	$(VENV)/bin/python -m pytest -q
	$(MAKE) balance
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
