# KEEP: layouts, netlists and checks
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
SIGNOFF_CONFIG = signoff/converter.toml

# Python packages go into this virtual environment, never into the system's Python
VENV = build/venv
VENV_PYTHON = $(VENV)/bin/python

# signoff, KLayout, Magic, Netgen and ngspice sit in /usr/local/bin, which a bare PATH lacks
export PATH := $(PATH):/usr/local/bin

.PHONY: all netlists install test signoff kit-lvs pcell-compare guard-ring latchup wide-metal layout-checks check clean

all: $(VENV)/installed
	$(VENV_PYTHON) -m keep.build --gds build/gds --netlist build/netlist

# refresh the committed netlists after a generator change
netlists: all
	cp build/netlist/*.spice netlist/

$(VENV)/installed: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

install: $(VENV)/installed

test: install
	$(VENV_PYTHON) -m pytest -q

# signoff's exit code decides; the pending list is printed either way
signoff: all
	status=0; signoff run $(SIGNOFF_CONFIG) || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# the kit's own LVS deck on every cell; a cell passes only on the deck's PASS outcome line
kit-lvs: all
	$(VENV_PYTHON) -m keep.checks.kit_lvs --gds build/gds --run build/kit_lvs

# every device of every cell against the kit's SG13_dev PCell drawn with the same parameters
pcell-compare: all
	$(VENV_PYTHON) -m keep.checks.pcell_compare --gds build/gds --run build/pcell_compare

# our own layout checks on every built layout; the listed cells must hold a latch. Every device of
# the start-up cell holds state through a feedback loop (reference, detector, timer, Schmitt trigger),
# so the whole cell counts as one.
LATCH_CELLS = keep_latch keep_startup
LATCH_HOLDERS = keep_latch keep_bit keep_startup keep_converter

guard-ring: all
	$(VENV_PYTHON) -m keep.checks.guard_ring --gds build/gds $(addprefix --latch ,$(LATCH_CELLS)) \
		$(addprefix --holding ,$(LATCH_HOLDERS))

latchup: all
	$(VENV_PYTHON) -m keep.checks.latchup --gds build/gds

wide-metal: all
	$(VENV_PYTHON) -m keep.checks.wide_metal --gds build/gds

layout-checks: guard-ring latchup wide-metal

check: all test kit-lvs pcell-compare layout-checks signoff

clean:
	rm -rf build
