CONFIG := signoff/elmis.toml
CORNER ?= tt
BENCHES := system elem8 pulse idd loop zout bias comp integ lshv

.PHONY: all rtl stimulus test test-logic test-cosim test-measure signoff pending clean $(BENCHES)

all: rtl stimulus

rtl: build/rtl/elmis_ctrl.vvp

build/rtl/elmis_ctrl.vvp: rtl/elmis_ctrl_cosim.sv rtl/elmis_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -s elmis_ctrl_cosim -o $@ rtl/elmis_ctrl_cosim.sv rtl/elmis_ctrl.sv

stimulus: tb/system_stim.inc

tb/system_stim.inc: tb/system_stim.tcl
	tclsh tb/system_stim.tcl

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

pending:
	@cat signoff/pending

clean:
	rm -rf build
