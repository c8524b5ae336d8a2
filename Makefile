PYTHON ?= python3
YOSYS ?= yosys

.PHONY: all rtl layout flow pictures plots setup measure test clean

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS = comparator sampler cdac

all: rtl layout

rtl: build/rtl/rutherm_cosim build/rtl/rutherm_ctrl_mapped.v

build/rtl/rutherm_cosim: rtl/rutherm_ctrl.sv rtl/rutherm_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# the logic mapped to sky130_fd_sc_hd at typical with the kit clock gates, for the checks of its mapped registers
LIBERTY_TYPICAL = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

build/rtl/rutherm_ctrl_mapped.v: rtl/rutherm_ctrl.sv
	mkdir -p build/rtl
	cd build/rtl && TMPDIR=/tmp $(YOSYS) -q -p "read_liberty -lib $(LIBERTY_TYPICAL); \
	  read_slang -D RUTHERM_KIT_CLOCK_GATE ../../rtl/rutherm_ctrl.sv; synth -top rutherm_ctrl; dfflibmap -liberty $(LIBERTY_TYPICAL); \
	  abc -liberty $(LIBERTY_TYPICAL) -dont_use *lpflow* -dont_use *probe*; opt_clean; \
	  write_verilog -noattr rutherm_ctrl_mapped.v.tmp"
	mv $@.tmp $@

# the logic through the OpenROAD flow into build/flow: the routed netlist and SPEF that the flow, conversion and
# sleep benches read; a changed source routes it again from the start
FLOW_SOURCES = rtl/rutherm_ctrl.sv flow/config.mk flow/constraint.sdc flow/cts.tcl flow/run.sh

flow: build/flow/sources.sha256

build/flow/sources.sha256: $(FLOW_SOURCES)
	rm -rf build/flow
	mkdir -p build/flow
	flow/run.sh build/flow > build/flow/flow.log 2>&1 || { tail -30 build/flow/flow.log; exit 1; }
	test -s $@

# each script writes its cell's GDS into the folder it runs in
layout: $(LAYOUTS:%=build/layout/%.gds) build/layout/cdac.spice

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	test -s $@

# the DAC's extraction with its parallel units merged, which the whole-circuit benches simulate (extracted key of
# signoff/rutherm.toml); signoff matches it against the schematic and Magic's capacitance
build/layout/cdac.spice: build/layout/cdac.gds layout/merge_units.py
	rm -rf build/layout/magic
	signoff extract signoff/cdac.toml cdac --to build/layout/magic > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	$(PYTHON) layout/merge_units.py build/layout/magic/cdac.spice $@

# the layout pictures in doc/ are made from the built GDS
pictures: $(LAYOUTS:%=doc/%.png)

$(LAYOUTS:%=doc/%.png): doc/%.png: build/layout/%.gds layout/render.py
	$(PYTHON) layout/render.py $*

# the datasheet's curves in doc/ are made from the records of the last signoff run of signoff/rutherm.toml
plots: setup
	$(PYTHON) doc/records.py

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

measure: setup rtl layout flow
	signoff sim signoff/rutherm.toml conversion --corner typical --samples 0

# every configuration in signoff/; a failed one does not stop the others
# four simulations at a time: with eight at once each whole-circuit run took about 1.6 times the CPU time
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_JOBS ?= 4

test: setup rtl layout flow
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; \
	  echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
