CONFIG := signoff/elmis.toml
CORNER ?= tt
BENCHES := system elem8 pulse idd loop zout agree logic flow bias comp integ lshv

# every Icarus compile of elmis_ctrl; the kit's functional model stands for its clock gate
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
RTL_SOURCES := rtl/elmis_ctrl.sv
RTL_FLAGS := -g2012 -DFUNCTIONAL -DUNIT_DELAY= -l $(KIT_VERILOG)/primitives.v -l $(KIT_VERILOG)/sky130_fd_sc_hd.v
MODEL_SOURCES := model/elmis_model.sv
LOGIC_INCLUDES := tests/logic/shared_cases.svh tests/logic/reference_search.svh

.PHONY: all rtl stimulus layout layout-png crossings test test-logic test-cosim test-measure test-model test-flow test-idd netlist logic-bench idd-bench model signoff plots pending clean $(BENCHES)

all: rtl stimulus layout model logic-bench netlist idd-bench

rtl: build/rtl/elmis_ctrl.vvp

build/rtl/elmis_ctrl.vvp: rtl/elmis_ctrl_cosim.sv $(RTL_SOURCES)
	mkdir -p build/rtl
	iverilog $(RTL_FLAGS) -s elmis_ctrl_cosim -o $@ rtl/elmis_ctrl_cosim.sv $(RTL_SOURCES)

# what the logic bench runs
logic-bench: build/logic/logic_tb.vvp build/logic/reset_tb.vvp

build/logic/logic_tb.vvp: tb/logic_tb.sv $(LOGIC_INCLUDES) $(MODEL_SOURCES) $(RTL_SOURCES)
	mkdir -p build/logic
	iverilog $(RTL_FLAGS) -Wall -I tests/logic -s logic_tb -o $@ tb/logic_tb.sv $(MODEL_SOURCES) $(RTL_SOURCES)

build/logic/reset_tb.vvp: tb/reset_tb.sv $(RTL_SOURCES)
	mkdir -p build/logic
	iverilog $(RTL_FLAGS) -Wall -s reset_tb -o $@ tb/reset_tb.sv $(RTL_SOURCES)

build/rtl/elmis_ctrl_tb.vvp: tests/logic/elmis_ctrl_tb.sv $(LOGIC_INCLUDES) $(RTL_SOURCES)
	mkdir -p build/rtl
	iverilog $(RTL_FLAGS) -Wall -I tests/logic -s elmis_ctrl_tb -o $@ tests/logic/elmis_ctrl_tb.sv $(RTL_SOURCES)

# the real-number model's testbench, which the model and agree benches run
model: build/model/elmis_model_tb.vvp

build/model/elmis_model_tb.vvp: model/elmis_model_tb.sv $(MODEL_SOURCES) $(RTL_SOURCES)
	mkdir -p build/model
	iverilog $(RTL_FLAGS) -Wall -s elmis_model_tb -o $@ model/elmis_model_tb.sv $(MODEL_SOURCES) $(RTL_SOURCES)

stimulus: tb/system_stim.inc

# the stock flow's synthesis of elmis_ctrl as kit cells in SPICE
netlist: build/flow/elmis_ctrl.spice

build/flow/elmis_ctrl.spice: $(RTL_SOURCES) flow/netlist.tcl flow/orfs.tcl flow/elmis_ctrl/config.mk flow/elmis_ctrl/constraint.sdc
	tclsh flow/netlist.tcl $@

# the idd bench's gate-level idle run, on the same synthesis
idd-bench: build/idd/idle_tb.vvp

build/idd/idle_tb.vvp: tb/idd_idle_tb.sv build/flow/elmis_ctrl.spice
	mkdir -p build/idd
	iverilog $(RTL_FLAGS) -s idd_idle_tb -o $@ tb/idd_idle_tb.sv build/flow/synth/results/sky130hd/elmis_ctrl/base/1_2_yosys.v

tb/system_stim.inc: tb/system_stim.tcl
	tclsh tb/system_stim.tcl

# drawn blocks, one Magic script each
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := elmis_dac elmis_sink

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	test -s $@

layout-png: $(DRAWN:%=doc/%.png)

$(DRAWN:%=doc/%.png): doc/%.png: build/layout/%.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

test: test-logic test-cosim test-measure test-model test-flow test-idd

test-logic: build/rtl/elmis_ctrl_tb.vvp
	sh tests/logic/run.sh

test-cosim: rtl
	sh tests/cosim/run.sh

test-measure:
	sh tests/measure/run.sh

test-model: model build/model/model_check_tb.vvp
	tclsh tests/model/run.tcl

test-flow:
	tclsh tests/flow/figures.tcl

test-idd:
	tclsh tests/idd/run.tcl

build/model/model_check_tb.vvp: tests/model/model_check_tb.sv $(MODEL_SOURCES) $(RTL_SOURCES)
	mkdir -p build/model
	iverilog $(RTL_FLAGS) -Wall -s model_check_tb -o $@ tests/model/model_check_tb.sv $(MODEL_SOURCES) $(RTL_SOURCES)

# one bench at one corner, for example: make system CORNER=ss_cold
$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

# block benches once at each supply and passive crossing, outside CI
CROSSING_BENCHES := bias comp integ lshv loop zout pulse idd
CROSSING_CORNERS = $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' tb/crossings.toml | paste -s -d, -)

crossings:
	rm -rf build/crossings
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim tb/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 -j 2 \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1; \
	  echo "$$bench: signoff exit $$?"; \
	done
	tclsh tb/crossings.tcl

# datasheet plots from the run folders of the last signoff run
plots:
	tclsh doc/plots.tcl build/signoff/elmis doc/plots

pending:
	@cat signoff/pending

clean:
	rm -rf build
