# ==============================================================================
#  Makefile -- coldstart flow steps
# ==============================================================================

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
PDK      ?= ihp-sg13g2
export PDK_ROOT PDK

NETLISTS = build/netlist/cp_stage1.spice build/netlist/cp_dbb.spice build/netlist/clk_drv.spice

# klayout-pex installs on Python 3.12 only, which pyenv holds
PYENV_ROOT ?= $(abspath $(dir $(shell command -v pyenv))/..)
PYTHON312  ?= $(firstword $(wildcard $(PYENV_ROOT)/versions/3.12*/bin/python3.12))
KPEX_VENV   = build/kpex/venv
KPEX        = $(KPEX_VENV)/bin/kpex

.PHONY: run test install size generate netlists layout extract tables proof knee knee-short tests signoff crosscheck timing pending

# ------------------------------------------------------------------------------
#  Main job and tests
# ------------------------------------------------------------------------------

run: install tables size generate netlists
	signoff sim signoff/startup.toml pump_rl500 --schematic --corner tt

# Two steps share the cores where neither needs the other, so that klayout-pex
# and pytest, which run on one core, overlap the proof and signoff.
test:
	$(MAKE) install tables size generate netlists layout
	$(MAKE) --jobs=2 --output-sync=target extract proof
	$(MAKE) --jobs=2 --output-sync=target tests signoff
	$(MAKE) crosscheck timing pending

# the package runs from the root; pip install . is for users
install:
	$(PYTHON) -c "import pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --break-system-packages pytest

# ------------------------------------------------------------------------------
#  Flow steps
# ------------------------------------------------------------------------------

# the pump's sizes come from the tables, so size runs after make tables
size:
	$(PYTHON) -m coldstart.cli size designs/startup.toml

generate:
	$(PYTHON) -m coldstart.cli generate

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	$(PYTHON) -m coldstart.cli netlist $< $@

layout: build/gds/cp_stage1.gds

build/gds/cp_stage1.gds: coldstart/layout/cp_stage1.py designs/cp_stage1.toml
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $< -rd sizes=designs/cp_stage1.toml -rd out=$@

extract: build/kpex/cp_stage1.spice

$(KPEX):
	@test -n "$(PYTHON312)" || { echo "no Python 3.12 for klayout-pex"; exit 1; }
	$(PYTHON312) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install --quiet klayout-pex==0.6.12

# isolbox junctions kept, capacitance only (RC runs for hours on the MIM plates)
build/kpex/cp_stage1.spice: build/gds/cp_stage1.gds build/netlist/cp_stage1.spice | $(KPEX)
	rm -rf build/kpex/run
	$(KPEX) extract --pdk ihp-sg13g2 --gds build/gds/cp_stage1.gds \
	  --schematic build/netlist/cp_stage1.spice --cell cp_stage1 \
	  --2.5D --mode CC --threads 1 --out-dir build/kpex/run > build/kpex/run.log 2>&1 \
	  || { tail -20 build/kpex/run.log; exit 1; }
	$(PYTHON) -m coldstart.cli kpex build/kpex/run/cp_stage1__cp_stage1/cp_stage1_k25d_pex_netlist.spice $@ \
	  --ports "VIN VD1 CLK CLKB NWB VSS" --mim-from build/netlist/cp_stage1.spice

# the capacitor check fails the step when the table misses a one-capacitor transient by over 10%
tables:
	$(PYTHON) -m coldstart.cli gmid
	$(PYTHON) -m coldstart.cli capacitor
	$(PYTHON) -m coldstart.cli capacitor --check
	$(PYTHON) -m coldstart.cli capacitor --mim

# model misses are printed and listed in signoff/pending, which a test compares
proof:
	$(PYTHON) -m coldstart.cli proof --models
	$(PYTHON) -m coldstart.cli proof --pump
	$(PYTHON) -m coldstart.cli proof --knee --short

