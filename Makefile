PYTHON ?= python3
CORNERS := tt ss_cold ss_hot ff_hot
TABLES := $(foreach corner,$(CORNERS),build/gmid/nmos_$(corner).csv build/gmid/pmos_$(corner).csv)
CONTROLLER := build/ctrl/akeno_ctrl.spice
COSIM := build/ctrl/akeno_ctrl.vvp
MODEL := build/model/akeno.osdi
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
DRAWN := akeno_clamp akeno_mux akeno_amp akeno_bias akeno_ls
GDS := $(foreach cell,$(DRAWN),build/gds/$(cell).gds)
PLOTS := $(foreach cell,$(DRAWN),doc/plots/$(cell).png)
CONFIGS := akeno_clamp akeno_mux akeno_amp akeno_bias akeno_ls akeno

.PHONY: all views check signoff pending deps sizes gate-sim rules plots crossings model-records flow datasheet clean

all: views plots signoff datasheet

views: deps $(TABLES) $(CONTROLLER) $(COSIM) $(MODEL) sizes $(GDS)

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

$(TABLES) &: tools/gmid.py tools/spice.py signoff/akeno.limits.toml
	$(PYTHON) tools/gmid.py

build/ctrl/akeno_ctrl.v: rtl/akeno_ctrl.sv flow/synth.tcl
	yosys -q -c flow/synth.tcl

$(CONTROLLER): build/ctrl/akeno_ctrl.v tools/gate_spice.py
	$(PYTHON) tools/gate_spice.py

# Icarus prints 'sorry' for the ifnone paths of the kit's specify blocks and skips them
$(COSIM): benches/akeno_ctrl_cosim.v build/ctrl/akeno_ctrl.v
	iverilog -g2012 -o $@ -s akeno_ctrl_cosim $^ $(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v 2> $@.log \
		|| { cat $@.log; exit 1; }

$(MODEL): model/akeno.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

build/gds/%.gds: layout/%.py layout/pcells.py cells/%.spice build/.deps
	$(PYTHON) layout/$*.py

sizes: $(TABLES)
	mkdir -p build/size
	$(PYTHON) tools/size_amp.py > build/size/amp.txt
	cat build/size/amp.txt

gate-sim: build/ctrl/akeno_ctrl.v
	$(PYTHON) tools/ctrl_sim.py --netlist build/ctrl/akeno_ctrl.v

rules: $(GDS)
	$(PYTHON) layout/rules.py $(GDS)

plots: $(PLOTS)

doc/plots/%.png: build/gds/%.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

signoff: views
	status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

# tables and plots of doc/datasheet.rst from the last sign-off runs
datasheet:
	$(PYTHON) tools/plots.py
	$(PYTHON) tools/datasheet.py

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: views rules
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# outside CI: each block's shortest bench at the crossings of the ranges
crossings: views
	$(PYTHON) tools/crossings.py

# outside CI: the model's long records from the model cards of the last sign-off run of akeno.toml
model-records: views
	$(PYTHON) tools/model_records.py

# the controller's flow alone, as the ctrl_flow bench runs it
flow:
	$(PYTHON) flow/run.py
