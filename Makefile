# athmr-afe build, demonstration and tests

PYTHON ?= python3
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
export TMPDIR := /tmp

.PHONY: all build gmid sequencer demo test unit signoff clean

all: build

build: gmid sequencer

# gm/ID tables for sizing
gmid: build/gmid/.done

build/gmid/.done: tools/gmid.py tools/kit.py
	$(PYTHON) tools/gmid.py --out build/gmid --jobs 8 --plot build/gmid/gmid.png
	touch $@

# Sequencer as sky130_fd_sc_hd transistors
sequencer: build/seq/afe_sequencer.spice

build/seq/afe_sequencer.v: rtl/afe_sequencer.sv Makefile
	mkdir -p build/seq
	yosys -q -l build/seq/synth.log -p "read_slang rtl/afe_sequencer.sv; synth -flatten -top afe_sequencer; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY) -dont_use sky130_fd_sc_hd__lpflow_*; \
	  opt_clean; stat -liberty $(LIBERTY); write_verilog -noattr -noexpr $@"

build/seq/afe_sequencer.spice: build/seq/afe_sequencer.v tools/seq2spice.py
	$(PYTHON) tools/seq2spice.py $< $@

# Main job: wake-up and tone read at tt, with plots
demo: build
	$(PYTHON) tools/demo.py --corner tt --out build/demo

# Project tests, then the whole sign-off
test: build unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
