PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RTL := $(wildcard rtl/*.sv)
# the kit, expanded only by the recipes that read it: an unset or wrong PDK_ROOT stops them
KIT = $(if $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.ref),$(PDK_ROOT)/ihp-sg13g2,$(error PDK_ROOT is '$(PDK_ROOT)', which holds no ihp-sg13g2: set it to the folder that holds the kit))
STDCELL = $(KIT)/libs.ref/sg13g2_stdcell
# the stock flow's synthesis corner; leakage comes from the cells' SPICE netlists, never from Liberty
GATE_LIBERTY = $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all setup rtl gates layout plots curves gmid sim flow lines power_check test unit signoff pending crossings clean

all: rtl gates layout

rtl: build/rtl/hibsar_cosim.vvp build/rtl/hibsar_cosim_near.vvp

build/rtl/hibsar_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s hibsar_cosim $(RTL)

# staircase agreement: preset 8 codes above mid-scale, P side only
build/rtl/hibsar_cosim_near.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s hibsar_cosim -Phibsar_cosim.PRESET_N=6\'b000000 $(RTL)

# gate netlist of the controller on sg13g2_stdcell, simulated by the convert bench in power-down
gates: build/gates/hibsar_ctrl.sp

build/gates/hibsar_ctrl.v: $(filter-out rtl/hibsar_cosim.sv,$(RTL)) flow/gate_synthesis.tcl
	mkdir -p build/gates
	LIBERTY=$(GATE_LIBERTY) NETLIST=$@ SOURCES="$(filter-out rtl/hibsar_cosim.sv,$(RTL))" \
		yosys -q -l build/gates/synthesis.log -c flow/gate_synthesis.tcl

build/gates/hibsar_ctrl.sp: build/gates/hibsar_ctrl.v hibsar/gates.py
	$(PYTHON) -m hibsar.gates $< --cells $(STDCELL)/spice/sg13g2_stdcell.spice --liberty $(GATE_LIBERTY) --out $@

layout: build/gds/cdac.gds

build/gds/cdac.gds: layout/cdac.py
	$(PYTHON) layout/cdac.py --out $@

# committed pictures: the layout in the kit's layer colours, and the datasheet's curves from the runs
# that the last 'make signoff' left in build/signoff/hibsar
PLOT_RUNS ?= build/signoff/hibsar

plots: doc/cdac_layout.png curves

doc/cdac_layout.png: build/gds/cdac.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

curves:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir matplotlib==3.9.2
	$(PYTHON) -m hibsar.plots $(PLOT_RUNS) doc

gmid:
	$(PYTHON) -m hibsar.gmid --corner tt
	$(PYTHON) -m hibsar.gmid --corner slow --temp -20
	$(PYTHON) -m hibsar.gmid --corner fast --temp 85

sim: setup rtl gates layout
	$(SIGNOFF) sim signoff/hibsar.toml convert --corner tt

# the controller's stock flow outside the sign-off
flow:
	flow/run.sh build/flow

# the controller's line table from the last 'make flow', committed with it
lines:
	$(PYTHON) -m hibsar.drive build/flow

# the controller's power in conversion from a transistor transient of its routed netlist, against OpenSTA's for the
# same frames, outside CI: the transient from reset takes ngspice hours on one thread
POWER_FLOW ?= build/flow
POWER_FRAMES ?= 2

power_check:
	$(PYTHON) -m hibsar.power_check $(POWER_FLOW) --frames $(POWER_FRAMES) --out build/power_check

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir pytest==8.3.4 numpy==2.4.6 gdstk==1.0.2

unit: setup rtl gates layout
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: rtl gates layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# the pending list is printed whatever the verdict
test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=1; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := fast_hot_low slow_hot_low slow_best_passives fast_worst_passives
CROSSING_BENCHES := sampler_settle top_leak dac_settle bridge offset tsg
CROSSING_LOGS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).log))

crossings: $(CROSSING_LOGS)
	$(PYTHON) -m hibsar.crossings --out doc/crossings.rst $(shell git rev-parse --short HEAD) build/crossings $(CROSSINGS)

# a failed run is recorded in its log and in the table, so the other runs go on
build/crossings/%.log: $(wildcard circuits/*.sp benches/*.sp) signoff/crossings/hibsar.toml build/gds/cdac.gds
	mkdir -p $(@D)
	$(SIGNOFF) sim signoff/crossings/hibsar.toml $(basename $(notdir $@)) --corner $(notdir $(@D)) --samples 0 \
		--out $(basename $@) > $@.part 2>&1; echo "exit status $$?" >> $@.part; mv $@.part $@
