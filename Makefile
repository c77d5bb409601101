# ----------------------------------------------------------------------------
# Makefile -- builds the Revmac column views and runs its checks
# ----------------------------------------------------------------------------
PYTHON    ?= python3
STDCELL   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
BUILD     := build
CORNER    ?= tt_1p20V_27C
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))

.DELETE_ON_ERROR:
.PHONY: all setup kit cosim logic layout rules tables test signoff check column sim clean

all: kit setup cosim logic layout

# ---------------------------------------------------------------- kit and flow
kit:
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell" || { \
	    echo "PDK_ROOT must name the folder that holds the IHP SG13G2 kit (ihp-sg13g2);" \
	         "it is '$(PDK_ROOT)'" >&2; exit 1; }

flow-home:
	@test -f "$(FLOW_HOME)/Makefile" || { \
	    echo "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts;" \
	         "it is '$(FLOW_HOME)'" >&2; exit 1; }

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# ---------------------------------------------------------------- logic in ngspice
cosim: $(BUILD)/cosim/revmac_ctrl.vvp $(BUILD)/cosim/column_top.vvp \
       benches/cosim/revmac_ctrl_cosim.spice benches/cosim/column_top_cosim.spice

$(BUILD)/cosim/revmac_ctrl.vvp: rtl/revmac_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# the column bench's host and revmac_ctrl in one Icarus run
$(BUILD)/cosim/column_top.vvp: rtl/revmac_ctrl.sv benches/cosim/column_host.sv
	mkdir -p $(@D)
	iverilog -g2012 -s column_top -o $@ $^

benches/cosim/revmac_ctrl_cosim.spice benches/cosim/column_top_cosim.spice &: \
        benches/cosim/make_cosim.py revmac/ports.py
	$(PYTHON) $<

# ---------------------------------------------------------------- logic as kit cells
# The kit-cell benches run the control as the flow routes it, with its clock
# tree and the wire load of its SPEF, and the flow bench times that same run.
FLOW_RESULTS := $(BUILD)/flow/results
CORES        := $(shell nproc)

logic: $(BUILD)/logic/revmac_ctrl_cells.spice

$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef &: rtl/revmac_ctrl.sv \
        $(wildcard flow/*.mk flow/*.tcl flow/*.sdc flow/*.py) | kit flow-home
	$(PYTHON) flow/run.py build --cores $(CORES)

$(BUILD)/logic/revmac_ctrl_cells.spice: tools/routed_spice.py revmac/ports.py \
        $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef
	$(PYTHON) $< $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef \
	    $(STDCELL)/spice/sg13g2_stdcell.spice $@

# ---------------------------------------------------------------- array layout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DEVICES     := $(BUILD)/layout/devices

layout: $(BUILD)/layout/revmac_array.gds

$(DEVICES)/cmim_unit.gds: layout/kit_devices.py | kit
	$(KLAYOUT_ENV) klayout -zz -rd out=$(DEVICES) -r $<

$(BUILD)/layout/revmac_array.gds: layout/revmac_array.py $(DEVICES)/cmim_unit.gds
	$(PYTHON) $< --devices $(DEVICES) --out $@

rules: $(BUILD)/layout/revmac_array.gds
	$(PYTHON) layout/rules.py $< --cell revmac_array

# ---------------------------------------------------------------- sizing tables
tables:
	$(PYTHON) tools/gmid.py build

# ---------------------------------------------------------------- checks
test: all rules
	$(PYTHON) -m pytest -q

# every configuration runs, and the target fails if any of them failed
signoff: all flow-home
	@status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; \
	    signoff run $$config || status=1; done; exit $$status

check: test signoff

# signoff prints a bench's own lines when it ends, so the run's log is followed
column: all
	$(PYTHON) tools/follow.py $(BUILD)/column/spec/column/$(CORNER)/command.log \
	    signoff sim signoff/revmac.toml column --corner $(CORNER) --samples 0 --out $(BUILD)/column

sim: all
	signoff sim signoff/revmac.toml $(BENCH) --corner $(CORNER) --samples 0

# ---------------------------------------------------------------- crossings, outside CI
.PHONY: crossings

CROSSINGS       := ss_1p32V_m40C,ff_1p08V_85C,ff_1p08V_m40C,ss_1p08V_m40C_passive_bcs,ff_1p32V_85C_passive_wcs
CROSS_BENCHES   := transfer floating settling loopgain noise startup offset model column_b

crossings: cosim logic
	signoff sim crossings/revmac_crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) \
	    --samples 0 -j 3 --out $(BUILD)/crossings

# ---------------------------------------------------------------- flow
.PHONY: flow flow-home

flow: $(FLOW_RESULTS)/6_final.v
	$(PYTHON) flow/run.py

# ---------------------------------------------------------------- datasheet plots
# from the folders of the last sign-off run; the PNG files are committed
.PHONY: plots

plots: layout
	$(PYTHON) tools/plots.py $(BUILD)/signoff/revmac --out doc/plots

clean:
	rm -rf $(BUILD)
