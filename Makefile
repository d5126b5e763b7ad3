# athmr-afe build, demonstration and tests

# The project's own Python environment comes first on PATH, for the recipes and for the plain python3 of the
# benches that signoff runs
VENV := $(CURDIR)/build/venv
HOST_PYTHON ?= python3
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)

GMID_JOBS ?= 8
COMMIT = $(or $(shell git describe --always --dirty --exclude '*' 2>/dev/null),$(error git cannot name the commit of this tree))
export TMPDIR := /tmp

.PHONY: all deps kit flow-home build gmid gmid-plot sequencer extracted layout plots curves records powerup demo read-plot flow-plot \
  test unit signoff crossings clean

all: build

build: deps gmid sequencer layout extracted

# Python packages of requirements.txt in the environment under build/, made again for each change of the list
deps: $(VENV)/.deps

$(VENV)/.deps: requirements.txt
	rm -rf $(VENV)
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Kit and flow locations, which the machine gives and no file here holds
kit:
	@test -n "$$PDK_ROOT" || { echo "make: PDK_ROOT is not set; point it at the folder that holds sky130A" >&2; exit 1; }
	@test -d "$$PDK_ROOT/sky130A" || { echo "make: no sky130A under PDK_ROOT ($$PDK_ROOT)" >&2; exit 1; }

flow-home:
	@test -n "$$FLOW_HOME" || { echo "make: FLOW_HOME is not set; point it at the OpenROAD flow scripts' flow folder" >&2; exit 1; }
	@test -f "$$FLOW_HOME/Makefile" || { echo "make: no Makefile under FLOW_HOME ($$FLOW_HOME)" >&2; exit 1; }

# gm/ID tables for sizing, named by the commit that swept them
gmid: build/gmid/.done

build/gmid/.done: tools/gmid.py tools/kit.py | deps kit
	$(PYTHON) tools/gmid.py --out build/gmid --jobs $(GMID_JOBS)
	echo "$(COMMIT)" > $@

# gm/ID plot of the tables at tt, in doc/plots
gmid-plot: doc/plots/gmid.png

doc/plots/gmid.png: build/gmid/.done
	$(PYTHON) tools/gmid.py --out build/gmid --plot-only --plot $@ --source "tables at $$(cat build/gmid/.done)"

# Sequencer routed by the flow on two cores: its netlist with tap and fill cells, its GDS with every port
# labelled on metal, and its transistors as kit cells for LVS and the chip's simulations
SEQ = build/seq
SEQ_PORTS = clk en bgood preset fast mid settle ready

sequencer: $(SEQ)/afe_sequencer.spice $(SEQ)/afe_sequencer.gds

$(SEQ)/.flow: rtl/afe_sequencer.sv flow/config.mk flow/afe_sequencer.sdc flow/run.py | deps kit flow-home
	rm -f $@
	$(PYTHON) flow/run.py --work $(CURDIR)/$(SEQ)/flow --export $(SEQ)
	echo "$(COMMIT)" > $@

$(SEQ)/afe_sequencer.gds: $(SEQ)/.flow flow/label_gds.py
	$(PYTHON) flow/label_gds.py $(SEQ)/afe_sequencer_routed.gds $@ --ports "vdd vss $(SEQ_PORTS)"

$(SEQ)/afe_sequencer.spice: $(SEQ)/.flow tools/seq2spice.py | kit
	$(PYTHON) tools/seq2spice.py $(SEQ)/afe_sequencer.v $@ --ports "$(SEQ_PORTS)"

# Sequencer as extracted from its routed layout, capacitance only, for the decks that run outside signoff
extracted: build/extracted/afe_sequencer.spice

build/extracted/afe_sequencer.spice: $(SEQ)/afe_sequencer.gds $(SEQ)/afe_sequencer.spice signoff/afe_sequencer.toml
	signoff extract signoff/afe_sequencer.toml afe_sequencer

# Drawn blocks, and the layout plots in doc/plots
layout: build/layout/afe_lna.gds build/layout/afe_servo_ota.gds $(SEQ)/afe_sequencer.gds

build/layout/afe_lna.gds: layout/afe_lna.py layout/sky130.py | deps
	$(PYTHON) layout/afe_lna.py $@

build/layout/afe_servo_ota.gds: layout/afe_servo_ota.py layout/sky130.py | deps
	$(PYTHON) layout/afe_servo_ota.py $@

plots: doc/plots/afe_lna_layout.png doc/plots/afe_servo_ota_layout.png

doc/plots/afe_lna_layout.png: build/layout/afe_lna.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

doc/plots/afe_servo_ota_layout.png: build/layout/afe_servo_ota.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

# Datasheet curves of the chain with the drawn blocks extracted, from signoff sim runs
CURVES := build/curves
SOURCE = extracted LNA, servo OTA and sequencer, signoff sim at $(COMMIT)

