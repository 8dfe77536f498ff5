# giebel-firdac
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/firdac.toml
VPI_DIR ?= /usr/local/lib/ngspice
KLAYOUT ?= klayout
JOBS ?= 2

COSIM := build/cosim/firdac_sr_cosim.vvp
RTL := rtl/firdac_digital_pkg.sv rtl/firdac_sr.sv rtl/firdac_reset_sync.sv rtl/firdac_chop.sv \
	rtl/firdac_loop_logic.sv rtl/firdac_sr_cosim.sv

.PHONY: all cosim test signoff typ loop corners gds layout logic synth flow decimate model-bin model jitter chop datasheet clean

# drawn blocks: one klayout.db script each in layout/, drawn into build/layout/
DRAWN := $(filter-out render,$(basename $(notdir $(wildcard layout/*.py))))
GDS := $(DRAWN:%=build/layout/%.gds)

all: cosim

# the loop's logic for d_cosim
$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

cosim: $(COSIM)

test: cosim model-bin gds
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, side by side and each whole even when another fails.
# The modulator's configuration sets the wall time, so it gets the cores and the
# drawn blocks' short runs take two each beside it.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_JOBS ?= $(shell nproc)
SIDE_JOBS ?= 2

signoff: cosim gds model-bin
	@mkdir -p build/logs
	@pids=""; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); jobs=$(SIDE_JOBS); [ $$name = firdac ] && jobs=$(MAIN_JOBS); \
		( start=$$(date +%s); $(SIGNOFF) run $$config -j $$jobs; code=$$?; \
		  echo "signoff run $$config: exit $$code after $$(( $$(date +%s) - start )) s"; exit $$code ) \
			> build/logs/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/signoff-$$(basename $$config .toml).log; echo; done; \
	exit $$status

# whole modulator on transistors at typical, +0.5 FS and -0.5 FS
typ: cosim gds
	$(SIGNOFF) sim $(CONFIG) modulator --corner typ --at vin=0.5,-0.5

# tap weights and line delays at typical, then the loop with those delays
LOOP_RUNS := build/loop

loop: gds
	$(SIGNOFF) sim $(CONFIG) taps --corner typ --samples 0 --out $(LOOP_RUNS)/taps -j 2
	$(SIGNOFF) sim $(CONFIG) comp_dac --corner typ --out $(LOOP_RUNS)/comp_dac -j 2
	SIGNOFF_DIR=$(LOOP_RUNS)/taps/spec/taps/typ $(PYTHON) benches/taps_post.py > $(LOOP_RUNS)/taps.txt
	SIGNOFF_DIR=$(LOOP_RUNS)/comp_dac/spec/comp_dac/typ $(PYTHON) benches/comp_dac_post.py > $(LOOP_RUNS)/comp_dac.txt
	$(PYTHON) -m firdac.loop --figures $(LOOP_RUNS)/taps.txt $(LOOP_RUNS)/comp_dac.txt

# every corner, mismatch and the crossed corners, outside CI; writes doc/corners.rst
corners: cosim gds
	$(PYTHON) -m firdac.corners

# Drawn blocks: draw only, or draw and sign off each. Always redrawn (seconds), and the old
# drawing removed first, so that neither a patched script in a copy of the project nor a
# script that writes elsewhere leaves an older drawing in place.
build/layout/%.gds: layout/%.py FORCE
	mkdir -p $(dir $@)
	rm -f $@
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r $< -rd output=$@
	@test -s $@ || { echo "$<: klayout wrote no $@" >&2; exit 1; }

gds: $(GDS)

layout: gds
	@status=0; for block in $(DRAWN); do $(SIGNOFF) run signoff/$$block.toml -j $(JOBS) || status=1; done; exit $$status

# digital block: testbenches and reset test, synthesis, OpenROAD flow
logic:
	$(PYTHON) -m firdac.logic

synth:
	mkdir -p build/synth/tmp
	TMPDIR=build/synth/tmp yosys -q -l build/synth/yosys.log -c flow/synth.tcl
	@awk '/ cells$$/ && !cells {print "cells = " $$1; cells = 1} /Chip area/ {print "area_um2 = " $$NF}' build/synth/firdac_digital.stat

flow:
	$(PYTHON) -m firdac.flow

# decimator: the ideal loop's bitstream through the RTL, its SNDR and the datasheet plots
decimate: model-bin
	$(PYTHON) -m firdac.decimator --plots doc

# real-number model in Verilator; the stamp lets firdac/model.py refuse a stale binary
MODEL_DIR := build/model
MODEL_STAMP := $(MODEL_DIR)/sources.sha256
MODEL_SV := model/firdac_model_pkg.sv rtl/firdac_sr.sv $(filter-out model/firdac_model_pkg.sv,$(wildcard model/*.sv))
MODEL_SOURCES := $(sort $(wildcard model/*.sv model/*.cpp) rtl/firdac_sr.sv)

$(MODEL_STAMP): $(MODEL_SOURCES)
	mkdir -p $(MODEL_DIR)
	rm -f $@
	verilator --cc --exe --build -O2 -Wall -Wno-fatal -Wno-UNUSEDSIGNAL --timescale 1ns/1ps \
		--top-module firdac_model -Mdir $(MODEL_DIR)/obj -o ../firdac_model -j $(JOBS) \
		-CFLAGS -O2 $(MODEL_SV) model/main.cpp
	sha256sum $(MODEL_SOURCES) > $@

model-bin: $(MODEL_STAMP)

# SNDR against clock jitter for the FIR and NRZ loops
MODEL_PARAMS ?= $(MODEL_DIR)/typ/params.txt

jitter: model-bin
	$(PYTHON) -m firdac.jitter --params $(MODEL_PARAMS) --out doc/jitter.png --csv $(MODEL_DIR)/jitter.csv

# low-frequency spectrum of the bitstream unchopped, chopped at fs/24 and at fs/20
chop: model-bin
	$(PYTHON) -m firdac.chop --params $(MODEL_PARAMS) --out doc/chop_spectrum.png --csv $(MODEL_DIR)/chop.csv

# model parameters from the block benches at typ, then the model's figures
model: cosim gds model-bin
	$(SIGNOFF) sim $(CONFIG) model --corner typ --out $(MODEL_DIR)/sim -j $(JOBS)
	mkdir -p $(dir $(MODEL_PARAMS))
	cp $(MODEL_DIR)/sim/spec/model/typ/params.txt $(MODEL_PARAMS)

# doc/datasheet.rst and its plots, from the last make signoff, make model and make jitter
datasheet: model-bin
	$(PYTHON) -m firdac.datasheet --params $(MODEL_PARAMS) --jitter $(MODEL_DIR)/jitter.csv --commit $$(git rev-parse --short HEAD)

FORCE:

clean:
	rm -rf build
