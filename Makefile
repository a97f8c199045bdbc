# ==============================================================================
#  Makefile -- coldstart flow steps
# ==============================================================================

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
PDK      ?= ihp-sg13g2
export PDK_ROOT PDK

NETLISTS = build/netlist/cp_stage1.spice

.PHONY: run test install generate netlists layout tests signoff timing pending

# ------------------------------------------------------------------------------
#  Main job and tests
# ------------------------------------------------------------------------------

run: install generate netlists
	signoff sim signoff/startup.toml stage --schematic --corner tt

test: install generate netlists layout tests signoff timing pending

# the package runs from the root; pip install . is for users
install:
	$(PYTHON) -c "import pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --break-system-packages pytest

# ------------------------------------------------------------------------------
#  Flow steps
# ------------------------------------------------------------------------------

generate:
	$(PYTHON) -m coldstart.cli generate

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	$(PYTHON) -m coldstart.cli netlist $< $@

layout: build/gds/cp_stage1.gds

build/gds/cp_stage1.gds: coldstart/layout/cp_stage1.py designs/cp_stage1.toml
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $< -rd sizes=designs/cp_stage1.toml -rd out=$@

tests:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/startup.toml
	signoff run signoff/chopper.toml

timing:
	$(PYTHON) -m coldstart.cli timing build/signoff/startup/spec/stage tt ss_0c ff_70c
	$(PYTHON) -m coldstart.cli timing build/signoff/startup/spec/stage_step tt ss_0c ff_70c

pending:
	@echo "open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending
