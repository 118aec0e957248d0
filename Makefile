CONFIG := signoff/elmis.toml
CORNER ?= tt
BENCHES := system elem8 pulse idd loop zout bias comp integ lshv

.PHONY: all rtl stimulus layout layout-png crossings test test-logic test-cosim test-measure signoff pending clean $(BENCHES)

all: rtl stimulus layout

rtl: build/rtl/elmis_ctrl.vvp

build/rtl/elmis_ctrl.vvp: rtl/elmis_ctrl_cosim.sv rtl/elmis_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -s elmis_ctrl_cosim -o $@ rtl/elmis_ctrl_cosim.sv rtl/elmis_ctrl.sv

stimulus: tb/system_stim.inc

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

test: test-logic test-cosim test-measure

test-logic:
	sh tests/logic/run.sh

test-cosim: rtl
	sh tests/cosim/run.sh

test-measure:
	sh tests/measure/run.sh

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

pending:
	@cat signoff/pending

clean:
	rm -rf build
