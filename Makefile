PYTHON ?= python3
YOSYS ?= yosys

.PHONY: all rtl setup measure test clean

all: rtl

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

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

measure: setup rtl
	signoff sim signoff/rutherm.toml conversion --corner typical --samples 0

test: setup rtl
	$(PYTHON) -m pytest -q tests
	signoff run signoff/rutherm.toml

clean:
	rm -rf build
