# KEEP: layouts, netlists and checks
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
SIGNOFF_CONFIG = signoff/converter.toml

.PHONY: all netlists install test signoff check clean

all:
	$(PYTHON) -m keep.build --gds build/gds --netlist build/netlist

# refresh the committed netlists after a generator change
netlists: all
	cp build/netlist/*.spice netlist/

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

test: install
	$(PYTHON) -m pytest -q

# signoff's exit code decides; the pending list is printed either way
signoff: all
	status=0; signoff run $(SIGNOFF_CONFIG) || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

check: install all test signoff

clean:
	rm -rf build