curves: build
	rm -rf $(CURVES)
	signoff sim signoff/afe.toml ac --out $(CURVES)/ac
	signoff sim signoff/afe.toml psrr --samples 0 --out $(CURVES)/psrr
	signoff sim signoff/afe.toml noise --out $(CURVES)/noise
	signoff sim signoff/afe.toml wake --corner tt --samples 0 --out $(CURVES)/wake
	$(PYTHON) tools/curves.py bode $(CURVES)/ac/spec/ac --picture doc/plots/gain_phase.png \
	  --title "Gain and phase, bench/ac.spice, $(SOURCE)"
	$(PYTHON) tools/curves.py psrr $(CURVES)/psrr/spec/psrr --picture doc/plots/psrr.png \
	  --title "PSRR, bench/psrr.spice, $(SOURCE)"
	$(PYTHON) tools/curves.py noise $(CURVES)/noise/spec/noise/tt/noise.dat --picture doc/plots/noise_tt.png \
	  --title "Input-referred noise at tt, bench/noise.spice, $(SOURCE)"
	$(PYTHON) tools/curves.py step discharged=$(CURVES)/wake/spec/wake/tt_servo_start_0 \
	  "opposite rail=$(CURVES)/wake/spec/wake/tt_servo_start_1" --picture doc/plots/slow_step_tt.png \
	  --title "Step into slow mode at tt, bench/wake.spice, $(SOURCE)"
	$(PYTHON) tools/plot_wake.py $(CURVES)/wake/spec/wake/tt_servo_start_0/wake.dat doc/plots/wake_tt.png \
	  --title "Wake-up at tt, servo capacitor discharged, bench/wake.spice, $(SOURCE)"
	$(PYTHON) tools/plot_wake.py $(CURVES)/wake/spec/wake/tt_servo_start_1/wake.dat doc/plots/wake_tt_opposite_rail.png \
	  --title "Wake-up at tt, servo capacitor at the opposite rail, bench/wake.spice, $(SOURCE)"

# Tone read of make demo in doc/plots (schematic), and the routed sequencer
read-plot: demo
	cp build/demo/read.png doc/plots/read_tt.png

flow-plot: deps kit flow-home
	$(PYTHON) flow/run.py --plot

# Model records at every corner (gain and phase, noise, offset, SNR), with the model's parameters
# from the model bench's block simulations
records: build
	rm -rf build/records
	signoff sim signoff/afe.toml model --out build/records
	$(PYTHON) model/records.py build/records/spec/model --out doc/records --picture doc/plots/model_records.png \
	  --source "$(SOURCE)"

# Power-up on rail ramps of 100 us and 1 ms with en tied to the rail, at every corner, written to
# doc/records/powerup_ramps.csv with the commit that ran it, failures too. The sign-off runs the 10 us
# ramp; a 1 ms run takes about an hour of CPU time.
POWERUP_JOBS ?= 6

powerup: build
	rm -rf build/powerup
	status=0; signoff sim signoff/afe.toml ramp --samples 0 --at t_ramp=1e-4,1e-3 -j $(POWERUP_JOBS) --out build/powerup || status=$$?; \
	{ echo "# make powerup: signoff sim signoff/afe.toml ramp --at t_ramp=1e-4,1e-3, $(SOURCE), exit status $$status"; \
	  cat build/powerup/spec/values.csv; } > doc/records/powerup_ramps.csv; exit $$status

# Main job: wake-up and tone read at tt, with plots
demo: build
	$(PYTHON) tools/demo.py --corner tt --out build/demo

# Crossed corners of process, supply, temperature and passives, written to doc/crossings.csv
# (CROSSINGS_ARGS="--skip-wake" leaves out the 24 wake runs, "--jobs 8" uses more cores)
crossings: deps kit extracted
	$(PYTHON) tools/crossings.py $(CROSSINGS_ARGS)

# Project tests, then the whole sign-off
test: build unit signoff

unit: deps kit
	$(PYTHON) -m pytest -q tests

# The drawn blocks' configurations take a few minutes each on one core, so they run beside the front end's,
# which keeps every core busy only until its last long runs; each log is printed when all have ended
SIGNOFF_LOGS := build/signoff-logs

signoff: deps kit flow-home
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$' | grep -v '^signoff/afe\.toml$$'); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.status ) & \
	done; \
	echo "signoff run signoff/afe.toml"; signoff run signoff/afe.toml; echo $$? > $(SIGNOFF_LOGS)/afe.status; \
	wait; status=0; \
	for log in $(SIGNOFF_LOGS)/*.log; do \
	  name=$$(basename $$log .log); echo "signoff run signoff/$$name.toml"; cat $$log; \
	done; \
	for result in $(SIGNOFF_LOGS)/*.status; do \
	  code=$$(cat $$result); [ "$$code" = 0 ] || { echo "signoff: $$(basename $$result .status) ended with exit status $$code"; status=1; }; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
