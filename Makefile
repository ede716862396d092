# =============================================================================
# Makefile  designer targets of namib-sense
# =============================================================================
CORNER ?= tt
TEMP   ?= 27
CONFIG := signoff/namib.toml
PYTHON ?= python3

.PHONY: tb wake model iact ipd resolution ota1_pm sim test rtl-test pytest ctrl ctrl-check constants signoff layout pex

# ---- simulation --------------------------------------------------------------
# every simulation goes through signoff sim

# whole macro, controller co-simulated
tb:
	signoff sim $(CONFIG) tb --corner $(CORNER) --at temp=$(TEMP)

wake iact ipd resolution ota1_pm:
	signoff sim $(CONFIG) $@ --corner $(CORNER) --at temp=$(TEMP)

# the model's error curve: TEMP=start:stop:step, SAMPLES mismatch samples a temperature (40 if unset),
# runs in OUT (build/model_curve/CORNER if unset)
model: TEMP = -40:125:5
model:
	$(PYTHON) benches/model_curve.py --corner $(CORNER) --temp=$(TEMP) $(if $(SAMPLES),--samples $(SAMPLES)) \
	    $(if $(OUT),--out $(OUT))

# any bench: make sim BENCH=core CORNER=ss TEMP=-40
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --at temp=$(TEMP)

# ---- controller --------------------------------------------------------------
# synthesis to sg13g2_stdcell and the generated spice/namib_ctrl.sp
ctrl:
	yosys -q -c flow/synth.tcl > build/ctrl-synth.log 2>&1 || (tail -20 build/ctrl-synth.log; exit 1)
	$(PYTHON) flow/ctrl2spice.py
	cp build/ctrl/namib_ctrl.sp spice/namib_ctrl.sp

# committed netlist against the RTL
ctrl-check:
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
constants:
	$(PYTHON) model/fit_constants.py

# the ctrl_rtl bench outside signoff, failing on any failed check or unknown output
rtl-test:
	$(PYTHON) benches/ctrl_rtl.py --strict

pytest:
	$(PYTHON) -m pytest -q tests

# what .ci/run calls
test: pytest rtl-test ctrl-check layout signoff

# drawn core, then the whole macro
signoff:
	signoff run signoff/core.toml
	signoff run $(CONFIG)

# ---- drawn core --------------------------------------------------------------
# GDS from the klayout.db script, then the kit's two DRC decks on one thread
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRC_DECKS   := $(KIT_KLAYOUT)/tech/drc
LAYOUT_DIR  := build/layout

$(LAYOUT_DIR)/core.gds: layout/core.py
	mkdir -p $(LAYOUT_DIR)
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/core.py -rd out=$@

# Magic's netlist gives the npn13G2 no selft, so the schematic's selft = 0 is put back.
$(LAYOUT_DIR)/core_pex.spice: $(LAYOUT_DIR)/core.gds spice/core.sp layout/pex_selft.py
	signoff extract signoff/core.toml core -j 1 -D own_extraction= --to $(LAYOUT_DIR)/magic
	$(PYTHON) layout/pex_selft.py $(LAYOUT_DIR)/magic/core.spice $@

layout: $(LAYOUT_DIR)/core.gds $(LAYOUT_DIR)/core_pex.spice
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
