# ============================================================================
# Makefile  --  build, tests and sign-off of the Witsense macro
# ============================================================================

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIG  := signoff/witsense.toml

# ---------------------------------------------------------------- build
.PHONY: all
all: build/witsense_trim.spice build/gmid/nmos_l0.5.csv build/layout/witsense_core.gds

build/witsense_trim.spice: rtl/witsense_trim.sv witsense/trim_netlist.py
	$(PYTHON) -m witsense.trim_netlist --out $@

build/gmid/nmos_l0.5.csv: witsense/gmid.py witsense/spice.py
	$(PYTHON) -m witsense.gmid

circuit/witsense_fbnet.spice: witsense/fbnet_netlist.py
	$(PYTHON) -m witsense.fbnet_netlist

# ---------------------------------------------------------------- layout
CORE_CIRCUITS := circuit/witsense_ota.spice circuit/witsense_cmfb.spice circuit/witsense_core.spice

.PHONY: layout
layout: build/layout/witsense_core.gds

build/layout/witsense_core.gds: layout/witsense_core.py $(CORE_CIRCUITS)
	$(KLAYOUT_PYTHON) layout/witsense_core.py --out $@ --png doc/witsense_core.png

# ---------------------------------------------------------------- main job
# Whole-circuit di/dt transient at typical, with the reconstructed rail current.
.PHONY: demo
demo: all
	$(PYTHON) -m witsense.demo --png doc/function_tt.png

# ---------------------------------------------------------------- tests
.PHONY: test
test: all
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- sign-off
.PHONY: signoff
signoff: all
	signoff run $(CONFIG)
	@echo "---- signoff/pending"
	@cat signoff/pending

.PHONY: clean
clean:
	rm -rf build
