# namib-sense: designer targets. Every simulation goes through the project's sign-off tool (signoff sim).
CORNER ?= tt
TEMP   ?= 27
CONFIG := signoff/namib.toml
PYTHON ?= python3
RTL    := rtl/namib_ctrl.sv rtl/namib_aon.sv rtl/namib_core.sv rtl/namib_icg.sv

.PHONY: tb wake model iact ipd resolution ota1_pm sim test rtl-test pytest ctrl ctrl-check constants signoff layout pex

# the whole macro, controller co-simulated: one decision and one 162-cycle conversion
tb:
	signoff sim $(CONFIG) tb --corner $(CORNER) --at temp=$(TEMP)

wake iact ipd resolution ota1_pm:
	signoff sim $(CONFIG) $@ --corner $(CORNER) --at temp=$(TEMP)

# TEMP=a:b:c prints the model's error curve over a..c in steps of b
model:
	$(PYTHON) benches/model_curve.py --corner $(CORNER) --temp $(TEMP)

# any bench: make sim BENCH=core CORNER=ss TEMP=-40
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --at temp=$(TEMP)

# the controller: synthesis to sg13g2_stdcell and its transistor netlist (spice/namib_ctrl.sp, generated)
ctrl:
	yosys -q -c flow/synth.tcl > build/ctrl-synth.log 2>&1 || (tail -20 build/ctrl-synth.log; exit 1)
	$(PYTHON) flow/ctrl2spice.py
	cp build/ctrl/namib_ctrl.sp spice/namib_ctrl.sp

# the committed transistor netlist must be what the RTL synthesises to
ctrl-check:
	mkdir -p build
	yosys -q -c flow/synth.tcl > build/ctrl-synth.log 2>&1 || (tail -20 build/ctrl-synth.log; exit 1)
	$(PYTHON) flow/ctrl2spice.py
	diff -q build/ctrl/namib_ctrl.sp spice/namib_ctrl.sp

# decoder constants, fitted on the nominal typical model (writes model/namib/constants.json)
constants:
	$(PYTHON) model/fit_constants.py

rtl-test:
	mkdir -p build
	iverilog -g2012 -o build/tb_namib_ctrl.vvp tests/rtl/tb_namib_ctrl.sv $(RTL)
	vvp -n build/tb_namib_ctrl.vvp

pytest:
	$(PYTHON) -m pytest -q tests

# what .ci/run calls
test: pytest rtl-test ctrl-check signoff

signoff:
	signoff run $(CONFIG)

layout pex:
	@echo "make $@: the drawn core is not built yet (signoff/pending: namib:layout)"; exit 1