# The full knee sweep runs outside CI. Its points are committed, and a test
# reads them against the sized file and signoff/pending; proof runs the short form.
knee:
	$(PYTHON) -m coldstart.cli proof --knee --jobs 8
	mkdir -p tests/cases/knee/full
	cp build/proof/knee/points/full/*.txt tests/cases/knee/full/

knee-short:
	$(PYTHON) -m coldstart.cli proof --knee --short --jobs 4

tests:
	$(PYTHON) -m pytest -q tests

# signoff's fault builds call make with their steps in order, so they must not
# inherit the parallel jobs of make test, which ran generate before size
signoff:
	env -u MAKEFLAGS -u MFLAGS signoff run signoff/startup.toml
	env -u MAKEFLAGS -u MFLAGS signoff run signoff/chopper.toml

# signoff cannot simulate the isolbox junctions, so its stage rows are run
# again on the klayout-pex netlist that keeps them, and the pump's cold start,
# standby and EN step and the driver benches on the generator's netlists with
# every isolbox as the kit's device
crosscheck:
	$(PYTHON) -m coldstart.cli crosscheck --config signoff/startup.toml \
	  --benches stage stage_step --netlist build/kpex/cp_stage1.spice \
	  --values build/signoff/startup/spec/values.csv --pending signoff/pending \
	  --out build/crosscheck
	$(PYTHON) -m coldstart.cli crosscheck --config signoff/startup.toml \
	  --benches pump_rl500 pump_standby pump_enstep --netlist build/netlist/cp_dbb_isolbox.spice \
	  --values build/signoff/startup/spec/values.csv --pending signoff/pending \
	  --out build/crosscheck
	$(PYTHON) -m coldstart.cli crosscheck --config signoff/startup.toml \
	  --benches drv_rl500 drv_load2u \
	  --netlist build/netlist/cp_dbb_isolbox.spice build/netlist/clk_drv_isolbox.spice \
	  --values build/signoff/startup/spec/values.csv --pending signoff/pending \
	  --out build/crosscheck

timing:
	$(PYTHON) -m coldstart.cli timing build/signoff/startup/spec/stage tt ss_0c ff_70c
	$(PYTHON) -m coldstart.cli timing build/signoff/startup/spec/stage_step tt ss_0c ff_70c
	$(PYTHON) -m coldstart.cli timing build/crosscheck/isolbox_netlist/stage tt ss_0c ff_70c
	$(PYTHON) -m coldstart.cli timing build/crosscheck/isolbox_netlist/stage_step tt ss_0c ff_70c
	$(PYTHON) -m coldstart.cli timing build/signoff/startup/spec/pump_rl500 tt ss_0c ff_70c
	$(PYTHON) -m coldstart.cli timing build/signoff/startup/spec/pump_load2u tt ss_0c ff_70c
	$(PYTHON) -m coldstart.cli timing build/signoff/startup/spec/pump_load2u tt_swing_0.9 ss_0c_swing_0.9 ff_70c_swing_0.9
	$(PYTHON) -m coldstart.cli timing build/signoff/startup/spec/pump_rl100 tt ss_0c ff_70c
	$(PYTHON) -m coldstart.cli timing build/signoff/startup/spec/pump_enstep tt ss_0c ff_70c
	$(PYTHON) -m coldstart.cli timing build/crosscheck/isolbox_netlist/pump_rl500 tt ss_0c ff_70c
	$(PYTHON) -m coldstart.cli timing build/crosscheck/isolbox_netlist/pump_enstep tt ss_0c ff_70c
	$(PYTHON) -m coldstart.cli timing build/signoff/startup/spec/drv_rl500 tt ss_0c ff_70c
	$(PYTHON) -m coldstart.cli timing build/signoff/startup/spec/drv_load2u tt ss_0c ff_70c
	$(PYTHON) -m coldstart.cli timing build/signoff/startup/spec/drv_rl100 tt ss_0c ff_70c
	$(PYTHON) -m coldstart.cli timing build/crosscheck/isolbox_netlist/drv_rl500 tt ss_0c ff_70c
	$(PYTHON) -m coldstart.cli timing build/crosscheck/isolbox_netlist/drv_load2u tt ss_0c ff_70c

pending:
	@echo "open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending
