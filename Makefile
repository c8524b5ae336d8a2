PYTHON ?= python3
YOSYS ?= yosys

.PHONY: all rtl layout pictures setup measure test clean

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS = comparator sampler

all: rtl layout

rtl: build/rtl/rutherm_cosim build/rtl/registers.json

build/rtl/rutherm_cosim: rtl/rutherm_ctrl.sv rtl/rutherm_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# register counts for the logic's energy and leakage estimate
build/rtl/registers.json: rtl/rutherm_ctrl.sv measure/logic.py
	mkdir -p build/rtl
	cd build/rtl && TMPDIR=/tmp $(YOSYS) -q -p "read_slang ../../rtl/rutherm_ctrl.sv; synth -top rutherm_ctrl; \
	  tee -q -o flops.txt select -count t:\$$_*DFF*; tee -q -a flops.txt select -count w:rdy %co:+[C] t:\$$_*DFF* %i"
	$(PYTHON) -m measure.logic build/rtl/flops.txt > $@.tmp && mv $@.tmp $@

# each script writes its cell's GDS into the folder it runs in
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	test -s $@

# the layout pictures in doc/ are made from the built GDS
pictures: $(LAYOUTS:%=doc/%.png)

doc/%.png: build/layout/%.gds layout/render.py
	$(PYTHON) layout/render.py $*

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

measure: setup rtl layout
	signoff sim signoff/rutherm.toml conversion --corner typical --samples 0

# every configuration in signoff/; a failed one does not stop the others
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: setup rtl layout
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
