# =============================================================================
# Makefile  designer targets of namib-sense
# =============================================================================
CORNER ?= tt
TEMP   ?= 27
CONFIG := signoff/namib.toml

# ---- python environment ------------------------------------------------------
# The project's venv comes first on the PATH of every recipe, so that signoff sim hands it to the
# command benches too.
VENV   := build/venv
PY_ENV := $(VENV)/.installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON ?= python3

$(PY_ENV): requirements.txt
	/usr/bin/python3 -m venv $(VENV) || { echo "make: no venv (Debian: apt-get install python3-venv)"; exit 1; }
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

.PHONY: tb wake model iact ipd resolution ota1_pm sim test rtl-test pytest ctrl ctrl-check constants signoff layout pex venv

venv: $(PY_ENV)

# ---- simulation --------------------------------------------------------------
# Every simulation goes through signoff sim. The benches that list the core simulate its extraction,
# so they wait for the drawn core (CORE_VIEWS, below).

# whole macro, controller co-simulated
tb: $(PY_ENV) core-views
	signoff sim $(CONFIG) tb --corner $(CORNER) --at temp=$(TEMP)

wake iact ipd resolution ota1_pm: $(PY_ENV) core-views
	signoff sim $(CONFIG) $@ --corner $(CORNER) --at temp=$(TEMP)

# the model's error curve: TEMP=start:stop:step, SAMPLES mismatch samples a temperature (40 if unset),
# runs in OUT (build/model_curve/CORNER if unset)
model: TEMP = -40:125:5
model: $(PY_ENV) core-views
	$(PYTHON) benches/model_curve.py --corner $(CORNER) --temp=$(TEMP) $(if $(SAMPLES),--samples $(SAMPLES)) \
	    $(if $(OUT),--out $(OUT))

# any bench: make sim BENCH=core CORNER=ss TEMP=-40
sim: $(PY_ENV) core-views
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --at temp=$(TEMP)

# ---- controller --------------------------------------------------------------
# synthesis to sg13g2_stdcell and the generated spice/namib_ctrl.sp
ctrl: $(PY_ENV)
	yosys -q -c flow/synth.tcl > build/ctrl-synth.log 2>&1 || (tail -20 build/ctrl-synth.log; exit 1)
	$(PYTHON) flow/ctrl2spice.py
	cp build/ctrl/namib_ctrl.sp spice/namib_ctrl.sp

# committed netlist against the RTL
ctrl-check: $(PY_ENV)
	mkdir -p build
	yosys -q -c flow/synth.tcl > build/ctrl-synth.log 2>&1 || (tail -20 build/ctrl-synth.log; exit 1)
	$(PYTHON) flow/ctrl2spice.py
	diff -q build/ctrl/namib_ctrl.sp spice/namib_ctrl.sp

# place and route in the kit's ORFS flow (build/flow)
.PHONY: flow
flow:
	flow/orfs.sh build/flow

# ---- model and tests ---------------------------------------------------------
# decoder constants, written to model/namib/constants.json
constants: $(PY_ENV) core-views
	$(PYTHON) model/fit_constants.py

# the ctrl_rtl bench outside signoff, failing on any failed check or unknown output
rtl-test: $(PY_ENV)
	$(PYTHON) benches/ctrl_rtl.py --strict

pytest: $(PY_ENV)
	$(PYTHON) -m pytest -q tests

# what .ci/run calls
test: pytest rtl-test ctrl-check layout signoff

# drawn core, then the whole macro
signoff: $(PY_ENV) layout
	signoff run signoff/core.toml
	signoff run $(CONFIG)

# ---- drawn core --------------------------------------------------------------
# GDS from the klayout.db script, then the kit's two DRC decks on one thread
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRC_DECKS   := $(KIT_KLAYOUT)/tech/drc
LAYOUT_DIR  := build/layout

CORE_VIEWS  := $(LAYOUT_DIR)/core.gds $(LAYOUT_DIR)/core_pex.spice

.PHONY: core-views
core-views: $(CORE_VIEWS)

$(LAYOUT_DIR)/core.gds: layout/core.py
	mkdir -p $(LAYOUT_DIR)
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/core.py -rd out=$@

# Magic's netlist gives the npn13G2 no selft, so the schematic's selft = 0 is put back.
$(LAYOUT_DIR)/core_pex.spice: $(LAYOUT_DIR)/core.gds spice/core.sp layout/pex_selft.py $(PY_ENV)
	signoff extract signoff/core.toml core -j 1 -D own_extraction= --to $(LAYOUT_DIR)/magic
	$(PYTHON) layout/pex_selft.py $(LAYOUT_DIR)/magic/core.spice $@

layout: $(CORE_VIEWS)
	rm -f $(LAYOUT_DIR)/drc_main.lyrdb $(LAYOUT_DIR)/drc_extra.lyrdb
	klayout -b -r $(DRC_DECKS)/ihp-sg13g2.drc -rd input=$(CURDIR)/$< -rd topcell=core \
	    -rd report=$(CURDIR)/$(LAYOUT_DIR)/drc_main.lyrdb -rd log=$(CURDIR)/$(LAYOUT_DIR)/drc_main.log \
	    -rd run_mode=flat -rd thr=1 -rd no_recommended=false > $(LAYOUT_DIR)/drc_main.out 2>&1
	klayout -b -r $(DRC_DECKS)/rule_decks/sg13g2_maximal.drc -rd input=$(CURDIR)/$< -rd topcell=core \
	    -rd report=$(CURDIR)/$(LAYOUT_DIR)/drc_extra.lyrdb -rd log=$(CURDIR)/$(LAYOUT_DIR)/drc_extra.log \
	    -rd run_mode=flat -rd thr=1 > $(LAYOUT_DIR)/drc_extra.out 2>&1
	$(PYTHON) layout/drc_count.py $(LAYOUT_DIR)/drc_main.lyrdb $(LAYOUT_DIR)/drc_extra.lyrdb

# tb and model on the extracted core, named by the extracted key in $(CONFIG)
pex: layout
	@grep -q '^extracted *= *"$(LAYOUT_DIR)/core_pex.spice"' $(CONFIG) || \
	    { echo "make pex: $(CONFIG) gives the core no extracted netlist, so the schematic would be simulated"; exit 1; }
	signoff sim $(CONFIG) tb --corner $(CORNER) --at temp=$(TEMP)
	signoff sim $(CONFIG) model --corner $(CORNER) --at temp=$(TEMP)
