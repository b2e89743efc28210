# =====================================================================
# Makefile  --  build, tests and sign-off of the Witsense macro
# =====================================================================

PYTHON         ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIG         := signoff/witsense.toml
PACKAGES       := numpy matplotlib pytest

# ---------------------------------------------------------------- build
.PHONY: all
all: build/witsense_trim.spice build/gmid/nmos_l0.5.csv build/layout/witsense_core.gds

build/witsense_trim.spice: rtl/witsense_trim.sv witsense/trim_netlist.py | deps
	$(PYTHON) -m witsense.trim_netlist --out $@

build/gmid/nmos_l0.5.csv: witsense/gmid.py witsense/spice.py | deps
	$(PYTHON) -m witsense.gmid

circuit/witsense_fbnet.spice: witsense/fbnet_netlist.py
	$(PYTHON) -m witsense.fbnet_netlist

circuit/witsense_thr_ref.spice: witsense/thr_ref_netlist.py
	$(PYTHON) -m witsense.thr_ref_netlist

# ---------------------------------------------------------------- Python packages
# pip runs only for a package that fails to import, so a machine that already has
# them all is left as it is. The layout script runs under its own interpreter,
# which must import klayout.db.
.PHONY: deps
deps:
	@missing=""; \
	for package in $(PACKAGES); do \
		$(PYTHON) -c "import $$package" 2>/dev/null || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
		echo "pip install$$missing"; \
		$(PYTHON) -m pip install -q --disable-pip-version-check $$missing; \
	fi
	@if ! $(KLAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null; then \
		echo "pip install klayout (for $(KLAYOUT_PYTHON))"; \
		$(KLAYOUT_PYTHON) -m pip install -q --disable-pip-version-check klayout; \
	fi

# ---------------------------------------------------------------- layout
CORE_CIRCUITS := circuit/witsense_ota.spice circuit/witsense_cmfb.spice circuit/witsense_core.spice

.PHONY: layout
layout: build/layout/witsense_core.gds

build/layout/witsense_core.gds: layout/witsense_core.py $(CORE_CIRCUITS) | deps
	$(KLAYOUT_PYTHON) layout/witsense_core.py --out $@ --png doc/witsense_core.png

# ---------------------------------------------------------------- main job
# Whole-circuit di/dt transient at typical, with the reconstructed rail current.
.PHONY: demo
demo: deps all
	$(PYTHON) -m witsense.demo --png doc/function_tt.png

# ---------------------------------------------------------------- tests
.PHONY: test
test: deps all
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- trim logic
# The bench runs in build/logic and the stock flow in build/flow. Sign-off runs
# both as benches of its own.
.PHONY: logic flow
logic: deps
	$(PYTHON) -m witsense.logic

flow:
	$(PYTHON) -m witsense.flow

# ---------------------------------------------------------------- crossings
# Outside CI. CROSSINGS_ARGS can narrow the runs, for example
# CROSSINGS_ARGS="--bench ac --corner ff_1v08_100c".
.PHONY: crossings
crossings: deps all
	$(PYTHON) -m witsense.crossings $(CROSSINGS_ARGS)

# ---------------------------------------------------------------- trim sweep
# Outside CI. The production trim on the model for K 0.55 to 0.80 at every corner,
# from the model_sweep bench's block runs on the extracted core.
.PHONY: trim-sweep
trim-sweep: deps all
	signoff sim $(CONFIG) model_sweep --corner tt,slow,slow_cold,fast -j 4 --out build/trim_sweep
	$(PYTHON) -m witsense.trim_sweep build/trim_sweep

# ---------------------------------------------------------------- throttle sweep
# Outside CI. The throttle loop on the model over the codes and the activity ratio,
# from block runs of the throttle path at tt.
.PHONY: throttle-sweep
throttle-sweep: deps
	$(PYTHON) -m witsense.throttle_bench blocks --corner tt --folder build/throttle_sweep
	$(PYTHON) -m witsense.throttle_sweep build/throttle_sweep/blocks/tt

# ---------------------------------------------------------------- datasheet
# Outside CI. Tables, plots and the README's results table from the last whole
# sign-off run, which must hold every row or list it in signoff/pending.
.PHONY: datasheet
datasheet: deps
	$(PYTHON) -m witsense.datasheet build/signoff/witsense

# ---------------------------------------------------------------- sign-off
.PHONY: signoff
signoff: all
	signoff run $(CONFIG)
	@echo "---- signoff/pending"
	@cat signoff/pending

.PHONY: clean
clean:
	rm -rf build
